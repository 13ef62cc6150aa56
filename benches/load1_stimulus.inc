* ============================================================================
* load1_stimulus.inc  1 mA on layer 1 alone, from charged layers
* ============================================================================
* The load1 stimulus: the macro with its host, every rail's trim code 8, the
* layers charged to a third of the input each, 1 mA on layer 1.  The deck that
* includes it sets the options and the run's length; the control block here
* runs it and writes the waves that measure.py reads.

* ---- macro and host
.include $ROOT/benches/macro_dut.inc

* ---- parameters
.param code = 8

* ---- sources
vsup vsrc 0 {vdd}
vclk_raw clk_raw 0 pulse(0 1 5n 100p 100p 4.9n 10n)
vrst_raw rst_raw 0 pwl(0 0 30n 0 30.1n 1)
ven_raw  en_raw  0 pwl(0 0 10n 0 10.1n 1)
iload1 vl vss 1m

* ---- initial state: layers charged to a third of the input each
.ic v(vin)={vdd} v(vh)={2*vdd/3} v(vl)={vdd/3}
.include $ROOT/benches/macro_init.inc

* ---- probes
.save v(vss) v(vl) v(vh) v(vin) v(vsrc)
.save v(xdut.st0) v(xdut.st1) v(xdut.st2) v(xdut.st3)
* the proactive group as the controller's free register holds it (a unit's
* net low while it is in the group)
.save v(xdut.xctrl.free_0) v(xdut.xctrl.free_1) v(xdut.xctrl.free_2) v(xdut.xctrl.free_3)

* ---- run and waves
.control
set wr_singlescale
set wr_vecnames
run
let iin = (v(vsrc) - v(vin)) / 0.5
wrdata load1.dat v(vss) v(vl) v(vh) v(vin) iin
wrdata load1_logic.dat v(vl) v(xdut.st0) v(xdut.st1) v(xdut.st2) v(xdut.st3) v(xdut.xctrl.free_0) v(xdut.xctrl.free_1) v(xdut.xctrl.free_2) v(xdut.xctrl.free_3)
.endc
