* ============================================================================
* macro_init.inc      shifter latches for a start from charged layers
* ============================================================================
* Every shifter latch starts with OUT low, so every switch is open until the
* first phase edge after EN rises; the clock shifters start with CLK low.

* unit 0
.ic v(xdut.xls_p1_0.lq)=0 v(xdut.xls_p1_0.lqb)={vdd/3}
.ic v(xdut.xls_p2_0.lq)={vdd/3} v(xdut.xls_p2_0.lqb)={2*vdd/3}
.ic v(xdut.xls_p3_0.lq)={2*vdd/3} v(xdut.xls_p3_0.lqb)={vdd}
.ic v(xdut.xls_q1_0.lq)=0 v(xdut.xls_q1_0.lqb)={vdd/3}
.ic v(xdut.xls_q2_0.lq)={vdd/3} v(xdut.xls_q2_0.lqb)={2*vdd/3}
.ic v(xdut.xls_q3_0.lq)={2*vdd/3} v(xdut.xls_q3_0.lqb)={vdd}

* unit 1
.ic v(xdut.xls_p1_1.lq)=0 v(xdut.xls_p1_1.lqb)={vdd/3}
.ic v(xdut.xls_p2_1.lq)={vdd/3} v(xdut.xls_p2_1.lqb)={2*vdd/3}
.ic v(xdut.xls_p3_1.lq)={2*vdd/3} v(xdut.xls_p3_1.lqb)={vdd}
.ic v(xdut.xls_q1_1.lq)=0 v(xdut.xls_q1_1.lqb)={vdd/3}
.ic v(xdut.xls_q2_1.lq)={vdd/3} v(xdut.xls_q2_1.lqb)={2*vdd/3}
.ic v(xdut.xls_q3_1.lq)={2*vdd/3} v(xdut.xls_q3_1.lqb)={vdd}

* unit 2
.ic v(xdut.xls_p1_2.lq)=0 v(xdut.xls_p1_2.lqb)={vdd/3}
.ic v(xdut.xls_p2_2.lq)={vdd/3} v(xdut.xls_p2_2.lqb)={2*vdd/3}
.ic v(xdut.xls_p3_2.lq)={2*vdd/3} v(xdut.xls_p3_2.lqb)={vdd}
.ic v(xdut.xls_q1_2.lq)=0 v(xdut.xls_q1_2.lqb)={vdd/3}
.ic v(xdut.xls_q2_2.lq)={vdd/3} v(xdut.xls_q2_2.lqb)={2*vdd/3}
.ic v(xdut.xls_q3_2.lq)={2*vdd/3} v(xdut.xls_q3_2.lqb)={vdd}

* unit 3
.ic v(xdut.xls_p1_3.lq)=0 v(xdut.xls_p1_3.lqb)={vdd/3}
.ic v(xdut.xls_p2_3.lq)={vdd/3} v(xdut.xls_p2_3.lqb)={2*vdd/3}
.ic v(xdut.xls_p3_3.lq)={2*vdd/3} v(xdut.xls_p3_3.lqb)={vdd}
.ic v(xdut.xls_q1_3.lq)=0 v(xdut.xls_q1_3.lqb)={vdd/3}
.ic v(xdut.xls_q2_3.lq)={vdd/3} v(xdut.xls_q2_3.lqb)={2*vdd/3}
.ic v(xdut.xls_q3_3.lq)={2*vdd/3} v(xdut.xls_q3_3.lqb)={vdd}

* clock and comparator shifters
.ic v(xdut.xls_clk2.lq)={vdd/3} v(xdut.xls_clk2.lqb)={2*vdd/3}
.ic v(xdut.xls_clk3.lq)={2*vdd/3} v(xdut.xls_clk3.lqb)={vdd}
.ic v(xdut.xls_cmp2.lq)=0 v(xdut.xls_cmp2.lqb)={vdd/3}
.ic v(xdut.xls_cmp3.lq)=0 v(xdut.xls_cmp3.lqb)={vdd/3}
