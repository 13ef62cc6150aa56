* unit_geff: four ladder units toggling every cycle, 1 mA on layer 1

* ============================================================================
* unit_geff.sp          effective conductance of four ladder units
* ============================================================================

* ---- include
.include $ROOT/spice/gl_ladder_unit.spice

* ---- options
.option method=gear

* ---- parameters
.param vlayer = {vdd/3}

* ---- sources
vsup vsrc 0 {vdd}
rsup vsrc vin 0.5

* layers: 1 nF each, 1 mA on layer 1 alone
cl1 vl  0   1n
cl2 vh  vl  1n
cl3 vin vh  1n
iload vl 0 1m

* unit state: every unit toggles every 10 ns cycle
vst st_raw 0 pulse(0 {vlayer} 5n 100p 100p 9.9n 20n)
ven en_raw 0 {vlayer}

* ---- DUT
* unit 0
rst0 st_raw st0 100
ren0 en_raw en0 100
xphase0 st0 en0 p0 pb0 q0 qb0 vl 0 0 gl_phase
cwp0  p0  0 15f
cwpb0 pb0 0 15f
cwq0  q0  0 15f
cwqb0 qb0 0 15f
xs1p0 p0 pb0 lp1_0 lpb1_0 vl  0  0 gl_ls
xs1q0 q0 qb0 lq1_0 lqb1_0 vl  0  0 gl_ls
xs2p0 p0 pb0 lp2_0 lpb2_0 vh  vl 0 gl_ls
xs2q0 q0 qb0 lq2_0 lqb2_0 vh  vl 0 gl_ls
xs3p0 p0 pb0 lp3_0 lpb3_0 vin vh 0 gl_ls
xs3q0 q0 qb0 lq3_0 lqb3_0 vin vh 0 gl_ls
xunit0 vin vh vl 0 lp1_0 lq1_0 lp2_0 lq2_0 lp3_0 lq3_0 gl_ladder_unit

* unit 1
rst1 st_raw st1 100
ren1 en_raw en1 100
xphase1 st1 en1 p1 pb1 q1 qb1 vl 0 0 gl_phase
cwp1  p1  0 15f
cwpb1 pb1 0 15f
cwq1  q1  0 15f
cwqb1 qb1 0 15f
xs1p1 p1 pb1 lp1_1 lpb1_1 vl  0  0 gl_ls
xs1q1 q1 qb1 lq1_1 lqb1_1 vl  0  0 gl_ls
xs2p1 p1 pb1 lp2_1 lpb2_1 vh  vl 0 gl_ls
xs2q1 q1 qb1 lq2_1 lqb2_1 vh  vl 0 gl_ls
xs3p1 p1 pb1 lp3_1 lpb3_1 vin vh 0 gl_ls
xs3q1 q1 qb1 lq3_1 lqb3_1 vin vh 0 gl_ls
xunit1 vin vh vl 0 lp1_1 lq1_1 lp2_1 lq2_1 lp3_1 lq3_1 gl_ladder_unit

* unit 2
rst2 st_raw st2 100
ren2 en_raw en2 100
xphase2 st2 en2 p2 pb2 q2 qb2 vl 0 0 gl_phase
cwp2  p2  0 15f
cwpb2 pb2 0 15f
cwq2  q2  0 15f
cwqb2 qb2 0 15f
xs1p2 p2 pb2 lp1_2 lpb1_2 vl  0  0 gl_ls
xs1q2 q2 qb2 lq1_2 lqb1_2 vl  0  0 gl_ls
xs2p2 p2 pb2 lp2_2 lpb2_2 vh  vl 0 gl_ls
xs2q2 q2 qb2 lq2_2 lqb2_2 vh  vl 0 gl_ls
xs3p2 p2 pb2 lp3_2 lpb3_2 vin vh 0 gl_ls
xs3q2 q2 qb2 lq3_2 lqb3_2 vin vh 0 gl_ls
xunit2 vin vh vl 0 lp1_2 lq1_2 lp2_2 lq2_2 lp3_2 lq3_2 gl_ladder_unit

