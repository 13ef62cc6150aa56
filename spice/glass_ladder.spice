* ============================================================================
* glass_ladder.spice    3:1 ladder converter macro, top level
* ============================================================================

.subckt glass_ladder VIN VH VL VSS CLK RST_N EN REF1 REF2 REF3
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 CMP1 CMP2 CMP3

* ----------------------------------------------------------------------------
* Supply straps of the control blocks
* ----------------------------------------------------------------------------
* Each group of control blocks takes its upper rail through its own met1
* strap (2 x 10 um, about 0.6 ohm), so a bench can read the group's current.
rs_logic VL  vl_logic sky130_fd_pr__res_generic_m1 w=2 l=10
rs_phase VL  vl_phase sky130_fd_pr__res_generic_m1 w=2 l=10
rs_ls1   VL  vl_ls    sky130_fd_pr__res_generic_m1 w=2 l=10
rs_ls2   VH  vh_ls    sky130_fd_pr__res_generic_m1 w=2 l=10
rs_ls3   VIN vin_ls   sky130_fd_pr__res_generic_m1 w=2 l=10
rs_cmp1  VL  vl_cmp   sky130_fd_pr__res_generic_m1 w=2 l=10
rs_cmp2  VH  vh_cmp   sky130_fd_pr__res_generic_m1 w=2 l=10
rs_cmp3  VIN vin_cmp  sky130_fd_pr__res_generic_m1 w=2 l=10
rs_trim1 VL  vl_trim  sky130_fd_pr__res_generic_m1 w=2 l=10
rs_trim2 VH  vh_trim  sky130_fd_pr__res_generic_m1 w=2 l=10
rs_trim3 VIN vin_trim sky130_fd_pr__res_generic_m1 w=2 l=10

* ----------------------------------------------------------------------------
* Clock buffers (layer 1)
* ----------------------------------------------------------------------------
xclkbuf CLK  VSS VSS vl_logic vl_logic clk1 sky130_fd_sc_hd__clkbuf_4
xclkinv clk1 VSS VSS vl_logic vl_logic clkb sky130_fd_sc_hd__clkinv_2
cw_clk1 clk1 VSS 20f
cw_clkb clkb VSS 10f

* ----------------------------------------------------------------------------
* Controller (layer 1)
* ----------------------------------------------------------------------------
xctrl clk1 RST_N EN c1 c2 c3 st0 st1 st2 st3 CMP1 CMP2 CMP3 vl_logic VSS gl_ctrl

* ----------------------------------------------------------------------------
* Phase generators (layer 1)
* ----------------------------------------------------------------------------
xphase0 st0 EN p0 pb0 q0 qb0 vl_phase VSS VSS gl_phase
xphase1 st1 EN p1 pb1 q1 qb1 vl_phase VSS VSS gl_phase
xphase2 st2 EN p2 pb2 q2 qb2 vl_phase VSS VSS gl_phase
xphase3 st3 EN p3 pb3 q3 qb3 vl_phase VSS VSS gl_phase

* phase lines run to six shifters each
cw_p0 p0 VSS 15f
cw_pb0 pb0 VSS 15f
cw_q0 q0 VSS 15f
cw_qb0 qb0 VSS 15f
cw_p1 p1 VSS 15f
cw_pb1 pb1 VSS 15f
cw_q1 q1 VSS 15f
cw_qb1 qb1 VSS 15f
cw_p2 p2 VSS 15f
cw_pb2 pb2 VSS 15f
cw_q2 q2 VSS 15f
cw_qb2 qb2 VSS 15f
cw_p3 p3 VSS 15f
cw_pb3 pb3 VSS 15f
cw_q3 q3 VSS 15f
cw_qb3 qb3 VSS 15f

* ----------------------------------------------------------------------------
* Phase shifters
* ----------------------------------------------------------------------------
* Layer 1 goes through a replica shifter, so every layer switches with the
* same delay and the dead time is not eaten by the crossing.

* unit 0
xls_p1_0 p0 pb0 lp1_0 lpb1_0 vl_ls VSS VSS gl_ls
xls_q1_0 q0 qb0 lq1_0 lqb1_0 vl_ls VSS VSS gl_ls
xls_p2_0 p0 pb0 lp2_0 lpb2_0 vh_ls VL VSS gl_ls
xls_q2_0 q0 qb0 lq2_0 lqb2_0 vh_ls VL VSS gl_ls
xls_p3_0 p0 pb0 lp3_0 lpb3_0 vin_ls VH VSS gl_ls
xls_q3_0 q0 qb0 lq3_0 lqb3_0 vin_ls VH VSS gl_ls

