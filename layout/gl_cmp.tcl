# ============================================================================
# gl_cmp.tcl          layout of the StrongARM comparator in deep n-well
# ============================================================================

# RREF and CREF copy the trim string's tap: its resistor unit in a row with
# end dummies, and its divider's MIM units in the divider's array, below the
# input pair.

file mkdir build/layout
cellname create gl_cmp_build
load gl_cmp_build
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

proc via1 {x y} { centred $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.32; sky130::via3_draw }

# m1 of a via's size, where a twin wire has its via
proc pad {x y} { centred $x $y 0.26; paint m1 }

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
    port make $index
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A kit device from the generator, its tap ring's half width and height
# (centre line of the ring's li), and an instance centred on (x, y)
proc make {device params} { return [magic::gencell_makecell sky130::$device {*}$params] }

proc ring {cell} {
    set bounds [cellname list property $cell FIXED_BBOX]
    return [list [expr {[lindex $bounds 2] * 0.005}] [expr {[lindex $bounds 3] * 0.005}]]
}

proc put {name cell x y} {
    area $x $y $x $y
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    identify $name
}

proc place {name device params x y} {
    set cell [make $device $params]
    put $name $cell $x $y
    return [ring $cell]
}

# Rows of single-finger devices.  The n-row has its gate contacts on top and
# its rings aligned at the bottom (VLO rail), the p-row the other way round
# (VHI rail on top).  From the generator: strips begin 0.475 um inside the
# ring's far side, and the gate pad lies 0.51 um (n) or 0.515 um (p) inside
# the near side.
set y_vlo 3.75
set y_vhi 13.91

proc row_device {name type width length x} {
    global device y_vlo y_vhi
    if {$type eq "n"} {
        set cell [make sky130_fd_pr__nfet_01v8 [list w $width l $length nf 1 topc 1 botc 0 guard 1]]
        lassign [ring $cell] half_x half_y
        put $name $cell $x [expr {$y_vlo + $half_y}]
        set bottom [expr {$y_vlo + 0.475}]; set top [expr {$bottom + $width}]
        set pad [expr {$y_vlo + 2 * $half_y - 0.51}]
    } else {
        set cell [make sky130_fd_pr__pfet_01v8 [list w $width l $length nf 1 topc 0 botc 1 guard 1]]
        lassign [ring $cell] half_x half_y
        put $name $cell $x [expr {$y_vhi - $half_y}]
        set top [expr {$y_vhi - 0.475}]; set bottom [expr {$top - $width}]
        set pad [expr {$y_vhi - 2 * $half_y + 0.515}]
    }
    set offset [expr {$length / 2.0 + 0.145}]
    set device($name) [dict create type $type x $x half_x $half_x half_y $half_y \
        left [expr {$x - $offset}] right [expr {$x + $offset}] \
        bottom $bottom top $top pad $pad]
}

proc field {name key} { global device; return [dict get $device($name) $key] }

# strip of a device (left or right) extended to its row's rail
proc to_rail {name side} {
    global y_vlo y_vhi
    set x [field $name $side]
    if {[field $name type] eq "n"} {
        vwire m1 $x $y_vlo [field $name bottom]
    } else {
        vwire m1 $x [field $name top] $y_vhi
    }
}

# strip of a device bridged sideways to x, at the strip's middle
proc bridge {name side x} {
    set y [expr {([field $name bottom] + [field $name top]) / 2.0}]
    hwire m1 $y [field $name $side] $x
    return $y
}

# m1 from y_from to a track of the channel, with its via.  A wire of OP, ON,
# Q or QB runs on to its twin's track, with a pad there, and a wire of CLK
# runs across both OP and ON, so twin wires are mirror images in length.
proc column {x y_from track} {
    global tracks twins
    set y_track [dict get $tracks $track]
    set pads {}
    set ys [list $y_track]
    if {[dict exists $twins $track]} {
        set pads [list [dict get $tracks [dict get $twins $track]]]
        set ys [concat $ys $pads]
        set margin 0
    } elseif {$track eq "CLK"} {
        lappend ys [dict get $tracks OP] [dict get $tracks ON]
        set margin 0.13
    } else {
        set margin 0
    }
    if {$y_from < $y_track} {
        set y_end [expr {[tcl::mathfunc::max {*}$ys] + $margin}]
    } else {
        set y_end [expr {[tcl::mathfunc::min {*}$ys] - $margin}]
    }
    vwire m1 $x $y_from $y_end 0.17
    foreach y $pads { pad $x $y }
    via1 $x $y_track
}

