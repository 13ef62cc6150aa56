* startup: 1 us input ramp from zero, 0.1 mA on layer 1

* ---- include
.include $ROOT/benches/macro_dut.inc

* ---- parameters
.param code = 8

* ---- sources
vsup vsrc 0 pwl(0 0 1u {vdd})
vclk_raw clk_raw 0 pulse(0 1 5n 100p 100p 4.9n 10n)
ven_raw  en_raw  0 1
iload1 vl vss 0.1m

* ---- host power-on reset
* RST_N is released 50 ns after layer 1 first passes 1.2 V: a detector, an
* RC of 72 ns (0.5 reached after 50 ns) and a second detector.
bpor_det por_det vss v = 0.5 * (1 + tanh((v(vl, vss) - 1.2) / 0.005))
rpor por_det por_rc 72.13k
cpor por_rc vss 1p
bpor_out rst_raw 0 v = 0.5 * (1 + tanh((v(por_rc, vss) - 0.5) / 0.01))

* ---- probes
.save v(vss) v(vl) v(vh) v(vin) v(vsrc) v(rst_n)

* ---- initial state
* With VIN at zero and the layers held at zero, the operating point puts
* every node at zero; starting it with uic instead took four times as long.
.ic v(vin)=0 v(vh)=0 v(vl)=0

* ---- control
* KLU with a pivot threshold of 0.1: from the all-zero start KLU's default
* pivot order needs 7 Newton iterations a point, and the sparse solver takes
* 2.7 times as long (doc/failures/macro-runtime.md).
.option klu reltol=2e-3 pivrel=0.1
.tran 0.5n 2.7u
.control
set wr_singlescale
set wr_vecnames
run
let iin = (v(vsrc) - v(vin)) / 0.5
wrdata startup.dat v(vss) v(vl) v(vh) v(vin) iin
.endc
.end
