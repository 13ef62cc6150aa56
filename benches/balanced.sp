* balanced: control power with 1 mA on every layer

* ---- include
.include $ROOT/benches/macro_dut.inc

* ---- parameters
.param code = 8

* ---- sources
vsup vsrc 0 {vdd}
vclk_raw clk_raw 0 pulse(0 1 5n 100p 100p 4.9n 10n)
vrst_raw rst_raw 0 pwl(0 0 30n 0 30.1n 1)
ven_raw  en_raw  0 pwl(0 0 10n 0 10.1n 1)
iload1 vl  vss 1m
iload2 vh  vl  1m
iload3 vin vh  1m

* ---- initial state
.ic v(vin)={vdd} v(vh)={2*vdd/3} v(vl)={vdd/3}
.include $ROOT/benches/macro_init.inc

* ---- probes: currents of the control-block straps
.save v(vss) v(vl) v(vh) v(vin)
.save @r.xdut.rs_logic[i] @r.xdut.rs_phase[i] @r.xdut.rs_ls1[i] @r.xdut.rs_ls2[i]
.save @r.xdut.rs_ls3[i] @r.xdut.rs_cmp1[i] @r.xdut.rs_cmp2[i] @r.xdut.rs_cmp3[i]
.save @r.xdut.rs_trim1[i] @r.xdut.rs_trim2[i] @r.xdut.rs_trim3[i]

* ---- control
.option klu reltol=2e-3
.tran 0.5n 1.2u
.control
run
let layer1 = v(vl) - v(vss)
let layer2 = v(vh) - v(vl)
let layer3 = v(vin) - v(vh)
let p_logic = layer1 * @r.xdut.rs_logic[i]
let p_phase = layer1 * @r.xdut.rs_phase[i]
let p_ls = layer1 * @r.xdut.rs_ls1[i] + layer2 * @r.xdut.rs_ls2[i] + layer3 * @r.xdut.rs_ls3[i]
let p_cmp = layer1 * @r.xdut.rs_cmp1[i] + layer2 * @r.xdut.rs_cmp2[i] + layer3 * @r.xdut.rs_cmp3[i]
let p_trim = layer1 * @r.xdut.rs_trim1[i] + layer2 * @r.xdut.rs_trim2[i] + layer3 * @r.xdut.rs_trim3[i]
let p_ctrl = p_logic + p_phase + p_ls + p_cmp + p_trim
meas tran logic_w avg p_logic from=0.6u to=1.2u
meas tran phase_w avg p_phase from=0.6u to=1.2u
meas tran ls_w avg p_ls from=0.6u to=1.2u
meas tran cmp_w avg p_cmp from=0.6u to=1.2u
meas tran trim_w avg p_trim from=0.6u to=1.2u
meas tran ctrl_w avg p_ctrl from=0.6u to=1.2u
meas tran l1_min min layer1 from=0.6u to=1.2u
let ctrl_uw = ctrl_w * 1e6
let logic_uw = logic_w * 1e6
let phase_uw = phase_w * 1e6
let ls_uw = ls_w * 1e6
let cmp_uw = cmp_w * 1e6
let trim_uw = trim_w * 1e6
echo "ctrl_uw = $&ctrl_uw"
echo "logic_uw = $&logic_uw"
echo "phase_uw = $&phase_uw"
echo "ls_uw = $&ls_uw"
echo "cmp_uw = $&cmp_uw"
echo "trim_uw = $&trim_uw"
.endc
.end
