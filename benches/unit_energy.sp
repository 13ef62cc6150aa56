* unit_energy: energy of one ladder unit toggle, layers held

* ============================================================================
* unit_energy.sp        energy per toggle of one ladder unit
* ============================================================================

* ---- include
.include $ROOT/spice/gl_ladder_unit.spice

* ---- options
.option method=gear

* ---- parameters
.param vlayer = {vdd/3}

* ---- sources
* layers held, one source a rail
vvin vin 0 {vdd}
vvh  vh  0 {2*vdd/3}
vvl  vl  0 {vdd/3}

* phase generator and shifters on their own copies of the rails
vph  ph  0 {vdd/3}
vls1 ls1 0 {vdd/3}
vls2 ls2 0 {2*vdd/3}
vls3 ls3 0 {vdd}

* unit state: toggles every 10 ns cycle
vst st_raw 0 pulse(0 {vlayer} 5n 100p 100p 9.9n 20n)
rst st_raw st 100
ven en_raw 0 {vlayer}
ren en_raw en 100

* ---- DUT
xphase st en p pb q qb ph 0 0 gl_phase

* phase lines to six shifter inputs
cwp  p  0 20f
cwpb pb 0 20f
cwq  q  0 20f
cwqb qb 0 20f

* shifters, layer 1 through a replica
xs1p p pb p1 p1b ls1 0   0 gl_ls
xs1q q qb q1 q1b ls1 0   0 gl_ls
xs2p p pb p2 p2b ls2 ls1 0 gl_ls
xs2q q qb q2 q2b ls2 ls1 0 gl_ls
xs3p p pb p3 p3b ls3 ls2 0 gl_ls
xs3q q qb q3 q3b ls3 ls2 0 gl_ls

* shifter outputs run to two half-bridges each
cw1p p1 0 5f
cw1q q1 0 5f
cw2p p2 0 5f
cw2q q2 0 5f
cw3p p3 0 5f
cw3q q3 0 5f

xunit vin vh vl 0 p1 q1 p2 q2 p3 q3 gl_ladder_unit

* ---- initial state
* ST starts low: P off, Q on in every shifter latch
.ic v(xs1p.lq)=0         v(xs1p.lqb)={vdd/3}
.ic v(xs1q.lq)={vdd/3}   v(xs1q.lqb)=0
.ic v(xs2p.lq)={vdd/3}   v(xs2p.lqb)={2*vdd/3}
.ic v(xs2q.lq)={2*vdd/3} v(xs2q.lqb)={vdd/3}
.ic v(xs3p.lq)={2*vdd/3} v(xs3p.lqb)={vdd}
.ic v(xs3q.lq)={vdd}     v(xs3q.lqb)={2*vdd/3}

* ---- probes
.save v(vin) v(vh) v(vl) i(vvin) i(vvh) i(vvl) i(vph) i(vls1) i(vls2) i(vls3)
.save v(p) v(q)
.save v(xunit.xa0.gn) v(xunit.xa0.gp) v(xunit.xb0.gn) v(xunit.xb0.gp)
.save v(xunit.xa1.gn) v(xunit.xa1.gp) v(xunit.xb1.gn) v(xunit.xb1.gp)
.save v(xunit.xa2.gn) v(xunit.xa2.gp) v(xunit.xb2.gn) v(xunit.xb2.gp)

* ---- control
.tran 10p 210n
.control
set wr_singlescale
set wr_vecnames
run

* energy, dead time and overlap are measured by unit_energy_post.py
wrdata unit_energy_run.dat i(vvin) i(vvh) i(vvl) i(vph) i(vls1) i(vls2) i(vls3) v(vin) v(vh) v(vl) v(p) v(q) v(xunit.xa0.gn) v(xunit.xa0.gp) v(xunit.xb0.gn) v(xunit.xb0.gp) v(xunit.xa1.gn) v(xunit.xa1.gp) v(xunit.xb1.gn) v(xunit.xb1.gp) v(xunit.xa2.gn) v(xunit.xa2.gp) v(xunit.xb2.gn) v(xunit.xb2.gp)

* idle run, same window: static power, and a guard against rail currents
* that do not add up (the kit's diode_pw2dn injects round-off current off ground)
alter @vst[pulse] = [ 0 0 5n 100p 100p 9.9n 20n ]
run
wrdata unit_energy_idle.dat i(vvin) i(vvh) i(vvl) i(vph) i(vls1) i(vls2) i(vls3) v(vin) v(vh) v(vl)
.endc
.end