* unit 3
rst3 st_raw st3 100
ren3 en_raw en3 100
xphase3 st3 en3 p3 pb3 q3 qb3 vl 0 0 gl_phase
cwp3  p3  0 15f
cwpb3 pb3 0 15f
cwq3  q3  0 15f
cwqb3 qb3 0 15f
xs1p3 p3 pb3 lp1_3 lpb1_3 vl  0  0 gl_ls
xs1q3 q3 qb3 lq1_3 lqb1_3 vl  0  0 gl_ls
xs2p3 p3 pb3 lp2_3 lpb2_3 vh  vl 0 gl_ls
xs2q3 q3 qb3 lq2_3 lqb2_3 vh  vl 0 gl_ls
xs3p3 p3 pb3 lp3_3 lpb3_3 vin vh 0 gl_ls
xs3q3 q3 qb3 lq3_3 lqb3_3 vin vh 0 gl_ls
xunit3 vin vh vl 0 lp1_3 lq1_3 lp2_3 lq2_3 lp3_3 lq3_3 gl_ladder_unit

* ---- initial state
* layers charged to a third of the input; ST starts low, so every P latch
* starts reset and every Q latch set
.ic v(vin)={vdd} v(vh)={2*vdd/3} v(vl)={vdd/3}
.ic v(xs1p0.lq)=0 v(xs1p0.lqb)={vdd/3} v(xs1q0.lq)={vdd/3} v(xs1q0.lqb)=0
.ic v(xs2p0.lq)={vdd/3} v(xs2p0.lqb)={2*vdd/3} v(xs2q0.lq)={2*vdd/3} v(xs2q0.lqb)={vdd/3}
.ic v(xs3p0.lq)={2*vdd/3} v(xs3p0.lqb)={vdd} v(xs3q0.lq)={vdd} v(xs3q0.lqb)={2*vdd/3}
.ic v(xs1p1.lq)=0 v(xs1p1.lqb)={vdd/3} v(xs1q1.lq)={vdd/3} v(xs1q1.lqb)=0
.ic v(xs2p1.lq)={vdd/3} v(xs2p1.lqb)={2*vdd/3} v(xs2q1.lq)={2*vdd/3} v(xs2q1.lqb)={vdd/3}
.ic v(xs3p1.lq)={2*vdd/3} v(xs3p1.lqb)={vdd} v(xs3q1.lq)={vdd} v(xs3q1.lqb)={2*vdd/3}
.ic v(xs1p2.lq)=0 v(xs1p2.lqb)={vdd/3} v(xs1q2.lq)={vdd/3} v(xs1q2.lqb)=0
.ic v(xs2p2.lq)={vdd/3} v(xs2p2.lqb)={2*vdd/3} v(xs2q2.lq)={2*vdd/3} v(xs2q2.lqb)={vdd/3}
.ic v(xs3p2.lq)={2*vdd/3} v(xs3p2.lqb)={vdd} v(xs3q2.lq)={vdd} v(xs3q2.lqb)={2*vdd/3}
.ic v(xs1p3.lq)=0 v(xs1p3.lqb)={vdd/3} v(xs1q3.lq)={vdd/3} v(xs1q3.lqb)=0
.ic v(xs2p3.lq)={vdd/3} v(xs2p3.lqb)={2*vdd/3} v(xs2q3.lq)={2*vdd/3} v(xs2q3.lqb)={vdd/3}
.ic v(xs3p3.lq)={2*vdd/3} v(xs3p3.lqb)={vdd} v(xs3q3.lq)={vdd} v(xs3q3.lqb)={2*vdd/3}

* ---- probes
.save v(vsrc) v(vin) v(vh) v(vl)
.save v(xunit0.xa0.gn) v(xunit0.xa0.gp) v(xunit0.xb0.gn) v(xunit0.xb0.gp)
.save v(xunit0.xa1.gn) v(xunit0.xa1.gp) v(xunit0.xb1.gn) v(xunit0.xb1.gp)
.save v(xunit0.xa2.gn) v(xunit0.xa2.gp) v(xunit0.xb2.gn) v(xunit0.xb2.gp)

* ---- control
.tran 20p 1.2u
.control
set wr_singlescale
set wr_vecnames
run
* conductance, layer voltage and efficiency are measured by unit_geff_post.py
let iin = (v(vsrc) - v(vin)) / 0.5
wrdata unit_geff.dat v(vsrc) iin v(vin) v(vh) v(vl) v(xunit0.xa0.gn) v(xunit0.xa0.gp) v(xunit0.xb0.gn) v(xunit0.xb0.gp) v(xunit0.xa1.gn) v(xunit0.xa1.gp) v(xunit0.xb1.gn) v(xunit0.xb1.gp) v(xunit0.xa2.gn) v(xunit0.xa2.gp) v(xunit0.xb2.gn) v(xunit0.xb2.gp)
.endc
.end
