* dr3_shift: layer-2 decision shifted down against the comparator latch
*==============================================================================
* dr3_shift.sp         held comparator output after the down shifter
*==============================================================================

*--- options
.options method=gear reltol=1e-4 klu

*--- parameters
.param vl0  = {vdd/3}
.param vth  = 1.3982
.param vin0 = {vdd}

*--- sources: stacked rails, layer 2 forced at its threshold +20, -20, +2, -2 mV
VSS  vss 0 0
VL   vl_d 0 {vl0}
RL   vl_d vl 10
VL2  vh_d vl PWL(0 {vth+0.020} 240n {vth+0.020} 250n {vth-0.020} 440n {vth-0.020} 450n {vth+0.002}
+                640n {vth+0.002} 650n {vth-0.002} 850n {vth-0.002})
RH   vh_d vh 10
VIN  vin_d 0 {vin0}
RIN  vin_d vin 10

*--- sources: layer-1 clock and its complement, reference of layer 2
VCK  ck_d  vss PULSE(0 {vl0} 5n 100p 100p 4.9n 10n)
RCK  ck_d  clk 100
VCKB ckb_d vss PULSE({vl0} 0 5n 100p 100p 4.9n 10n)
RCKB ckb_d clkb 100
VREF ref_d vl 0.75
RREF ref_d ref2 1k

*--- DUT: clock up, comparator and trim on layer 2, decision down
XCKU clk clkb clk2 clk2b vh vl vss gl_ls
XT2  vh vl tap2 vl vh vh vh vss gl_trim
XC2  ref2 tap2 clk2 dp2 dn2 q2 vh vl vss gl_cmp
XDN2 dp2 dn2 cmp2 cmp2b vl vss vss gl_ls

*--- loads: logic inputs on layer 1
CCMP cmp2 vss 5f
CCKB clk2b vl 5f

*--- initial latch states
.ic v(xcku.lq)={vl0} v(xcku.lqb)={vl0+vth} v(xdn2.lq)=0 v(xdn2.lqb)={vl0}

*--- probes
.save v(clk) v(vl) v(vh) v(q2) v(cmp2)

*--- control
.control
set wr_singlescale
set wr_vecnames
* steps up to 1 ns: the print step alone would cap them at 50 ps
tran 50p 850n 0 1n
wrdata dr3.dat v(clk) v(vl) v(vh) v(q2) v(cmp2)
.endc
.end