* unit 1
xls_p1_1 p1 pb1 lp1_1 lpb1_1 vl_ls VSS VSS gl_ls
xls_q1_1 q1 qb1 lq1_1 lqb1_1 vl_ls VSS VSS gl_ls
xls_p2_1 p1 pb1 lp2_1 lpb2_1 vh_ls VL VSS gl_ls
xls_q2_1 q1 qb1 lq2_1 lqb2_1 vh_ls VL VSS gl_ls
xls_p3_1 p1 pb1 lp3_1 lpb3_1 vin_ls VH VSS gl_ls
xls_q3_1 q1 qb1 lq3_1 lqb3_1 vin_ls VH VSS gl_ls

* unit 2
xls_p1_2 p2 pb2 lp1_2 lpb1_2 vl_ls VSS VSS gl_ls
xls_q1_2 q2 qb2 lq1_2 lqb1_2 vl_ls VSS VSS gl_ls
xls_p2_2 p2 pb2 lp2_2 lpb2_2 vh_ls VL VSS gl_ls
xls_q2_2 q2 qb2 lq2_2 lqb2_2 vh_ls VL VSS gl_ls
xls_p3_2 p2 pb2 lp3_2 lpb3_2 vin_ls VH VSS gl_ls
xls_q3_2 q2 qb2 lq3_2 lqb3_2 vin_ls VH VSS gl_ls

* unit 3
xls_p1_3 p3 pb3 lp1_3 lpb1_3 vl_ls VSS VSS gl_ls
xls_q1_3 q3 qb3 lq1_3 lqb1_3 vl_ls VSS VSS gl_ls
xls_p2_3 p3 pb3 lp2_3 lpb2_3 vh_ls VL VSS gl_ls
xls_q2_3 q3 qb3 lq2_3 lqb2_3 vh_ls VL VSS gl_ls
xls_p3_3 p3 pb3 lp3_3 lpb3_3 vin_ls VH VSS gl_ls
xls_q3_3 q3 qb3 lq3_3 lqb3_3 vin_ls VH VSS gl_ls

* ----------------------------------------------------------------------------
* Ladder units
* ----------------------------------------------------------------------------
xunit0 VIN VH VL VSS lp1_0 lq1_0 lp2_0 lq2_0 lp3_0 lq3_0 gl_ladder_unit
xunit1 VIN VH VL VSS lp1_1 lq1_1 lp2_1 lq2_1 lp3_1 lq3_1 gl_ladder_unit
xunit2 VIN VH VL VSS lp1_2 lq1_2 lp2_2 lq2_2 lp3_2 lq3_2 gl_ladder_unit
xunit3 VIN VH VL VSS lp1_3 lq1_3 lp2_3 lq2_3 lp3_3 lq3_3 gl_ladder_unit

* ----------------------------------------------------------------------------
* Clock into layers 2 and 3
* ----------------------------------------------------------------------------
xls_clk2 clk1 clkb clk2 clkb2 vh_ls VL VSS gl_ls
xls_clk3 clk1 clkb clk3 clkb3 vin_ls VH VSS gl_ls

* ----------------------------------------------------------------------------
* Lower-bound sensing, one string and comparator a layer
* ----------------------------------------------------------------------------
xtrim1 vl_trim VSS tap1 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 VSS gl_trim
xtrim2 vh_trim VL tap2 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 VSS gl_trim
xtrim3 vin_trim VH tap3 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 VSS gl_trim

xcmp1 REF1 tap1 clk1 dp1 dn1 c1 vl_cmp VSS VSS gl_cmp
xcmp2 REF2 tap2 clk2 dp2 dn2 cq2 vh_cmp VL VSS gl_cmp
xcmp3 REF3 tap3 clk3 dp3 dn3 cq3 vin_cmp VH VSS gl_cmp

* decisions of layers 2 and 3 down to layer 1, held
xls_cmp2 dp2 dn2 c2 c2b vl_ls VSS VSS gl_ls
xls_cmp3 dp3 dn3 c3 c3b vl_ls VSS VSS gl_ls
cw_c2 c2 VSS 10f
cw_c3 c3 VSS 10f

.ends glass_ladder
