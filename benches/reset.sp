* reset: RST_N low for 1 us under 1 mA on layer 1, then released for 0.7 us

* ---- include
.include $ROOT/benches/macro_dut.inc

* ---- parameters
.param code = 8

* ---- sources
vsup vsrc 0 {vdd}
vclk_raw clk_raw 0 pulse(0 1 5n 100p 100p 4.9n 10n)
vrst_raw rst_raw 0 pwl(0 0 30n 0 30.1n 1 0.3u 1 0.3001u 0 1.3u 0 1.3001u 1)
ven_raw  en_raw  0 pwl(0 0 10n 0 10.1n 1)
iload1 vl vss 1m

* ---- initial state
.ic v(vin)={vdd} v(vh)={2*vdd/3} v(vl)={vdd/3}
.include $ROOT/benches/macro_init.inc

* ---- probes
.save v(vss) v(vl) v(vh) v(vin) v(vsrc)

* ---- control
* bypass: devices whose terminals did not move keep their last evaluation,
* 12 to 18 % faster (doc/failures/macro-runtime.md)
.option klu reltol=2e-3 bypass=1
.tran 0.5n 2u
.control
set wr_singlescale
set wr_vecnames
run
let iin = (v(vsrc) - v(vin)) / 0.5
wrdata reset.dat v(vss) v(vl) v(vh) v(vin) iin
.endc
.end
