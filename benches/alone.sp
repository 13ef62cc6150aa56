* alone: 1 mA on layer 2 alone, then on layer 3 alone, from charged layers

* ---- include
.include $ROOT/benches/macro_dut.inc

* ---- parameters
.param code = 8

* ---- sources
vsup vsrc 0 {vdd}
vclk_raw clk_raw 0 pulse(0 1 5n 100p 100p 4.9n 10n)
vrst_raw rst_raw 0 pwl(0 0 30n 0 30.1n 1)
ven_raw  en_raw  0 pwl(0 0 10n 0 10.1n 1)
iload2 vh  vl pwl(0 1m 0.8u 1m 0.801u 0)
iload3 vin vh pwl(0 0  0.8u 0  0.801u 1m)

* ---- initial state
.ic v(vin)={vdd} v(vh)={2*vdd/3} v(vl)={vdd/3}
.include $ROOT/benches/macro_init.inc

* ---- probes
.save v(vss) v(vl) v(vh) v(vin) v(vsrc)

* ---- control
* bypass: devices whose terminals did not move keep their last evaluation,
* 12 to 18 % faster (doc/failures/macro-runtime.md)
.option klu reltol=2e-3 bypass=1
.tran 0.5n 1.6u
.control
set wr_singlescale
set wr_vecnames
run
let iin = (v(vsrc) - v(vin)) / 0.5
wrdata alone.dat v(vss) v(vl) v(vh) v(vin) iin
.endc
.end