# strip bridged to x, then to a track
proc drain {name side x track} {
    column $x [bridge $name $side $x] $track
}

# gate pad to a track
proc gate {name track} {
    column [field $name x] [field $name pad] $track
}

# ----------------------------------------------------------------------------
# Input pair: ten fingers of W 1.5 L 1, dummy A A B B B B A A dummy
# ----------------------------------------------------------------------------
# The halves of XM1 (A, INPI) and XM2 (B, INN) share one centroid.  Every
# drain (X1, X2) lies between two TAIL sources, and each dummy has gate,
# drain and source on TAIL.  Gate contacts are at the bottom only, so the
# strips rise straight to the buses above.
lassign [place xpair sky130_fd_pr__nfet_01v8_lvt \
    {w 1.5 l 1 nf 10 topc 0 botc 1 guard 1} 0 0] pair_half_x pair_half_y
set pitch 1.29
set pair_top 0.905
set pair_pad -0.87
proc strip_x {j} { global pitch; return [expr {($j - 5) * $pitch}] }
proc finger_x {i} { global pitch; return [expr {($i - 4.5) * $pitch}] }
set y_inn  -1.75
set y_inpi [expr {$y_inn - 0.55}]

# Buses between the pair's ring and the VLO rail: TAIL, X1, X2, TAIL, so
# that X1 and X2 each lie between TAIL and the other.  Every X riser (the
# pair's drains and the latch sources coming down) runs through both X rows
# with a via on its own and a pad on the other, and each has one TAIL wire
# beside it at the pair's pitch: strip 1 or 9 beside the outer X1 strips,
# the centre strip beside the inner X2 strips.
set pitch_bus 0.55
set y_bus 2.5
set y_tail  [expr {$y_bus - 1.5 * $pitch_bus}]
set y_x1    [expr {$y_bus - 0.5 * $pitch_bus}]
set y_x2    [expr {$y_bus + 0.5 * $pitch_bus}]
set y_tail2 [expr {$y_bus + 1.5 * $pitch_bus}]
set y_x_top [expr {$y_x2 + 0.13}]

foreach j {0 3 7 10} {
    vwire m1 [strip_x $j] $pair_top $y_tail
    via1 [strip_x $j] $y_tail
}
foreach j {1 9} {
    vwire m1 [strip_x $j] $pair_top $y_x_top
    via1 [strip_x $j] $y_tail
    pad [strip_x $j] $y_x1
    pad [strip_x $j] $y_x2
}
foreach {j own other} [list 2 $y_x1 $y_x2  8 $y_x1 $y_x2  4 $y_x2 $y_x1  6 $y_x2 $y_x1] {
    vwire m1 [strip_x $j] $pair_top $y_x_top
    via1 [strip_x $j] $own
    pad [strip_x $j] $other
}
foreach y [list $y_tail $y_tail2] {
    hwire m2 $y [expr {[strip_x 0] - 0.13}] [expr {[strip_x 10] + 0.13}] 0.3
}
foreach y [list $y_x1 $y_x2] {
    hwire m2 $y [expr {[strip_x 2] - 0.13}] [expr {[strip_x 8] + 0.13}] 0.3
}

# dummy gates to the end strips
foreach {i j} {0 0 9 10} {
    set x [strip_x $j]
    rect m1 [expr {$x - 0.115}] -0.985 [finger_x $i] -0.755
    vwire m1 $x -0.985 -0.5
}

# Gate buses below the pair, clear of the strips: every gate runs down
# through both, with a via on its own (INN for B, INPI for A) and a pad on
# the other, and INN spans the A fingers as INPI does.
foreach i {1 2 3 4 5 6 7 8} {
    set x [finger_x $i]
    vwire m1 $x [expr {$y_inpi - 0.13}] $pair_pad
    if {$i in {3 4 5 6}} {
        via1 $x $y_inn; pad $x $y_inpi
    } else {
        via1 $x $y_inpi; pad $x $y_inn
    }
}
hwire m2 $y_inn [expr {[finger_x 1] - 0.13}] [expr {[finger_x 8] + 0.13}] 0.3

