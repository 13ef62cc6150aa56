# ============================================================================
# gl_ls.tcl           layout of the level shifter in deep n-well
# ============================================================================

# Restore resistors at the bottom with the coupling capacitors over them;
# above them two n-rows on the VLO rail, the p-row and the VB decoupling
# PMOS hanging from the VHI rail, and the bias PMOS on top.  The latch is
# packed in the middle, because each fF on LQB adds about 0.07 ns to the
# reset edge at ss, -20 C.  The rows are mirrored about x = 0; the
# capacitors keep one orientation, and MCB and MPB's drain sit on the left.

file mkdir build/layout
cellname create gl_ls_build
load gl_ls_build
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------
proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc area {x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]; set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]; set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x1 y1 x2 y2} { area $x1 $y1 $x2 $y2; paint $layer }

proc hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc centred {x y size} {
    set half [expr {$size / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} { centred $x $y 0.17; paint mcon; centred $x $y 0.29; paint m1 }
proc via1 {x y} { centred $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.32; sky130::via3_draw }

# mcon strip on a tap ring's li, with its m1
proc strap {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

# tap ring of li with m1 over it, on the edges of a rectangle
proc ring_strap {x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        strap [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
        hwire m1 $y [expr {$x1 - 0.085}] [expr {$x2 + 0.085}]
    }
    foreach x [list $x1 $x2] {
        strap [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
        vwire m1 $x [expr {$y1 - 0.085}] [expr {$y2 + 0.085}]
    }
}

proc pin {name index layer x y} {
    centred $x $y 0.1
    label $name c $layer
    if {$index > 0} { port make $index }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A kit device from the generator, placed with its centre on (x, y) in an
# orientation (0, 90, h, ...); the centre line of its tap ring lies half
# the FIXED_BBOX out from there
proc make {device params} { return [magic::gencell_makecell sky130::$device {*}$params] }

proc ring {cell} {
    set bounds [cellname list property $cell FIXED_BBOX]
    return [list [expr {[lindex $bounds 2] * 0.005}] [expr {[lindex $bounds 3] * 0.005}]]
}

proc place {name device params x y {orient 0}} {
    set cell [make $device $params]
    area $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    } else {
        getcell $cell $orient child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    }
    identify $name
    return [ring $cell]
}

# Row transistors of one finger, L 0.15, at a pitch of 1.58 um, so that
# neighbours share a side of their tap rings.  An n device's ring sits on
# a line (its bottom), a p device's hangs from one (its top).  From the
# generator: strips at x -/+0.22 end 0.475 um inside the ring on the side
# away from the gate pad, whose centre lies 0.275 um (n) or 0.32 um (p)
# beyond them.
set pitch 1.58
set y_vlo 0.0

proc row_device {name model width gate x base} {
    global device
    set top [expr {$gate eq "top"}]
    set n [string match *nfet* $model]
    set cell [make $model [list w $width l 0.15 nf 1 topc $top botc [expr {1 - $top}] guard 1]]
    lassign [ring $cell] half_x half_y
    set y [expr {$n ? $base + $half_y : $base - $half_y}]
    area $x $y $x $y
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    identify $name
    set inner [expr {$half_y - 0.475}]
    set offset [expr {$n ? 0.275 : 0.32}]
    if {$top} {
        set bottom [expr {$y - $inner}]; set strip_top [expr {$bottom + $width}]
        set pad [expr {$strip_top + $offset}]
    } else {
        set strip_top [expr {$y + $inner}]; set bottom [expr {$strip_top - $width}]
        set pad [expr {$bottom - $offset}]
    }
    set device($name) [dict create x $x half_x $half_x half_y $half_y \
        left [expr {$x - 0.22}] right [expr {$x + 0.22}] \
        middle [expr {($bottom + $strip_top) / 2.0}] bottom $bottom top $strip_top pad $pad]
}

proc field {name key} { global device; return [dict get $device($name) $key] }

# source strip to its own tap ring in li, at the strip's middle
proc tie {name side} {
    set x [field $name $side]
    set ring_x [expr {[field $name x] + ($side eq "left" ? -1 : 1) * [field $name half_x]}]
    hwire li [field $name middle] $x $ring_x 0.17
}

# drain strip bridged sideways on m1 to a vertical at x
proc bridge {name side x} {
    hwire m1 [field $name middle] [field $name $side] $x
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Lower n-row on the VLO rail: set and reset in the middle, MB's fingers
# beside them.  MB is drawn as six fingers of W 1, each a copy of MSET,
# so its ratio to MSET and MRST is a count of equal units.  Upper n-row on
# top of it: latch halves in the middle, output inverters outside, each
# latch NMOS right above the set (reset) device, whose drain strip runs
# straight up into its own.  The p-row hangs from the VHI rail over the
# upper n-row, its n-well 0.16 um above the upper row's taps.
set y_upper [expr {$y_vlo + 2.26}]
set y_vhi   [expr {$y_upper + 1.68 + 0.085 + 0.16 + 2.415}]
foreach side {-1 1} suffix {l r} {
    set x_latch    [expr {$side * $pitch / 2.0}]
    set x_inverter [expr {$side * $pitch * 1.5}]
    row_device xms$suffix sky130_fd_pr__nfet_01v8_lvt 1 bot $x_latch $y_vlo
    foreach unit {1 2 3} {
        row_device xmb$suffix$unit sky130_fd_pr__nfet_01v8_lvt 1 bot \
            [expr {$side * $pitch * (0.5 + $unit)}] $y_vlo
    }
    row_device xmn$suffix sky130_fd_pr__nfet_01v8 0.42 top $x_latch    $y_upper
    row_device xmo$suffix sky130_fd_pr__nfet_01v8 0.42 top $x_inverter $y_upper
    row_device xpn$suffix sky130_fd_pr__pfet_01v8 0.84 bot $x_latch    $y_vhi
    row_device xpo$suffix sky130_fd_pr__pfet_01v8 0.84 bot $x_inverter $y_vhi
}

# ----------------------------------------------------------------------------
# MCB (W 3 L 3) hangs from the VHI rail beside MB's left fingers, 0.15 um
# of n-well clear of their taps; MPB (lvt, W 0.84 L 20) sits on the rail.
# Both have their gate bars below: VB and VLO.
# ----------------------------------------------------------------------------
set mcb_params {w 3 l 3 nf 1 topc 0 botc 1 guard 1}
set mpb_w 0.84
set mpb_params [list w $mpb_w l 20 nf 1 topc 0 botc 1 guard 1]
lassign [ring [make sky130_fd_pr__pfet_01v8 $mcb_params]] mcb_half_x mcb_half_y
lassign [ring [make sky130_fd_pr__pfet_01v8_lvt $mpb_params]] mpb_half_x mpb_half_y
set x_mcb [expr {[field xmbl3 x] - [field xmbl3 half_x] - 0.085 - 0.15 - 0.265 - $mcb_half_x}]
set y_mcb [expr {$y_vhi - $mcb_half_y}]
set x_mpb 0.0
set y_mpb [expr {$y_vhi + $mpb_half_y}]
place xmcb sky130_fd_pr__pfet_01v8 $mcb_params $x_mcb $y_mcb
place xmpb sky130_fd_pr__pfet_01v8_lvt $mpb_params $x_mpb $y_mpb
set y_top [expr {$y_mpb + $mpb_half_y}]
set y_mcb_gate  [expr {$y_mcb - 1.64}]
# strips end 0.475 um inside the ring's top, the gate pad 0.32 um below them
set y_mpb_strip [expr {$y_mpb + $mpb_half_y - 0.475 - $mpb_w / 2.0}]
set y_mpb_gate  [expr {$y_mpb + $mpb_half_y - 0.475 - $mpb_w - 0.32}]
set x_mpb_drain  [expr {$x_mpb - 10.145}]
set x_mpb_source [expr {$x_mpb + 10.145}]

# MCB's strips and MPB's source to their rings in li
foreach side {-1 1} {
    hwire li [expr {$y_mcb + 0.18}] [expr {$x_mcb + $side * 1.645}] \
        [expr {$x_mcb + $side * $mcb_half_x}] 0.17
}
hwire li $y_mpb_strip $x_mpb_source [expr {$x_mpb + $mpb_half_x}] 0.17

# ----------------------------------------------------------------------------
# RS and RR: res_high_po_0p35, nine segments, RR mirrored
# ----------------------------------------------------------------------------
# l 9.24 a segment gives 80.04 um between the contacts.  XS and XR leave
# at the inner top corners, VB at the outer bottom ones.
set res_params {l 9.24 nx 9 snake 1 guard 1}
lassign [ring [make sky130_fd_pr__res_high_po_0p35 $res_params]] res_half_x res_half_y
set y_res [expr {$y_vlo - $res_half_y}]
set x_res $res_half_x
place xrs sky130_fd_pr__res_high_po_0p35 $res_params [expr {-$x_res}] $y_res
place xrr sky130_fd_pr__res_high_po_0p35 $res_params $x_res $y_res h
set x_foot [expr {$x_res + 3.32}]
set y_head [expr {$y_res + 3.7}]
set y_foot [expr {$y_res - 4.0}]

# ----------------------------------------------------------------------------
# CS and CR: cap_mim_m3_1 2.5 x 2.5 over the resistors, one orientation
# ----------------------------------------------------------------------------
# Turned so that the bottom plate's via strip lies below and the top plate
# leaves upwards, on metal 4, to the XS (XR) via stack.
set y_cap [expr {$y_res - 0.3}]
place xcs sky130_fd_pr__cap_mim_m3_1 {w 2.5 l 2.5 bconnect 0 tconnect 1} [expr {-$x_res}] $y_cap 90
place xcr sky130_fd_pr__cap_mim_m3_1 {w 2.5 l 2.5 bconnect 0 tconnect 1} $x_res $y_cap 90

# ----------------------------------------------------------------------------
# XS and XR: resistor head, coupling capacitor, set (reset) gate
# ----------------------------------------------------------------------------
# The head lies right below the set device's gate pad; the top plate comes
# down on the way, 1.5 um clear of the bottom plate.
foreach side {-1 1} name {xmsl xmsr} {
    set x [field $name x]
    mcon $x $y_head
    via1 $x $y_head
    vwire m2 $x $y_head [field $name pad] 0.26
    via1 $x [field $name pad]
    set y_stack [expr {$y_head + 0.5}]
    via2 $x $y_stack
    via3 $x $y_stack
    centred $x $y_stack 0.5
    paint m3
    set x_cap [expr {$side * $x_res}]
    vwire m4 $x_cap [expr {$y_cap + 1.5}] [expr {$y_stack + 0.25}] 0.5
    hwire m4 $y_stack $x_cap $x 0.5
}

# ----------------------------------------------------------------------------
# VB: resistor feet, MB's fingers, MCB's gate, MPB's drain
# ----------------------------------------------------------------------------
# Each finger's drain joins its gate pad beside the source strip, 0.14 um
# clear of it; the pads carry the vias to the VB line on metal 2.
set y_vb_low [expr {$y_res - $res_half_y - 0.55}]
set y_vb [field xmbl1 pad]
foreach side {-1 1} suffix {l r} {
    foreach unit {1 2 3} {
        set name xmb$suffix$unit
        set x [field $name x]
        rect m1 [expr {$x - $side * 0.035}] [expr {$y_vb - 0.115}] \
                [expr {$x - $side * 0.335}] [expr {$y_vb + 0.32}]
        via1 $x $y_vb
        tie $name [expr {$side < 0 ? "left" : "right"}]
    }
    set x [expr {$side * $x_foot}]
    mcon $x $y_foot
    via1 $x $y_foot
    vwire m2 $x $y_vb_low $y_vb 0.26
}
hwire m2 $y_vb [expr {$x_mpb_drain - 0.13}] [expr {[field xmbl1 x] + 0.13}] 0.26
hwire m2 $y_vb [expr {[field xmbr1 x] - 0.13}] [expr {$x_foot + 0.13}] 0.26
hwire m2 $y_vb_low [expr {-$x_foot - 0.13}] [expr {$x_foot + 0.13}] 0.26

# left fingers up to MCB's gate and over MCB to MPB's drain
set x_mcb_via [expr {$x_mcb + 1.0}]
vwire m2 $x_mcb_via $y_vb $y_mcb_gate 0.26
via1 $x_mcb_via $y_mcb_gate
vwire m2 $x_mpb_drain $y_vb $y_mpb_strip 0.26
via1 $x_mpb_drain $y_mpb_strip

# ----------------------------------------------------------------------------
# Latch: sources to the rings, drains to the verticals, gates in columns
# ----------------------------------------------------------------------------
foreach suffix {l r} outer {left right} inner {right left} {
    foreach name [list xms$suffix xmn$suffix xmo$suffix xpn$suffix xpo$suffix] {
        tie $name $inner
    }
    # set (reset) drain straight up into the latch NMOS's drain
    vwire m1 [field xms$suffix $outer] [field xms$suffix top] [field xmn$suffix bottom]
}

set x_lqb [expr {[field xmnl x] - [field xmnl half_x]}]
set x_out [expr {[field xmol x] - [field xmol half_x]}]
foreach suffix {l r} side {-1 1} outer {left right} {
    foreach name [list xmn$suffix xpn$suffix] {
        bridge $name $outer [expr {$side * -$x_lqb}]
    }
    foreach name [list xmo$suffix xpo$suffix] {
        bridge $name $outer [expr {$side * -$x_out}]
    }
    foreach x [list [expr {$side * -$x_lqb}] [expr {$side * -$x_out}]] {
        vwire m1 $x [expr {[field xmo$suffix middle] - 0.115}] \
            [expr {[field xpn$suffix middle] + 0.115}] 0.14
    }
    foreach column {o n} {
        vwire m1 [field xm$column$suffix x] [field xm$column$suffix pad] \
            [field xp$column$suffix pad] 0.14
    }
}

# LQB: to the left inverter's gate on m1, over the left latch half's gate
# to the right one's on m2; LQ mirrored, one level higher
set y_lqb [expr {[field xmnl pad] + 0.47}]
set y_lq  [expr {$y_lqb + 0.6}]
foreach {side y other} [list -1 $y_lqb r 1 $y_lq l] {
    set x_drain [expr {$side * -$x_lqb}]
    set x_gate  [field xmn$other x]
    via1 $x_drain $y
    via1 $x_gate $y
    hwire m2 $y [expr {$x_drain + $side * 0.13}] [expr {$x_gate - $side * 0.13}] 0.2
    hwire m1 $y $x_drain [field xmo[expr {$side < 0 ? "l" : "r"}] x] 0.14
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
# VLO along the lower n-row and resistor rings, VHI along the p-row, MCB
# and MPB rings out to the deep n-well's ring; MPB's gate reaches VLO
# through a metal 2 riser on the right.
set dnw_half_x [expr {0.265 + $mcb_half_x - $x_mcb + 1.03 - 0.1}]
set x_riser 9.5
set x_ring [expr {2 * $res_half_x}]
hwire m1 $y_vlo [expr {-$x_ring - 0.085}] [expr {$x_riser + 0.2}]
rect mcon [expr {0.3 - $x_ring}] [expr {$y_vlo - 0.085}] [expr {$x_ring - 0.3}] [expr {$y_vlo + 0.085}]
via1 $x_riser $y_vlo
vwire m2 $x_riser $y_vlo $y_mpb_gate 0.26
via1 $x_riser $y_mpb_gate

hwire m1 $y_vhi [expr {-$dnw_half_x - 0.03}] [expr {$dnw_half_x + 0.03}]
rect mcon [expr {0.3 - $mpb_half_x}] [expr {$y_vhi - 0.085}] [expr {$mpb_half_x - 0.3}] [expr {$y_vhi + 0.085}]

# ----------------------------------------------------------------------------
# Wells: deep n-well with its n-tap ring on VHI, PMOS n-wells, SUB ring
# ----------------------------------------------------------------------------
# The p-row's n-well keeps 0.16 um above the upper n-row's taps (0.13 um
# is the rule); MCB's and MPB's run into the deep n-well's ring.
set dnw_bottom [expr {$y_res - $res_half_y - 0.085 - 0.5 - 1.03}]
set dnw_top    [expr {$y_top + 0.265 + 1.03 - 0.1}]
area [expr {-$dnw_half_x}] $dnw_bottom $dnw_half_x $dnw_top
sky130::deep_nwell_draw
set p_edge [expr {-$x_out + 0.265}]
rect nwell [expr {-$p_edge}] [expr {$y_vhi - 2.415}] $p_edge $y_vhi
rect nwell [expr {0.98 - $dnw_half_x}] [expr {$y_vhi - 0.265}] \
           [expr {$dnw_half_x - 0.98}] [expr {$y_top + 0.265}]

set x1 [expr {-$dnw_half_x - 0.03}]; set y1 [expr {$dnw_bottom - 0.03}]
set x2 [expr {$dnw_half_x + 0.03}];  set y2 [expr {$dnw_top + 0.03}]
ring_strap $x1 $y1 $x2 $y2

set x_sub1 [expr {$x1 - 1.2}]; set y_sub1 [expr {$y1 - 1.2}]
set x_sub2 [expr {$x2 + 1.2}]; set y_sub2 [expr {$y2 + 1.2}]
area $x_sub1 $y_sub1 $x_sub2 $y_sub2
sky130::subconn_guard_draw
ring_strap $x_sub1 $y_sub1 $x_sub2 $y_sub2

# ----------------------------------------------------------------------------
# Ports, in the schematic's order, and the latch's own nets
# ----------------------------------------------------------------------------
set y_plate [expr {$y_cap - 1.0}]
pin S    1 metal3 [expr {-$x_res}] $y_plate
pin R    2 metal3 $x_res $y_plate
pin OUT  3 metal1 $x_out $y_lqb
pin OUTB 4 metal1 [expr {-$x_out}] $y_lqb
pin VHI  5 metal1 0 $y_vhi
pin VLO  6 metal1 -5.0 $y_vlo
pin SUB  7 metal1 0 $y_sub1
pin LQ   0 metal2 0 $y_lq
pin LQB  0 metal2 0 $y_lqb

# ----------------------------------------------------------------------------
# Flatten and write
# ----------------------------------------------------------------------------
flatten gl_ls
load gl_ls
select top cell
puts [format "gl_ls: %.2f x %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
gds write build/layout/gl_ls.gds
quit -noprompt
