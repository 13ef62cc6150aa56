# Stray cells in the controller netlist

Seen: yosys `check -assert` stopped on "ST0 used but has no driver", and after
that the netlist held `$check` cells and a tie-high cell.

Cause: the kit cells were unknown to yosys without their Liberty file, and an
`initial assert` on the parameters became logic.

Fix: `read_liberty -lib` before the RTL, and the parameter checks as
elaboration-time `$error` in generate blocks.