# pair ring sides up to the VLO rail
foreach side {-1 1} {
    set x [expr {$side * $pair_half_x}]
    strap [expr {$x - 0.085}] [expr {0.3 - $pair_half_y}] [expr {$x + 0.085}] [expr {$pair_half_y - 0.3}]
    vwire m1 $x [expr {0.24 - $pair_half_y}] $y_vlo
}

# ----------------------------------------------------------------------------
# n-row: SR latch pull-downs, output inverters, latch, tail
# ----------------------------------------------------------------------------
row_device xm22 n 0.42 0.15 -11.99
row_device xm21 n 1    0.15  -9.81
row_device xm12 n 1    0.15  -7.63
row_device xm3  n 2    0.3   -2.725
row_device xmt  n 2    0.15   0.22
row_device xm4  n 2    0.3    2.725
row_device xm14 n 1    0.15   7.63
row_device xm17 n 1    0.15   9.81
row_device xm18 n 0.42 0.15  11.99
set n_row {xm22 xm21 xm12 xm3 xmt xm4 xm14 xm17 xm18}

# ----------------------------------------------------------------------------
# p-row: SR latch pull-ups, output inverters, precharge, latch
# ----------------------------------------------------------------------------
# At a pitch of 2.18 um the m1 verticals of the n-row fall halfway between
# those of the p-row, so the two never meet in the channel.
row_device xm20 p 0.84 0.15 -11.99
row_device xm19 p 0.84 0.15  -9.81
row_device xm11 p 2    0.15  -7.63
row_device xm9  p 0.42 0.15  -5.45
row_device xm7  p 0.42 0.15  -3.27
row_device xm5  p 1    0.15  -1.09
row_device xm6  p 1    0.15   1.09
row_device xm8  p 0.42 0.15   3.27
row_device xm10 p 0.42 0.15   5.45
row_device xm13 p 2    0.15   7.63
row_device xm15 p 0.84 0.15   9.81
row_device xm16 p 0.84 0.15  11.99
set p_row {xm20 xm19 xm11 xm9 xm7 xm5 xm6 xm8 xm10 xm13 xm15 xm16}

# ----------------------------------------------------------------------------
# RREF: twelve of the trim string's units in series, a dummy at each end
# ----------------------------------------------------------------------------
# The row is gl_trim's: units 0 to 13 at a pitch of 0.83 um, dummies 0 and 13
# tied to the ring (VLO) in li, neighbours linked on m1 at alternate ends.
# INP enters unit 1 and INPI leaves unit 12, both at the bottom.  The ring's
# right side stays where the VLO rail begins.
set x_res -19.82
set y_res 4.48
lassign [place xrref sky130_fd_pr__res_high_po_0p35 {w 0.35 l 5 nx 14 guard 1} $x_res $y_res] \
    res_half_x res_half_y
# unit strips and their contact heads, from the generator
proc unit_x {p} { global x_res; return [expr {$x_res - 5.395 + 0.83 * $p}] }
set y_res_lo [expr {$y_res - 3.5}]
set y_res_hi [expr {$y_res + 3.5}]

# links and dummies

for {set p 1} {$p < 12} {incr p} {
    set y [expr {$p % 2 ? $y_res_hi : $y_res_lo}]
    rect m1 [expr {[unit_x $p] - 0.125}] [expr {$y - 0.3}] [expr {[unit_x [expr {$p + 1}]] + 0.125}] [expr {$y + 0.3}]
}
foreach p {0 13} {
    set x [unit_x $p]
    rect li [expr {$x - 0.175}] [expr {$y_res - 5.22}] [expr {$x + 0.175}] [expr {$y_res - 4.5}]
    rect li [expr {$x - 0.175}] [expr {$y_res + 4.5}] [expr {$x + 0.175}] [expr {$y_res + 5.22}]
}
set x_inp  [unit_x 1]
set x_inpi [unit_x 12]

