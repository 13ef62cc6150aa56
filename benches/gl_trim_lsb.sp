* gl_trim_lsb: threshold step of the trim string at each code
*==============================================================================
* gl_trim_lsb.sp       trim string LSB referred to the layer
*==============================================================================

*--- options
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

*--- parameters
.param vlayer = 1.40
.param vref   = 0.75

*--- sources: layer, substrate
VLO  vlo  0 0
VHI  vhi_d vlo {vlayer}
RHI  vhi_d vhi 10
VSUB sub 0 0

*--- sources: static code pins through 1 kOhm
VT3 t3_d vlo 0
VT2 t2_d vlo 0
VT1 t1_d vlo 0
VT0 t0_d vlo 0
RT3 t3_d t3 1k
RT2 t2_d t2 1k
RT1 t1_d t1 1k
RT0 t0_d t0 1k

*--- DUT
XTRIM vhi vlo tap t3 t2 t1 t0 sub gl_trim

*--- load: comparator input gate
CIN tap vlo 10f

*--- control
.control
* k(c) = tap / layer at each code; -1 marks a code whose operating point failed
setplot const
let ratio = vector(16)*0 - 1
let code = 0
while code lt 16
  let b3 = floor(code/8) % 2
  let b2 = floor(code/4) % 2
  let b1 = floor(code/2) % 2
  let b0 = code % 2
  let v3 = 1.4*b3
  let v2 = 1.4*b2
  let v1 = 1.4*b1
  let v0 = 1.4*b0
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  destroy all
  op
  let ratio[code] = (v(tap) - v(vlo))/(v(vhi) - v(vlo))
  let code = code + 1
end

* thresholds at the layer for a 0.75 V reference, and steps between codes
setplot const
let threshold = 0.75/ratio
let step = vector(15)
let index = 0
while index lt 15
  let step[index] = 1e3*(threshold[index+1] - threshold[index])
  let index = index + 1
end
let lsb_max_mv = vecmax(step)
let lsb_min_mv = vecmin(step)
let thr_mid_v = threshold[7]
let ratio_min = vecmin(ratio)
if ratio_min gt 0
  echo "lsb_max_mv = $&lsb_max_mv"
  echo "lsb_min_mv = $&lsb_min_mv"
  echo "thr_mid_v = $&thr_mid_v"
else
  echo "trim_lsb: an operating point failed, no figure"
end
.endc
.end
