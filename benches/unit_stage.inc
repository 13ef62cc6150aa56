* ============================================================================
* unit_stage.inc      one ladder unit with its real drive chain
* ============================================================================
* The deck sets the rails vl, vh and vin (from ground), the raw clock ck_raw
* (0..1) and the unit flip-flop's reset rst_raw (0..1).  The unit toggles every
* cycle: a kit flip-flop with its inverted output on D, as in the controller,
* drives gl_phase, whose lines run to three shifters each, whose outputs
* drive the half-bridges of one gl_ladder_unit.

.include $ROOT/spice/gl_ladder_unit.spice

* ----------------------------------------------------------------------------
* Control supplies, each through its own ammeter
* ----------------------------------------------------------------------------
vlog lg  vl  0
vph  ph  vl  0
vls1 ls1 vl  0
vls2 ls2 vh  0
vls3 ls3 vin 0

* ----------------------------------------------------------------------------
* Clock and unit state on layer 1 (kit cells)
* ----------------------------------------------------------------------------
bclk ck_s 0 v = v(ck_raw) * v(vl)
brst rs_s 0 v = v(rst_raw) * v(vl)
rclk ck_s ck   100
rrst rs_s rst_n 1k
xbuf ck 0 0 lg lg clk1 sky130_fd_sc_hd__clkbuf_4
xff  clk1 d rst_n 0 0 lg lg st sky130_fd_sc_hd__dfrtp_1
xinv st 0 0 lg lg d sky130_fd_sc_hd__clkinv_1
cwst st 0 5f

* ----------------------------------------------------------------------------
* Phase generator and its lines
* ----------------------------------------------------------------------------
xphase st lg p pb q qb ph 0 0 gl_phase
cwp  p  0 15f
cwpb pb 0 15f
cwq  q  0 15f
cwqb qb 0 15f

* ----------------------------------------------------------------------------
* Shifters, layer 1 through a replica
* ----------------------------------------------------------------------------
xs1p p pb p1 p1b ls1 0   0 gl_ls
xs1q q qb q1 q1b ls1 0   0 gl_ls
xs2p p pb p2 p2b ls2 vl  0 gl_ls
xs2q q qb q2 q2b ls2 vl  0 gl_ls
xs3p p pb p3 p3b ls3 vh  0 gl_ls
xs3q q qb q3 q3b ls3 vh  0 gl_ls

* outputs run to two half-bridges each
cw1p p1 0 5f
cw1q q1 0 5f
cw2p p2 0 5f
cw2q q2 0 5f
cw3p p3 0 5f
cw3q q3 0 5f

* ----------------------------------------------------------------------------
* Ladder unit
* ----------------------------------------------------------------------------
xunit vin vh vl 0 p1 q1 p2 q2 p3 q3 gl_ladder_unit

* ----------------------------------------------------------------------------
* Initial state: ST low, so P off and Q on in every shifter latch
* ----------------------------------------------------------------------------
.ic v(st)=0
.ic v(xs1p.lq)=0       v(xs1p.lqb)={v1}
.ic v(xs1q.lq)={v1}    v(xs1q.lqb)=0
.ic v(xs2p.lq)={v1}    v(xs2p.lqb)={v1+v2}
.ic v(xs2q.lq)={v1+v2} v(xs2q.lqb)={v1}
.ic v(xs3p.lq)={v1+v2} v(xs3p.lqb)={v1+v2+v3}
.ic v(xs3q.lq)={v1+v2+v3} v(xs3q.lqb)={v1+v2}