# ring strapped on its left, bottom and right sides: the right side meets
# the VLO rail, the left side the capacitor array's VLO spine
set x_res_ring [expr {$x_res + $res_half_x}]
set x_res_left [expr {$x_res - $res_half_x}]
set y_res_foot [expr {$y_res - $res_half_y}]
foreach x [list $x_res_left $x_res_ring] {
    strap [expr {$x - 0.085}] [expr {$y_res_foot + 0.3}] [expr {$x + 0.085}] [expr {$y_res + $res_half_y - 0.3}]
    vwire m1 $x [expr {$y_res_foot - 0.115}] [expr {$y_res_foot + 0.4}]
}
strap [expr {$x_res_left + 0.4}] [expr {$y_res_foot - 0.085}] [expr {$x_res_ring - 0.4}] [expr {$y_res_foot + 0.085}]
hwire m1 $y_res_foot [expr {$x_res_left - 0.115}] [expr {$x_res_ring + 0.115}]

# ----------------------------------------------------------------------------
# Sources to the rails
# ----------------------------------------------------------------------------
foreach {name side} {xm22 left xm21 right xm12 left xmt right xm14 right xm17 left xm18 right
                     xm19 right xm11 left xm9 left xm7 left xm5 right
                     xm6 left xm8 right xm10 right xm13 right xm15 left} {
    to_rail $name $side
}

# VLO rail from RREF's ring along the n-row rings, open where X1, TAIL and
# X2 pass down inside a ring (the ring's li joins the two sides)
set rail_right [expr {[field xm18 x] + [field xm18 half_x] + 0.085}]
set passes [list [field xm3 right] [field xmt left] [field xm4 left]]
set ends [list $x_res_ring]
foreach x $passes { lappend ends [expr {$x - 0.3}] [expr {$x + 0.3}] }
lappend ends $rail_right
foreach {x1 x2} $ends { hwire m1 $y_vlo $x1 $x2 }
foreach name $n_row {
    set x1 [expr {[field $name x] - [field $name half_x]}]
    set x2 [expr {[field $name x] + [field $name half_x]}]
    set cuts [list $x1]
    foreach x $passes {
        if {$x > $x1 && $x < $x2} { lappend cuts [expr {$x - 0.36}] [expr {$x + 0.36}] }
    }
    lappend cuts $x2
    foreach {x_from x_to} $cuts { rect mcon $x_from [expr {$y_vlo - 0.085}] $x_to [expr {$y_vlo + 0.085}] }
}

# VHI rail along the p-row rings
set vhi_right [expr {[field xm16 x] + [field xm16 half_x] + 0.085}]
hwire m1 $y_vhi [expr {-$vhi_right}] $vhi_right
foreach name $p_row {
    rect mcon [expr {[field $name x] - [field $name half_x]}] [expr {$y_vhi - 0.085}] \
              [expr {[field $name x] + [field $name half_x]}] [expr {$y_vhi + 0.085}]
}

# ----------------------------------------------------------------------------
# X1, X2 and TAIL
# ----------------------------------------------------------------------------
# The latch sources come down through the rail to both X rows, X1 on the
# left and X2 on the right, each with its via on its own row.
foreach {name side own other} [list xm3 right $y_x1 $y_x2 xm4 left $y_x2 $y_x1] {
    set x [field $name $side]
    vwire m1 $x [expr {$y_x1 - 0.13}] [field $name bottom]
    via1 $x $own
    pad $x $other
}

# VLO shields up from the rail between the latch sources and the tail
# switch, whose drain (TAIL) and source (VLO) would face X1 and X2 unalike
foreach x {-1.2 1.2} { vwire m1 $x $y_vlo [field xm3 top] }

# the centre strip of the pair rises into the tail switch's drain, with a
# via on each TAIL row
set x [field xmt left]
vwire m1 $x $pair_top [field xmt bottom]
via1 $x $y_tail
via1 $x $y_tail2
pad $x $y_x1
pad $x $y_x2

# X1 and X2 precharge from the p-row: m1 down to just above the rail, then
# m2 across to the latch source
set y_hop [expr {$y_vlo + 0.55}]
foreach {name side x source} [list xm9 right -4.36 [field xm3 right] xm10 left 4.36 [field xm4 left]] {
    set y [bridge $name $side $x]
    vwire m1 $x $y_hop $y
    via1 $x $y_hop
    via1 $source $y_hop
    hwire m2 $y_hop $x $source 0.26
}

