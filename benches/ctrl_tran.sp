* ctrl_tran: synthesised gl_ctrl on kit cells at 100 MHz
*==============================================================================
* ctrl_tran.sp         controller on transistors: function, setup, power
*==============================================================================

*--- include
* gl_ctrl and the kit's cells come from the configuration

*--- options
.options reltol=1e-4

*--- parameters
.param vl    = 1.5
.param tedge = 80p

*--- sources: layer 1 supply, controller and its loads apart
VPWR  vpwr  0 {vl}
VLOAD vload 0 {vl}

*--- sources: clock, first rising edge at 10 ns
VCLK clk_d 0 PULSE(0 {vl} {10n-tedge/2} {tedge} {tedge} {5n-tedge} 10n)
RCLK clk_d clk 100

*--- sources: EN high after edge 2, RST_N high after edge 8 (free run on edges 3-8)
VEN  en_d  0 PWL(0 0 22.45n 0 22.55n {vl})
VRST rst_d 0 PWL(0 0 82.45n 0 82.55n {vl})
REN  en_d  en    100
RRST rst_d rst_n 100

*--- sources: comparator levels, 50 % at 3.6 ns after the rising edge
* C1: single trips in cycles 44 47 50 53 56, then 8 cycles of trips from cycle 72
VC1 c1_d 0 PWL(0 0
+ 443.55n 0 443.65n {vl} 453.55n {vl} 453.65n 0 473.55n 0 473.65n {vl} 483.55n {vl}
+ 483.65n 0 503.55n 0 503.65n {vl} 513.55n {vl} 513.65n 0 533.55n 0 533.65n {vl} 543.55n {vl}
+ 543.65n 0 563.55n 0 563.65n {vl} 573.55n {vl} 573.65n 0
+ 723.55n 0 723.65n {vl} 803.55n {vl} 803.65n 0)
* C2 and C3: single trips in cycles 59 and 61, then the setup sweep: a pulse in
* every other cycle from cycle 84 (C2, C3 in turn), its edge at 8.4 ns + 0.1 ns
* per pulse (to 9.9 ns), low again 0.5 ns after the next rising edge, which
* takes it or not; the quiet cycles between keep runs short, so the group
* stays below full and a trip shows in the unit states
VC2 c2_d 0 PWL(0 0
+ 593.55n 0 593.65n {vl} 603.55n {vl} 603.65n 0
+ 848.35n 0 848.45n {vl} 850.45n {vl} 850.55n 0 888.55n 0 888.65n {vl} 890.45n {vl} 890.55n 0
+ 928.75n 0 928.85n {vl} 930.45n {vl} 930.55n 0 968.95n 0 969.05n {vl} 970.45n {vl} 970.55n 0
+ 1009.15n 0 1009.25n {vl} 1010.45n {vl} 1010.55n 0 1049.35n 0 1049.45n {vl} 1050.45n {vl} 1050.55n 0
+ 1089.55n 0 1089.65n {vl} 1090.45n {vl} 1090.55n 0 1129.75n 0 1129.85n {vl} 1130.45n {vl} 1130.55n 0)
VC3 c3_d 0 PWL(0 0
+ 613.55n 0 613.65n {vl} 623.55n {vl} 623.65n 0
+ 868.45n 0 868.55n {vl} 870.45n {vl} 870.55n 0 908.65n 0 908.75n {vl} 910.45n {vl} 910.55n 0
+ 948.85n 0 948.95n {vl} 950.45n {vl} 950.55n 0 989.05n 0 989.15n {vl} 990.45n {vl} 990.55n 0
+ 1029.25n 0 1029.35n {vl} 1030.45n {vl} 1030.55n 0 1069.45n 0 1069.55n {vl} 1070.45n {vl} 1070.55n 0
+ 1109.65n 0 1109.75n {vl} 1110.45n {vl} 1110.55n 0 1149.85n 0 1149.95n {vl} 1150.45n {vl} 1150.55n 0)
RC1 c1_d c1 100
RC2 c2_d c2 100
RC3 c3_d c3 100

*--- DUT
XCTRL clk rst_n en c1 c2 c3 st0 st1 st2 st3 cmp1 cmp2 cmp3 vpwr 0 gl_ctrl

*--- loads: gl_phase input (kit inverter as estimate) and 5 fF of wire on each ST
XL0 st0 0 0 vload vload phase0 sky130_fd_sc_hd__inv_2
XL1 st1 0 0 vload vload phase1 sky130_fd_sc_hd__inv_2
XL2 st2 0 0 vload vload phase2 sky130_fd_sc_hd__inv_2
XL3 st3 0 0 vload vload phase3 sky130_fd_sc_hd__inv_2
CW0 st0 0 5f
CW1 st1 0 5f
CW2 st2 0 5f
CW3 st3 0 5f

*--- loads: CMP pins, pin and wire estimate
CP1 cmp1 0 20f
CP2 cmp2 0 20f
CP3 cmp3 0 20f

*--- probes
.save v(clk) v(rst_n) v(en) v(c1) v(c2) v(c3) v(st0) v(st1) v(st2) v(st3)
+ v(cmp1) v(cmp2) v(cmp3) v(vpwr) i(VPWR)

*--- control
.control
tran 50p 1173n

* Power: free run (every unit toggles, edges 4-8) and idle (group empty, edges 65-71)
let power = -1e6 * v(vpwr) * i(VPWR)
meas tran p_full avg power from=32n  to=82n
meas tran p_idle avg power from=642n to=712n
echo "ctrl_logic_uw = $&p_idle"
echo "ctrl_full_uw = $&p_full"

* Waveforms for the post script
linearize v(clk) v(rst_n) v(en) v(c1) v(c2) v(c3) v(st0) v(st1) v(st2) v(st3) v(cmp1) v(cmp2) v(cmp3) v(vpwr)
set wr_singlescale
set wr_vecnames
wrdata ctrl_tran.dat v(clk) v(rst_n) v(en) v(c1) v(c2) v(c3) v(st0) v(st1) v(st2) v(st3) v(cmp1) v(cmp2) v(cmp3) v(vpwr)
.endc

.end
