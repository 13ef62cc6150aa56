* unit_chain: shifters from their real driver, dead time and switch overlap

* ============================================================================
* unit_chain.sp         shifter states, delays and skew, dead time, overlap
* ============================================================================

* ---- include
.include $ROOT/benches/unit_stage.inc

* ---- options
.option method=gear

* ---- parameters
* first pass: equal layers; second pass: layer 1 at 1.2 V under high
* layers 2 and 3, where the controller must still bring layer 1 back
.param vlayer = {vdd/3}
.param v1 = {vlayer} v2 = {(vdd - vlayer)/2} v3 = {(vdd - vlayer)/2}
.param slew = 0.15

* ---- sources
* layer 3 moves 0.15 V at 5 V/us against layer 1 and back
vvl  vl  0  {v1}
vvh  vh  0  pwl(0 {v1+v2} 40n {v1+v2} 70n {v1+v2+slew} 100n {v1+v2})
vvin vin vh {v3}
vck  ck_raw  0 pulse(0 1 2n 100p 100p 4.9n 10n)
vrst rst_raw 0 pwl(0 0 1n 0 1.1n 1)

* ---- probes
.save v(vl) v(vh) v(vin) v(st) v(p) v(q) v(p1) v(q1) v(p2) v(q2) v(p3) v(q3)
.save v(xunit.xa0.gn) v(xunit.xa0.gp) v(xunit.xb0.gn) v(xunit.xb0.gp)
.save v(xunit.xa1.gn) v(xunit.xa1.gp) v(xunit.xb1.gn) v(xunit.xb1.gp)
.save v(xunit.xa2.gn) v(xunit.xa2.gp) v(xunit.xb2.gn) v(xunit.xb2.gp)

* ---- control
.tran 0.1n 105n
.control
set wr_singlescale
set wr_vecnames
run
wrdata unit_chain_nom.dat v(vl) v(vh) v(vin) v(st) v(p) v(q) v(p1) v(q1) v(p2) v(q2) v(p3) v(q3) v(xunit.xa0.gn) v(xunit.xa0.gp) v(xunit.xb0.gn) v(xunit.xb0.gp) v(xunit.xa1.gn) v(xunit.xa1.gp) v(xunit.xb1.gn) v(xunit.xb1.gp) v(xunit.xa2.gn) v(xunit.xa2.gp) v(xunit.xb2.gn) v(xunit.xb2.gp)
alterparam vlayer = 1.2
reset
run
wrdata unit_chain_low.dat v(vl) v(vh) v(vin) v(st) v(p) v(q) v(p1) v(q1) v(p2) v(q2) v(p3) v(q3) v(xunit.xa0.gn) v(xunit.xa0.gp) v(xunit.xb0.gn) v(xunit.xb0.gp) v(xunit.xa1.gn) v(xunit.xa1.gp) v(xunit.xb1.gn) v(xunit.xb1.gp) v(xunit.xa2.gn) v(xunit.xa2.gp) v(xunit.xb2.gn) v(xunit.xb2.gp)
.endc
.end