# ----------------------------------------------------------------------------
# Channel: m2 tracks, m1 verticals
# ----------------------------------------------------------------------------
# CLK lies between OP and ON, which couple to it alike; the CLK track also
# carries DP and DN at its ends.  Q and QB, which hold during a decision,
# lie outside.
set tracks [dict create Q 7.6 OP 8.2 CLK 8.8 DP 8.8 DN 8.8 ON 9.4 QB 10.0]
set twins [dict create OP ON ON OP Q QB QB Q]

proc track {name x1 x2} {
    global tracks
    hwire m2 [dict get $tracks $name] [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] 0.2
}

# DP
drain xm12 right -6.54 DP
drain xm11 right -6.54 DP
gate xm21 DP
gate xm19 DP
track DP -9.81 -6.54

# CLK: the tail switch's gate steps over to the axis, between OP and ON
foreach name {xm9 xm7 xm8 xm10} { gate $name CLK }
set y_step [expr {[field xmt pad] + 0.4}]
vwire m1 [field xmt x] [field xmt pad] $y_step 0.17
hwire m1 $y_step -0.085 [expr {[field xmt x] + 0.085}] 0.17
column 0 $y_step CLK
track CLK -5.45 5.45

# DN
drain xm14 left 6.54 DN
drain xm13 left 6.54 DN
gate xm17 DN
gate xm15 DN
track DN 6.54 9.81

# OP
gate xm12 OP
gate xm11 OP
drain xm3 left -3.815 OP
drain xm7 right -2.18 OP
drain xm5 left -2.18 OP
gate xm6 OP
gate xm4 OP
track OP -7.63 2.725

# ON
gate xm3 ON
gate xm5 ON
drain xm6 right 2.18 ON
drain xm8 left 2.18 ON
drain xm4 right 3.815 ON
gate xm14 ON
gate xm13 ON
track ON -2.725 7.63

# Q
gate xm22 Q
gate xm20 Q
drain xm17 right 10.9 Q
drain xm18 left 10.9 Q
drain xm16 right 13.08 Q
track Q -11.99 13.08

# QB
drain xm20 left -13.08 QB
drain xm21 left -10.9 QB
drain xm22 right -10.9 QB
gate xm18 QB
gate xm16 QB
track QB -13.08 11.99

# series nodes of the SR latch pull-ups: QC and QA
bridge xm19 left [field xm20 right]
bridge xm15 right [field xm16 left]

# INPI bus: RREF, CREF and the A gates, level with the top plates' track
via1 $x_inpi $y_res_lo
hwire m2 $y_inpi [expr {$x_inpi - 0.15}] [expr {[finger_x 8] + 0.13}] 0.3

# ----------------------------------------------------------------------------
# CREF: twenty of the divider's MIM units of 4.83 um, its 5 x 4 array
# ----------------------------------------------------------------------------
# Columns of four units at a pitch of 7.9 um, top plates joined on m4 in each
# column and on a track 1.3 um above the array, bottom plates each on one
# via2 in their right margin, where gl_trim has them, to m2 straps on VLO.
set high_vias {}
foreach {k r} {0 0  2 0  4 0  1 1  3 1  1 2  2 2  3 2  0 3  2 3  4 3} { lappend high_vias "$k,$r" }
set x_spine $x_res_left
set x_col0  [expr {$x_spine + 0.9 + 3.345}]
set y_track $y_inpi
set y_col   [expr {$y_track - 1.3 - 12.86}]
set pitch_col 7.9
set pitch_unit 6.43
set strap_ends {}
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$x_col0 + $pitch_col * $k}]
    place xcref$k sky130_fd_pr__cap_mim_m3_1 {w 4.83 l 4.83 nx 1 ny 4 bconnect 0 tconnect 1} $x $y_col
    vwire m4 [expr {$x - 0.73}] [expr {$y_col + 12.64}] [expr {$y_track + 0.25}] 0.52
    for {set r 0} {$r < 4} {incr r} {
        set y_plate [expr {$y_col - 12.26 + $pitch_unit * $r}]
        set y [expr {$y_plate + ("$k,$r" in $high_vias ? 3.9 : 1.3)}]
        via2 [expr {$x + 2.555}] $y
        dict set strap_ends $y [expr {$x + 2.555}]
    }
}
dict for {y x} $strap_ends { hwire m2 $y [expr {$x_spine - 0.4}] [expr {$x + 0.14}] 0.5 }

