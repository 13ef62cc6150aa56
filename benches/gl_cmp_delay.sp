* gl_cmp_delay: comparator delay at 10 mV overdrive, block alone, layer at 1.32 V
*==============================================================================
* gl_cmp_delay.sp      comparator delay of the drawn block
*==============================================================================

*--- options
.options method=gear reltol=1e-4

*--- parameters
.param vlayer = 1.32
.param vref   = 0.70

*--- sources: layer, substrate, clock
VLO  vlo  0 0
VHI  vhi  vlo {vlayer}
VSUB sub  0 0
VCK  ck_d vlo PULSE(0 {vlayer} 5n 100p 100p 4.9n 10n)
RCK  ck_d clk 100

*--- sources: INP 10 mV above INN, then 10 mV below in a second run
VINP inp_d vlo DC 0.71
RINP inp_d inp 1k

*--- sources: INN as the trim tap, 47 kOhm with 1 pF of divider
VINN inn_d vlo {vref}
RINN inn_d inn 47k
CINN inn vlo 1p

*--- DUT
XCMP inp inn clk dp dn q vhi vlo sub gl_cmp


*--- loads: down shifter inputs, logic input
CDP dp vlo 20f
CDN dn vlo 20f
CQ  q  vlo 5f

.save v(clk) v(dp) v(dn) v(q)

*--- control
.control
* a measure that fails reads -1 (or 2 V) from here, and no figure is printed
setplot const
let tpos1 = -1
let tpos2 = -1
let tneg1 = -1
let tneg2 = -1
let dnmax = 2
let dpmax = 2

* INP above INN: DP pulses
tran 5p 40n
meas tran tpos1 trig v(clk) val=0.66 td=14n rise=1 targ v(dp) val=0.66 td=14n rise=1
meas tran tpos2 trig v(clk) val=0.66 td=24n rise=1 targ v(dp) val=0.66 td=24n rise=1
meas tran dnmax max v(dn) from=10n to=40n
set tpos1v = "$&tpos1"
set tpos2v = "$&tpos2"
set dnmaxv = "$&dnmax"

* INP below INN: DN pulses
alter vinp dc=0.69
tran 5p 40n
meas tran tneg1 trig v(clk) val=0.66 td=14n rise=1 targ v(dn) val=0.66 td=14n rise=1
meas tran tneg2 trig v(clk) val=0.66 td=24n rise=1 targ v(dn) val=0.66 td=24n rise=1
meas tran dpmax max v(dp) from=10n to=40n

* worse of both polarities and both cycles
let pos = vector(2)
let pos[0] = $tpos1v
let pos[1] = $tpos2v
let neg = vector(2)
let neg[0] = tneg1
let neg[1] = tneg2
let wrong = ($dnmaxv gt 0.66) + (dpmax gt 0.66)
let ok = (vecmin(pos) gt 0) * (vecmin(neg) gt 0) * (wrong eq 0)
if ok gt 0
  let both = vector(2)
  let both[0] = vecmax(pos)
  let both[1] = vecmax(neg)
  let pos_ns = both[0]*1e9
  let neg_ns = both[1]*1e9
  let delay_ns = vecmax(both)*1e9
  echo "delay_pos_ns = $&pos_ns"
  echo "delay_neg_ns = $&neg_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "gl_cmp_delay: a measure failed or the wrong output fired, no figure"
end
.endc
.end
