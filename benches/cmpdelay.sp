* cmpdelay: comparator delay at 10 mV overdrive, layer at 1.32 V
*==============================================================================
* cmpdelay.sp          comparator delay, power and kickback
*==============================================================================
* The core as it works in the macro: the layer-2 trim string selects its tap
* (code 8) into the comparator, whose reference comes through 1 kOhm at the
* tap's level plus or minus 10 mV, and whose decision goes down to layer 1
* through a shifter.  The tap's level is taken from the operating point,
* before the clock runs.

*--- options
.options method=gear reltol=1e-4 klu

*--- parameters
.param vlayer = 1.32
.param vlower = 1.5

*--- sources: layer 1 (the shifter's destination), layer 2 at 1.32 V, clock
VL   vl   0  {vlower}
VHI  vhi  vl {vlayer}
VCK  ck_d vl PULSE(0 {vlayer} 5n 100p 100p 4.9n 10n)
RCK  ck_d clk 100

*--- sources: trim code 8, reference through 1 kOhm (set in the control)
VT3  t3 vl {vlayer}
VT2  t2 vl 0
VT1  t1 vl 0
VT0  t0 vl 0
VINP inp_d vl DC 0.7
RINP inp_d inp 1k

*--- DUT: string, comparator
XT   vhic vl tap t3 t2 t1 t0 0 gl_trim
XCMP inp tap clk dp dn q vhic vl 0 gl_cmp

*--- loads: down shifter to layer 1, logic input
XLS dp dn lso lsob vl 0 0 gl_ls
CQ q vl 5f

*--- probes: supply current of the comparator and its string
VMC vhi vhic 0
.save v(vl) v(clk) v(dp) v(dn) v(q) v(tap) v(inp) i(VMC)

*--- control
.control
op
let vtap = v(tap) - v(vl)
let above = vtap + 0.01
let below = vtap - 0.01
echo "tap_v = $&vtap"
* vectors stay with their plot, so the levels go on as variables
set vtapv = $&vtap
set abovev = $&above
set belowv = $&below

* INP above the tap: DP pulses
alter vinp dc=$abovev
tran 10p 40n
let clkr = v(clk) - v(vl)
let dpr = v(dp) - v(vl)
let dnr = v(dn) - v(vl)
let qr = v(q) - v(vl)
let tapr = v(tap) - v(vl)
meas tran tpos1 trig clkr val=0.66 td=14n rise=1 targ dpr val=0.66 td=14n rise=1
meas tran tpos2 trig clkr val=0.66 td=24n rise=1 targ dpr val=0.66 td=24n rise=1
meas tran dnmax max dnr from=10n to=40n
meas tran qpos min qr from=20n to=40n
meas tran ivdd1 avg i(VMC) from=10n to=40n
meas tran tapmax max tapr from=10n to=40n
meas tran tapmin min tapr from=10n to=40n
meas tran tappre find tapr at=24.9n
let pv = vector(2)
let pv[0] = tpos1
let pv[1] = tpos2
let pos = vecmax(pv)
let kp = 1e3*(tapmax - $vtapv)
let kn = 1e3*($vtapv - tapmin)
let kb = 1e3*(tappre - $vtapv)
let wrong1 = (dnmax gt 0.66) + (qpos lt 0.66)
set tposv = $&pos
set kpv = $&kp
set knv = $&kn
set kbv = $&kb
set wrong1v = $&wrong1
set ivdd1v = $&ivdd1

* INP below the tap: DN pulses
alter vinp dc=$belowv
tran 10p 40n
let clkr = v(clk) - v(vl)
let dpr = v(dp) - v(vl)
let dnr = v(dn) - v(vl)
let qr = v(q) - v(vl)
let tapr = v(tap) - v(vl)
meas tran tneg1 trig clkr val=0.66 td=14n rise=1 targ dnr val=0.66 td=14n rise=1
meas tran tneg2 trig clkr val=0.66 td=24n rise=1 targ dnr val=0.66 td=24n rise=1
meas tran dpmax max dpr from=10n to=40n
meas tran qneg max qr from=20n to=40n
meas tran ivdd2 avg i(VMC) from=10n to=40n
let dl = vector(3)
let dl[0] = $tposv
let dl[1] = tneg1
let dl[2] = tneg2
let delay_ns = vecmax(dl)*1e9
let cmp_wrong = $wrong1v + (dpmax gt 0.66) + (qneg gt 0.66)
let cmp_trim_power_uw = ($ivdd1v+ivdd2)/2*1.32*1e6
let kp = $kpv
let kn = $knv
let kb = $kbv
echo "delays_s = $tposv $&tneg1 $&tneg2"
echo "cmp_wrong = $&cmp_wrong"
echo "cmp_trim_power_uw = $&cmp_trim_power_uw"
echo "cmp_kick_peak_mv = $&kp $&kn"
echo "cmp_tap_before_clk_mv = $&kb"
echo "delay_ns = $&delay_ns"
.endc
.end