# top plates to the INPI bus: stack at the foot of RREF's INPI end
hwire m4 $y_track [expr {$x_col0 - 0.99}] [expr {$x_col0 + 4 * $pitch_col - 0.47}] 0.5
rect m3 [expr {$x_inpi - 0.3}] [expr {$y_track - 0.3}] [expr {$x_inpi + 0.3}] [expr {$y_track + 0.3}]
via2 $x_inpi $y_track
via3 $x_inpi $y_track
vwire m2 $x_inpi $y_track $y_res_lo 0.3

# VLO spine on m2 up to the left side of RREF's ring
set y_spine_top [expr {$y_res_foot + 1.0}]
vwire m2 $x_spine [expr {[tcl::mathfunc::min {*}[dict keys $strap_ends]] - 0.25}] $y_spine_top 0.8
foreach y [list $y_res_foot [expr {$y_res_foot + 0.6}]] { via1 $x_spine $y }

# ----------------------------------------------------------------------------
# Wells: deep n-well with its n-tap ring on VHI, p-row n-well, SUB ring
# ----------------------------------------------------------------------------
# The deep n-well's n-well ring reaches 1.03 um inside; p-taps keep 0.5 um
# from it.  The p-row's n-well runs into the ring on the right and the top.
set p_left [expr {[field xm20 x] - [field xm20 half_x] - 0.265}]
set p_bottom [expr {$y_vhi - 2 * [field xm11 half_y] - 0.265}]
set dnw_left   [expr {$x_res - $res_half_x - 0.085 - 0.5 - 1.03}]
set dnw_right  [expr {$rail_right + 0.5 + 1.03}]
set dnw_bottom [expr {$y_col - 12.86 - 1.0}]
set dnw_top    [expr {$y_vhi + 0.265 + 1.03 - 0.1}]
area $dnw_left $dnw_bottom $dnw_right $dnw_top
sky130::deep_nwell_draw
rect nwell $p_left $p_bottom [expr {$dnw_right - 0.98}] [expr {$y_vhi + 0.265}]

# m1 over the n-tap ring, whose centre line is 0.03 um outside the deep
# n-well, and straps from the VHI rail up to it
set x1 [expr {$dnw_left - 0.03}];   set y1 [expr {$dnw_bottom - 0.03}]
set x2 [expr {$dnw_right + 0.03}];  set y2 [expr {$dnw_top + 0.03}]
ring_strap $x1 $y1 $x2 $y2
foreach x {-12.0 -6.0 0.0 6.0 12.0} { vwire m1 $x $y_vhi $y2 0.5 }

# substrate ring
set x_sub1 [expr {$x1 - 1.2}]; set y_sub1 [expr {$y1 - 1.2}]
set x_sub2 [expr {$x2 + 1.2}]; set y_sub2 [expr {$y2 + 1.2}]
area $x_sub1 $y_sub1 $x_sub2 $y_sub2
sky130::subconn_guard_draw
ring_strap $x_sub1 $y_sub1 $x_sub2 $y_sub2

# ----------------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------------
set y_clk [dict get $tracks CLK]
pin INP 1 metal1 $x_inp $y_res_lo
pin INN 2 metal2 0 $y_inn
pin CLK 3 metal2 -1.8 $y_clk
pin DP  4 metal2 -8.2 $y_clk
pin DN  5 metal2 8.2 $y_clk
pin Q   6 metal2 0 [dict get $tracks Q]
pin VHI 7 metal1 0 $y_vhi
pin VLO 8 metal1 -5.0 $y_vlo
pin SUB 9 metal1 0 $y_sub1

# ----------------------------------------------------------------------------
# Flatten and write
# ----------------------------------------------------------------------------
flatten gl_cmp
load gl_cmp
select top cell
puts "gl_cmp: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
gds write build/layout/gl_cmp.gds
quit -noprompt
