# ============================================================================
# gl_ctrl.tcl         synthesis of gl_ctrl to sky130_fd_sc_hd cells
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/synth
file mkdir $out

# Kit cells and RTL
read_liberty -lib $liberty
read_slang rtl/gl_ctrl.sv
hierarchy -check -top gl_ctrl
synth -top gl_ctrl -flatten

# Map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
select -assert-none t:sky130_fd_sc_hd__buf_* t:sky130_fd_sc_hd__clkbuf_*

# Reports and netlists
tee -o $out/gl_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/gl_ctrl.v
write_json $out/gl_ctrl.json
