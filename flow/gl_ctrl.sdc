# ============================================================================
# gl_ctrl.sdc         timing constraints of the controller
# ============================================================================

current_design gl_ctrl

# Clock
# CLK comes from the macro's clkbuf_4, which also clocks the layer-1 comparator.
create_clock -name CLK -period 10.0 [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Comparator levels
# C1..C3 settle 1.05 to 3.6 ns after CLK rises (cmpdelay and the shifters)
# and hold until the same time after the next rise, where the logic takes
# them into its next state and into CMP1..3.  Their output stages
# (0.84/0.42 um) are a little weaker than inv_1, the smallest kit inverter.
set comparators [get_ports {C1 C2 C3}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $comparators
set_input_delay -clock CLK -max 3.6  $comparators
set_input_delay -clock CLK -min 1.05 $comparators

# Host controls
# RST_N and EN change with no relation to CLK: they are asynchronous clears,
# so the release is bounded to half a cycle and has no hold check.
set host [get_ports {RST_N EN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host
set_input_delay -clock CLK 0.0 $host
set_max_delay -ignore_clock_latency 5.0 -from $host
set_false_path -hold -from $host

# Unit state to the phase generators
# ST must settle within half a cycle, so that a toggle's switching has died
# down before the comparators evaluate on the next rising edge.  Load: the
# gl_phase gates on ST (2.94 um at 1.4 fF/um, 4.1 fF) and about 6 fF of wire.
set states [get_ports {ST0 ST1 ST2 ST3}]
set_output_delay -clock CLK -max 5.0 $states
set_output_delay -clock CLK -min 0.0 $states
set_load 0.010 $states

# Comparator levels to the host
# CMP1..3 are registered on the rising edge; the host takes them on the next
# one, with 2 ns for its input path and setup.  20 fF as the benches load them.
set levels [get_ports {CMP1 CMP2 CMP3}]
set_output_delay -clock CLK -max 2.0 $levels
set_output_delay -clock CLK -min 0.0 $levels
set_load 0.020 $levels
