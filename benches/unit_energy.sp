* unit_energy: energy of one ladder unit toggle, layers held

* ============================================================================
* unit_energy.sp        energy per toggle of one ladder unit
* ============================================================================

* ---- include
.include $ROOT/benches/unit_stage.inc

* ---- options
.option method=gear klu bypass=1

* ---- parameters
.param v1 = {vdd/3} v2 = {vdd/3} v3 = {vdd/3}

* ---- sources
* layers held; the unit's flip-flop toggles it every cycle
vvl  vl  0  {v1}
vvh  vh  0  {v1+v2}
vvin vin 0  {v1+v2+v3}
vck  ck_raw  0 pulse(0 1 2n 100p 100p 4.9n 10n)
vrst rst_raw 0 pwl(0 0 1n 0 1.1n 1)

* ---- probes
.save v(vin) v(vh) v(vl) i(vvin) i(vvh) i(vvl) i(vph) i(vls1) i(vls2) i(vls3) i(vlog)
.save v(p) v(q)
.save v(xunit.xa0.gn) v(xunit.xa0.gp) v(xunit.xb0.gn) v(xunit.xb0.gp)
.save v(xunit.xa1.gn) v(xunit.xa1.gp) v(xunit.xb1.gn) v(xunit.xb1.gp)
.save v(xunit.xa2.gn) v(xunit.xa2.gp) v(xunit.xb2.gn) v(xunit.xb2.gp)

* ---- control
.tran 20p 210n
.control
set wr_singlescale
set wr_vecnames
run

* energy, dead time and overlap are measured by unit_energy_post.py
wrdata unit_energy_run.dat i(vvin) i(vvh) i(vvl) i(vph) i(vls1) i(vls2) i(vls3) i(vlog) v(vin) v(vh) v(vl) v(p) v(q) v(xunit.xa0.gn) v(xunit.xa0.gp) v(xunit.xb0.gn) v(xunit.xb0.gp) v(xunit.xa1.gn) v(xunit.xa1.gp) v(xunit.xb1.gn) v(xunit.xb1.gp) v(xunit.xa2.gn) v(xunit.xa2.gp) v(xunit.xb2.gn) v(xunit.xb2.gp)

* idle run, same window, the flip-flop held in reset: static power, and a
* guard against rail currents that do not add up (the kit's diode_pw2dn
* injects round-off current off ground)
alter @vrst[pwl] = [ 0 0 1n 0 ]
run
wrdata unit_energy_idle.dat i(vvin) i(vvh) i(vvl) i(vph) i(vls1) i(vls2) i(vls3) i(vlog) v(vin) v(vh) v(vl)
.endc
.end
