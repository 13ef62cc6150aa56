* cmpdelay: comparator delay at 10 mV overdrive, layer at 1.32 V
*==============================================================================
* cmpdelay.sp          comparator delay, power and kickback
*==============================================================================

*--- options
.options method=gear reltol=1e-4

*--- parameters
.param vlayer = 1.32
.param vref   = 0.70

*--- sources: layer, the shifter's destination layer, clock
VLO  vlo  0 0
VHI  vhi  0 {vlayer}
VHI2 vhi2 vhi 1.5
VCK  ck_d vlo PULSE(0 {vlayer} 5n 100p 100p 4.9n 10n)
RCK  ck_d clk 100

*--- sources: INP 10 mV above INN, then 10 mV below in a second run
VINP inp_d vlo DC 0.71
RINP inp_d inp 1k

*--- sources: INN as the trim tap, about 50 kOhm with 1 pF of divider
VINN inn_d vlo {vref}
RINN inn_d inn 47k
CINN inn vlo 1p

*--- DUT
XCMP inp inn clk dp dn q vhic vlo 0 gl_cmp

*--- loads: down shifter and logic input
XLS dp dn lso lsob vhi2 vhi 0 gl_ls
CQ q vlo 5f

*--- probes: comparator supply current
VMC vhi vhic 0
.save v(clk) v(dp) v(dn) v(q) v(inn) v(inp) i(VMC)

*--- control
.control
* INP above INN: DP pulses
tran 5p 40n
meas tran tpos1 trig v(clk) val=0.66 td=14n rise=1 targ v(dp) val=0.66 td=14n rise=1
meas tran tpos2 trig v(clk) val=0.66 td=24n rise=1 targ v(dp) val=0.66 td=24n rise=1
meas tran dnmax max v(dn) from=10n to=40n
meas tran qpos min v(q) from=20n to=40n
meas tran ivdd1 avg i(VMC) from=10n to=40n
meas tran innmax max v(inn) from=10n to=40n
meas tran innmin min v(inn) from=10n to=40n
meas tran innpre find v(inn) at=24.9n
let pv = vector(2)
let pv[0] = tpos1
let pv[1] = tpos2
let pos = vecmax(pv)
let kp = 1e3*(innmax - 0.70)
let kn = 1e3*(0.70 - innmin)
let kb = 1e3*(innpre - 0.70)
let wrong1 = (dnmax gt 0.66) + (qpos lt 0.66)
set tposv = $&pos
set kpv = $&kp
set knv = $&kn
set kbv = $&kb
set wrong1v = $&wrong1
set ivdd1v = $&ivdd1
* INP below INN: DN pulses
alter vinp dc=0.69
tran 5p 40n
meas tran tneg1 trig v(clk) val=0.66 td=14n rise=1 targ v(dn) val=0.66 td=14n rise=1
meas tran tneg2 trig v(clk) val=0.66 td=24n rise=1 targ v(dn) val=0.66 td=24n rise=1
meas tran dpmax max v(dp) from=10n to=40n
meas tran qneg max v(q) from=20n to=40n
meas tran ivdd2 avg i(VMC) from=10n to=40n
let dl = vector(3)
let dl[0] = $tposv
let dl[1] = tneg1
let dl[2] = tneg2
let delay_ns = vecmax(dl)*1e9
let cmp_wrong = $wrong1v + (dpmax gt 0.66) + (qneg gt 0.66)
let cmp_power_uw = ($ivdd1v+ivdd2)/2*1.32*1e6
let kp = $kpv
let kn = $knv
let kb = $kbv
echo "delays_s = $tposv $&tneg1 $&tneg2"
echo "cmp_wrong = $&cmp_wrong"
echo "cmp_power_uw = $&cmp_power_uw"
echo "cmp_kick_peak_mv = $&kp $&kn"
echo "cmp_inn_before_clk_mv = $&kb"
echo "delay_ns = $&delay_ns"
.endc
.end
