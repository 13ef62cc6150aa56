* ============================================================================
* macro_dut.inc       glass_ladder with the host around it
* ============================================================================
* The deck sets the supply (vsrc), loads, and the raw host waveforms clk_raw,
* rst_raw and en_raw (0..1); this file scales them to layer 1 and feeds them
* through their source impedances.  Parameter `code` is every rail's trim code.

.include $ROOT/spice/gl_ladder_unit.spice
.include $ROOT/spice/glass_ladder.spice

* ----------------------------------------------------------------------------
* Input and layer decoupling
* ----------------------------------------------------------------------------
vgnd vss 0 0
rsup vsrc vin 0.5
cl1 vl  vss 1n
cl2 vh  vl  1n
cl3 vin vh  1n

* ----------------------------------------------------------------------------
* Host signals on layer 1
* ----------------------------------------------------------------------------
bclk clk_s vss v = v(clk_raw) * v(vl, vss)
brst rst_s vss v = v(rst_raw) * v(vl, vss)
ben  en_s  vss v = v(en_raw) * v(vl, vss)
rclk clk_s clk 100
rrst rst_s rst_n 1k
ren  en_s  en 1k

* ----------------------------------------------------------------------------
* References, 0.75 V above each layer's lower rail
* ----------------------------------------------------------------------------
vref1 ref1_s vss 0.75
vref2 ref2_s vl  0.75
vref3 ref3_s vh  0.75
rref1 ref1_s ref1 1k
rref2 ref2_s ref2 1k
rref3 ref3_s ref3 1k

* ----------------------------------------------------------------------------
* Trim codes, tied to the rails of each layer through 10 kohm
* ----------------------------------------------------------------------------
.param b3 = {floor(code/8)} b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)} b0 = {code - 2*floor(code/2)}
btrim1_3 t1_3s vss v = {b3} * v(vl, vss)
btrim1_2 t1_2s vss v = {b2} * v(vl, vss)
btrim1_1 t1_1s vss v = {b1} * v(vl, vss)
btrim1_0 t1_0s vss v = {b0} * v(vl, vss)
btrim2_3 t2_3s vl  v = {b3} * v(vh, vl)
btrim2_2 t2_2s vl  v = {b2} * v(vh, vl)
btrim2_1 t2_1s vl  v = {b1} * v(vh, vl)
btrim2_0 t2_0s vl  v = {b0} * v(vh, vl)
btrim3_3 t3_3s vh  v = {b3} * v(vin, vh)
btrim3_2 t3_2s vh  v = {b2} * v(vin, vh)
btrim3_1 t3_1s vh  v = {b1} * v(vin, vh)
btrim3_0 t3_0s vh  v = {b0} * v(vin, vh)
rtrim1_3 t1_3s t1_3 10k
rtrim1_2 t1_2s t1_2 10k
rtrim1_1 t1_1s t1_1 10k
rtrim1_0 t1_0s t1_0 10k
rtrim2_3 t2_3s t2_3 10k
rtrim2_2 t2_2s t2_2 10k
rtrim2_1 t2_1s t2_1 10k
rtrim2_0 t2_0s t2_0 10k
rtrim3_3 t3_3s t3_3 10k
rtrim3_2 t3_2s t3_2 10k
rtrim3_1 t3_1s t3_1 10k
rtrim3_0 t3_0s t3_0 10k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut vin vh vl vss clk rst_n en ref1 ref2 ref3
+ t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 t3_3 t3_2 t3_1 t3_0
+ cmp1 cmp2 cmp3 glass_ladder
ccmp1 cmp1 vss 20f
ccmp2 cmp2 vss 20f
ccmp3 cmp3 vss 20f
