* cmp_noise: input-referred noise of gl_cmp from .noise, layer at 1.40 V
*==============================================================================
* cmp_noise.sp         comparator noise, an estimate from .noise
*==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise of this clocked comparator is an estimate: .noise
* at one bias point, integrated over the band of the evaluation.
*
* Bias point: the start of the evaluation.  CLK is high, INP sits at the
* tap's level (the inputs balance at the trimmed threshold), and X1 and X2
* are held at the layer, as the precharge leaves them, so the input pair is
* in saturation at its evaluation current with the latch still off.  The
* output is the difference of the currents that the pair integrates on X1
* and X2; the noise is referred to INN through a 0 V source between the tap
* and INN, so the pair, the string, the tap's switches and the INP filter
* all count.  CLK high alone is no such point: the latch's symmetric point
* starves the pair to 2 uA a side in triode (X1 and X2 at 8 mV), the latch's
* nfets dominate and the input figure reads 18 mV, a state that the
* evaluation never integrates in.
*
* Band: 1 Hz to 1/(2 t), t the delay at 10 mV overdrive measured here at
* the corner, the shorter polarity (the wider band).  Noise slower than
* 1 Hz counts as drift, which the trim budget holds apart.
*
* Left out: the latch's noise while it regenerates (a growing gain that
* .noise cannot see), kT/C of X1, X2, OP and ON at the end of the
* precharge, and clock jitter.
*
* The layer figure is the input figure over the tap's ratio, tap / layer:
* the string is linear and carries no other current, so its ratio is also
* its small-signal gain.  KLU is left off: it breaks .noise.

*--- options
.options method=gear reltol=1e-4

*--- parameters
.param vlayer = 1.40
.param vlower = 1.5
.param vref   = 0.75

*--- sources: layer 1 below, layer 2 at the trimmed threshold
VL   vl   0  {vlower}
VHI  vhi  vl {vlayer}

*--- sources: clock, pulsed in the delay runs, set high for .noise
VCK  ck_d vl DC 0 PULSE(0 {vlayer} 5n 100p 100p 4.9n 10n)
RCK  ck_d clk 100

*--- sources: trim code 8, reference through 1 kOhm
VT3  t3 vl {vlayer}
VT2  t2 vl 0
VT1  t1 vl 0
VT0  t0 vl 0
VREF ref_d vl DC {vref}
RREF ref_d inp 1k

*--- DUT: string, noise input at INN, comparator
XT   vhi vl tap t3 t2 t1 t0 0 gl_trim
VNS  inn tap DC 0 AC 1
XCMP inp inn clk dp dn q vhi vl 0 gl_cmp

*--- loads: down shifter to layer 1, logic input
XLS dp dn lso lsob vl 0 0 gl_ls
CQ q vl 5f

*--- bias for .noise: X1 and X2 held at the layer
* Noiseless 1 Ohm in .noise, 1 TOhm (open) in the delay runs.
VX1  vhi xh1 DC 0
RX1  xh1 xcmp.x1 1e12 noisy=0
VX2  vhi xh2 DC 0
RX2  xh2 xcmp.x2 1e12 noisy=0
HO1  xo xm VX1 1k
HO2  xm vl VX2 -1k

*--- control
.control
* a measure that fails reads -1 from here, and the run stops
setplot const
let tpos = -1
let tneg = -1

*--- tap level and ratio at the layer
op
let vtap = v(tap) - v(vl)
let ratio = vtap / (v(vhi) - v(vl))
let above = vtap + 0.01
let below = vtap - 0.01
let vhigh = v(vhi) - v(vl)
set vhighv = "$&vhigh"
set vtapv = "$&vtap"
set ratiov = "$&ratio"
set abovev = "$&above"
set belowv = "$&below"

*--- delay: INP 10 mV above the tap, then below
save v(vl) v(clk) v(dp) v(dn)
alter vref dc=$abovev
tran 5p 14n
let clkr = v(clk) - v(vl)
let dpr = v(dp) - v(vl)
meas tran tpos trig clkr val=0.7 rise=1 targ dpr val=0.7 rise=1
set tposv = "$&tpos"
alter vref dc=$belowv
tran 5p 14n
let clkr = v(clk) - v(vl)
let dnr = v(dn) - v(vl)
meas tran tneg trig clkr val=0.7 rise=1 targ dnr val=0.7 rise=1
let both = vector(2)
let both[0] = $tposv
let both[1] = tneg
let tint = vecmin(both)
set tintv = "$&tint"
if (tint le 0) or (tint gt 5e-9)
  echo "cmp_noise: a delay measure failed or is past the clock's high phase, no figure"
  quit 1
end

*--- bias: inputs balanced, CLK high, X1 and X2 held
delete all
save all
alter vref dc=$vtapv
alter vck dc=$vhighv
alter rx1 = 1
alter rx2 = 1
op
let pair_ua = 1e6*(i(vx1) + i(vx2))/2
let unbalance_ua = 1e6*(i(vx1) - i(vx2))
set pairv = "$&pair_ua"
set unbalancev = "$&unbalance_ua"

*--- noise from 1 Hz to 1/(2 t), each device's share to a file
let band = 1/(2*$tintv)
set bandv = "$&band"
noise v(xo, vl) vns dec 20 1 $bandv 1
print all > cmp_noise_contrib.txt
let noise_uv = 1e6*inoise_total
let noise_layer_mv = 1e3*inoise_total/$ratiov
let band_mhz = $bandv/1e6
let tint_ns = $tintv*1e9
echo "tap_v = $vtapv"
echo "tap_ratio = $ratiov"
echo "pair_current_ua = $pairv"
echo "pair_unbalance_ua = $unbalancev"
echo "integration_ns = $&tint_ns"
echo "noise_band_mhz = $&band_mhz"
echo "noise_uv = $&noise_uv"
echo "noise_layer_mv = $&noise_layer_mv"
.endc
.end
