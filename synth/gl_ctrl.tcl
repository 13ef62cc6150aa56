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

# Cells kept out: the families of stacked_cells.txt (slow at layer 1's
# floor), every drive strength of each that the Liberty holds
set families {}
foreach line [split [read [open synth/stacked_cells.txt]] "\n"] {
    if {[string index [string trim $line] 0] ne "#"} { lappend families {*}$line }
}
set dont_use {}
foreach {- cell family} [regexp -all -inline {cell\s*\(\s*"(sky130_fd_sc_hd__([a-z0-9_]+)_[0-9]+)"} [read [open $liberty]]] {
    if {$family in $families} { lappend dont_use -dont_use $cell }
}
if {[llength $dont_use] == 0} { error "no cell of synth/stacked_cells.txt found in $liberty" }

# Map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
select -assert-none t:sky130_fd_sc_hd__buf_* t:sky130_fd_sc_hd__clkbuf_*

# Reports and netlists
tee -o $out/gl_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/gl_ctrl.v
write_json $out/gl_ctrl.json
