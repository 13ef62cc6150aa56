# ============================================================================
# gl_trim.tcl         layout of the trim string, selector and divider
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gl_trim.tcl

# The kit's helper procedures read the box in internal units, so units stay
# internal and every coordinate below carries its um.
drc off
units internal
snap internal
cellname create gl_trim
load gl_trim

# ----------------------------------------------------------------------------
# Helpers (microns)
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2)}] [expr {$y - $h}] [expr {max($x1,$x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.26}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2)}] [expr {$x + $h}] [expr {max($y1,$y2)}]
}

# contact centred at (x, y) with the landing pads the rules ask for
proc via {kind x y} {
    switch $kind {
        mcon {
            rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
            rect m1   [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
        }
        via1 {
            rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
            rect m1   [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
            rect m2   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
        }
        via2 {
            rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
            rect m2   [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
            rect m3   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
        }
        via3 {
            rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
            rect m4   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
            rect m3   [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
        }
    }
}

# a kit device, its bounding box moved to (x, y)
proc place {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Cell 76.5 x 78.5 um: substrate ring, deep n-well inset 3 um; inside it from
# the top: resistor row with its tracks, fan-out of the 16 fine taps, the
# selector (NMOS row over PMOS row between two track channels), and the
# divider's capacitor array.  Horizontal routing is metal 3, vertical metal 2.
set width  76.5
set height 78.5
set dnw    3.0

set xres   6.0                      ;# resistor array, lower left
set yres   60.4
set xvlo   5.0                      ;# supply spines, metal 2
set xvhi   71.0

set ypmos  41.0                     ;# selector rows, lower left of devices
set ynmos  44.1
set ymid   43.85                    ;# links between the rows
set yntap  40.385
set yptap  45.985
set ybar_lo [expr {$yres + 1.9}]    ;# resistor end links
set ybar_hi [expr {$yres + 8.9}]

set xmim   20.0                     ;# capacitor array, lower left
set ymim   5.0
set ytop0  46.7                     ;# lowest track of each channel
set ybot0  31.8
set yfan0  57.5

proc unit_x {p} { return [expr {$::xres + 1.005 + 0.83*$p}] }
proc column_x {k} { return [expr {7.0 + 1.8*$k}] }

# selector gate tracks above the NMOS row
set top_track {T0 0 T0B 1 T1 2 T1B 3 T2 4 T2B 5 T3 6 T3B 7}
proc top_y {net} { return [expr {$::ytop0 + 0.7*[dict get $::top_track $net]}] }
# tracks below the PMOS row: divider tap, PMOS gates, inner nodes
set bottom_track {TAP 0 T0 1 T0B 2 T1 3 T1B 4 T2 5 T2B 6 T3 7 T3B 8 S3 9 S2 10 S1 11}
proc bottom_y {net} { return [expr {$::ybot0 + 0.7*[dict get $::bottom_track $net]}] }

# ----------------------------------------------------------------------------
# Wells and rings
# ----------------------------------------------------------------------------
box ${dnw}um ${dnw}um [expr {$width-$dnw}]um [expr {$height-$dnw}]um
sky130::deep_nwell_draw
box 0.3um 0.3um [expr {$width-0.3}]um [expr {$height-0.3}]um
sky130::subconn_guard_draw

# ----------------------------------------------------------------------------
# Resistor row: 64 identical units, 62 in the string and a dummy at each end
# ----------------------------------------------------------------------------
# Positions 0..63 from the left.  The string's lower part (A, 21 units) and
# upper part (B, 18 units) are split round the fine section (F, 15 units and
# the shunt) so that both share its centroid, and so does the top group (C,
# 7 in parallel):
#   0 dummy | 1-3 C | 4-12 B | 13-23 A | 24-38 F | 39 shunt | 40-49 A | 50-58 B | 59-62 C | 63 dummy
# A gradient of 1 % per 100 um along the row moves the mid-code threshold by
# 0.03 mV here, against 1.9 mV for the string laid out in order.
place rstring sky130_fd_pr__res_high_po_0p35 $xres $yres w 0.35 l 5 nx 64 guard 1

# links between neighbouring unit ends (metal 1 across both end strips)
proc link {p q side} {
    set y [expr {$side eq "lo" ? $::ybar_lo : $::ybar_hi}]
    rect m1 [expr {[unit_x $p]-0.125}] [expr {$y-0.3}] [expr {[unit_x $q]+0.125}] [expr {$y+0.3}]
}
foreach {p q side} {
    1 3 hi    1 4 lo    4 5 hi    5 6 lo    6 7 hi    7 8 lo    8 9 hi    9 10 lo
    10 11 hi  11 12 lo  13 14 hi  14 15 lo  15 16 hi  16 17 lo  17 18 hi  18 19 lo
    19 20 hi  20 21 lo  21 22 hi  22 23 lo  23 24 hi  40 41 hi  41 42 lo  42 43 hi
    43 44 lo  44 45 hi  45 46 lo  46 47 hi  47 48 lo  48 49 hi  50 51 hi  51 52 lo
    52 53 hi  53 54 lo  54 55 hi  55 56 lo  56 57 hi  57 58 lo  59 62 hi  59 62 lo
} { link $p $q $side }
# fine section: tap k sits between units 23+k and 24+k, on top for even k
for {set k 1} {$k < 16} {incr k} {
    link [expr {23+$k}] [expr {24+$k}] [expr {$k % 2 ? "lo" : "hi"}]
}

# dummies and the string's foot tied to the ring (VLO) in local interconnect
proc to_ring {p side} {
    set x [unit_x $p]
    if {$side eq "lo"} {
        rect li [expr {$x-0.175}] [expr {$::yres+0.18}] [expr {$x+0.175}] [expr {$::yres+0.9}]
    } else {
        rect li [expr {$x-0.175}] [expr {$::yres+9.9}] [expr {$x+0.175}] [expr {$::yres+10.64}]
    }
}
foreach {p side} {0 lo 0 hi 63 lo 63 hi 49 lo} { to_ring $p $side }

# long links: metal 2 from a unit end to a metal 3 track above or below the row
set res_track {N21 71.8 J5 72.5 VHI 73.2 J2 59.9 NB 59.2 M18 58.5}
proc spur {x side net} {
    set y  [expr {$side eq "lo" ? $::ybar_lo : $::ybar_hi}]
    set yt [dict get $::res_track $net]
    via via1 $x $y
    vwire m2 $x $y $yt
    via via2 $x $yt
}
proc tap_x {k} { return [expr {[unit_x [expr {23+$k}]] + 0.415}] }
foreach {x side net} [list \
    [unit_x 2]  hi VHI   [unit_x 60] hi VHI \
    [unit_x 12] hi J5    [unit_x 58] hi J5 \
    [tap_x 0]   hi N21   [unit_x 39] hi N21 \
    [unit_x 13] lo J2    [unit_x 40] lo J2 \
    [unit_x 50] lo NB \
    [unit_x 2]  lo M18   [unit_x 61] lo M18] {
    spur $x $side $net
}
hwire m3 71.8 [tap_x 0] [unit_x 39]
hwire m3 72.5 [unit_x 12] [unit_x 58]
hwire m3 73.2 [unit_x 2] $xvhi
hwire m3 59.9 [unit_x 13] [unit_x 40]
hwire m3 59.2 [tap_x 15] [unit_x 50]
hwire m3 58.5 [unit_x 2] [unit_x 61]
via via2 [tap_x 15] 59.2

# ----------------------------------------------------------------------------
# Selector: 15 two-way multiplexers in tree order, then 4 code inverters
# ----------------------------------------------------------------------------
# Column k holds one transmission gate (lvt NMOS over lvt PMOS) or one
# inverter.  Multiplexer s of the in-order walk of the tree takes columns 2s
# and 2s+1; its level is the count of trailing ones of s.
proc tap_net {k} {
    if {$k == 0} { return N21 }
    if {$k == 15} { return NB }
    return F$k
}
set drops {}
proc drop {net x} {
    dict lappend ::drops $net $x
}

proc gate_stubs {c ngate pgate} {
    # NMOS gate on top to its track above, PMOS gate below to its track below
    rect m1 [expr {$c-0.145}] [expr {$::ynmos+1.29}] [expr {$c+1.06}] [expr {$::ynmos+1.52}]
    via via1 [expr {$c+0.9}] [expr {$::ynmos+1.405}]
    vwire m2 [expr {$c+0.9}] [expr {$::ynmos+1.405}] [top_y $ngate]
    via via2 [expr {$c+0.9}] [top_y $ngate]
    rect m1 [expr {$c-0.155}] [expr {$::ypmos+0.065}] [expr {$c+1.06}] [expr {$::ypmos+0.295}]
    via via1 [expr {$c+0.9}] [expr {$::ypmos+0.18}]
    vwire m2 [expr {$c+0.9}] [expr {$::ypmos+0.18}] [bottom_y $pgate]
    via via2 [expr {$c+0.9}] [bottom_y $pgate]
}

for {set s 0} {$s < 15} {incr s} {
    set level 0
    while {($s >> $level) & 1} { incr level }
    set index [expr {$s >> ($level + 1)}]
    set out [expr {$level == 3 ? "TAP" : "S[expr {$level+1}]_$index"}]
    foreach half {0 1} {
        set k [expr {2*$s + $half}]
        set c [column_x $k]
        set in_index [expr {2*$index + $half}]
        set in [expr {$level == 0 ? [tap_net $in_index] : "S${level}_$in_index"}]
        place MN${level}_${index}_$half sky130_fd_pr__nfet_01v8_lvt [expr {$c-0.365}] $ynmos \
            w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
        place MP${level}_${index}_$half sky130_fd_pr__pfet_01v8_lvt [expr {$c-0.645}] $ypmos \
            w 2 l 0.35 nf 1 guard 0 topc 0 botc 1
        # source and drain of the pair joined between the rows
        rect m1 [expr {$c-0.435}] [expr {$ypmos+2.4}] [expr {$c-0.105}] [expr {$ynmos+0.25}]
        rect m1 [expr {$c+0.105}] [expr {$ypmos+2.4}] [expr {$c+0.435}] [expr {$ynmos+0.25}]
        if {$half == 0} {
            gate_stubs $c T$level T${level}B
        } else {
            gate_stubs $c T${level}B T$level
        }
        # drain down to the output's track; a source not fed by a tap likewise
        via via1 [expr {$c+0.27}] $ymid
        vwire m2 [expr {$c+0.27}] $ymid [bottom_y [lindex [split $out _] 0]]
        via via2 [expr {$c+0.27}] [bottom_y [lindex [split $out _] 0]]
        drop $out [expr {$c+0.27}]
        if {$level > 0} {
            via via1 [expr {$c-0.27}] $ymid
            vwire m2 [expr {$c-0.27}] $ymid [bottom_y S$level]
            via via2 [expr {$c-0.27}] [bottom_y S$level]
            drop $in [expr {$c-0.27}]
        }
    }
}

# code inverters: T -> TB, sources to the taps beside the rows
for {set level 0} {$level < 4} {incr level} {
    set c [column_x [expr {30 + $level}]]
    place MIN$level sky130_fd_pr__nfet_01v8 [expr {$c-0.365}] [expr {$ynmos+0.58}] \
        w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    place MIP$level sky130_fd_pr__pfet_01v8 [expr {$c-0.545}] $ypmos \
        w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
    gate_stubs $c T$level T$level
    rect m1 [expr {$c+0.105}] [expr {$ypmos+1.24}] [expr {$c+0.435}] [expr {$ynmos+0.81}]
    via via1 [expr {$c+0.27}] $ymid
    vwire m2 [expr {$c+0.27}] [bottom_y T${level}B] [top_y T${level}B]
    via via2 [expr {$c+0.27}] [bottom_y T${level}B]
    via via2 [expr {$c+0.27}] [top_y T${level}B]
    via via1 [expr {$c-0.27}] [expr {$ynmos+0.92}]
    vwire m2 [expr {$c-0.27}] [expr {$ynmos+0.92}] $yptap
    via via1 [expr {$c-0.27}] $yptap
    via mcon [expr {$c-0.27}] $yptap
    via via1 [expr {$c-0.27}] [expr {$ypmos+0.92}]
    vwire m2 [expr {$c-0.27}] [expr {$ypmos+0.92}] $yntap
    via via1 [expr {$c-0.27}] $yntap
    via mcon [expr {$c-0.27}] $yntap
}

# code inputs: one vertical each, joining its tracks above and below
for {set level 0} {$level < 4} {incr level} {
    set x [expr {68.0 + 0.7*$level}]
    vwire m2 $x [bottom_y T$level] [top_y T$level] 0.28
    via via2 $x [bottom_y T$level]
    via via2 $x [top_y T$level]
}

# gate tracks
set xfirst [expr {[column_x 0] - 0.2}]
for {set level 0} {$level < 4} {incr level} {
    set xinv [expr {[column_x [expr {30 + $level}]] + 0.27}]
    set xin  [expr {68.0 + 0.7*$level}]
    hwire m3 [top_y T$level] $xfirst $xin
    hwire m3 [top_y T${level}B] $xfirst $xinv
    hwire m3 [bottom_y T$level] $xfirst $xin
    hwire m3 [bottom_y T${level}B] $xfirst $xinv
}

# inner nodes and the output
dict for {net xs} $drops {
    set y [bottom_y [lindex [split $net _] 0]]
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# n-well of the PMOS row, n-tap row below it, p-tap row above the NMOS row
rect nwell [expr {[column_x 0]-1.4}] 39.95 [expr {[column_x 33]+1.5}] [expr {$ypmos+2.81}]
box [expr {[column_x 0]-1.0}]um [expr {$yntap-0.085}]um [expr {[column_x 33]+1.0}]um [expr {$yntap+0.085}]um
paint nsc
box grow e 0.08um
box grow w 0.08um
paint li
box grow e 0.04um
box grow w 0.04um
box grow n 0.04um
box grow s 0.04um
paint nsd
box [expr {[column_x 0]-1.0}]um [expr {$yptap-0.085}]um [expr {[column_x 33]+1.0}]um [expr {$yptap+0.085}]um
sky130::subconn_draw

# ----------------------------------------------------------------------------
# Fan-out of the fine taps to the first level of the selector
# ----------------------------------------------------------------------------
# Tap k drops to its own track (left half k, right half 15-k, counted down
# from the row) and over to the source of its gate, column 2k or 2k-1.
for {set k 0} {$k < 16} {incr k} {
    set level [expr {$k < 8 ? $k : 15 - $k}]
    set y  [expr {$yfan0 - 0.7*$level}]
    set xt [tap_x $k]
    set xl [expr {[column_x [expr {$k % 2 ? 2*$k - 1 : 2*$k}]] - 0.27}]
    set yt [expr {$k % 2 ? $ybar_lo : $ybar_hi}]
    if {$k != 0} { via via1 $xt $yt }
    vwire m2 $xt $yt $y
    via via2 $xt $y
    hwire m3 $y $xt $xl
    via via2 $xl $y
    vwire m2 $xl $y $ymid
    via via1 $xl $ymid
}

# ----------------------------------------------------------------------------
# Divider: 20 MIM units of 4.83 um in a 5 x 4 array, 11 for CTOP, 9 for CBOT
# ----------------------------------------------------------------------------
# Both groups share the array's centre in x and lie within 0.1 row in y:
#   row 3: T B T B T     row 1: B T B T B
#   row 2: B T T T B     row 0: T B T B T
set ctop {0 0  2 0  4 0  1 1  3 1  1 2  2 2  3 2  0 3  2 3  4 3}
set topset {}
foreach {k r} $ctop { lappend topset "$k,$r" }
set pitch_x 7.9
set pitch_y 6.43
set vlo_span {}
set vhi_span {}
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$xmim + $pitch_x*$k}]
    place CDIV$k sky130_fd_pr__cap_mim_m3_1 $x $ymim \
        w 4.83 l 4.83 nx 1 ny 4 bconnect 0 tconnect 1
    vwire m4 [expr {$x+2.615}] [expr {$ymim+25.5}] [expr {[bottom_y TAP]+0.25}] 0.52
    for {set r 0} {$r < 4} {incr r} {
        set yplate [expr {$ymim + 0.6 + $pitch_y*$r}]
        if {"$k,$r" in $topset} {
            via via2 [expr {$x+5.9}] [expr {$yplate+3.9}]
            dict lappend vhi_span $r [expr {$x+5.9}]
        } else {
            via via2 [expr {$x+5.9}] [expr {$yplate+1.3}]
            dict lappend vlo_span $r [expr {$x+5.9}]
        }
    }
}
for {set r 0} {$r < 4} {incr r} {
    set yplate [expr {$ymim + 0.6 + $pitch_y*$r}]
    hwire m2 [expr {$yplate+1.3}] [expr {$xvlo-0.4}] [tcl::mathfunc::max {*}[dict get $vlo_span $r]] 0.5
    hwire m2 [expr {$yplate+3.9}] [tcl::mathfunc::min {*}[dict get $vhi_span $r]] [expr {$xvhi+0.4}] 0.5
}
# top plates: column straps joined on the TAP track, 1.5 um clear of the plates
hwire m4 [bottom_y TAP] [expr {$xmim+2.355}] [expr {$xmim+4*$pitch_x+2.875}] 0.5
via via3 33.4 [bottom_y TAP]

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
vwire m2 $xvlo [expr {$ymim+0.6+1.05}] [expr {$yres+4.73}] 0.8
vwire m2 $xvhi [expr {$ymim+0.6+3.65}] 73.365 0.8
via via2 $xvhi 73.2
# VLO: resistor ring and the p-tap row
via mcon [expr {$xres+0.265}] [expr {$yres+4.6}]
hwire m1 [expr {$yres+4.6}] $xvlo [expr {$xres+0.41}] 0.26
via via1 $xvlo [expr {$yres+4.6}]
via mcon [expr {[column_x 0]-0.8}] $yptap
hwire m1 $yptap $xvlo [expr {[column_x 0]-0.8}] 0.26
via via1 $xvlo $yptap
# VHI: n-tap row and the deep n-well ring
via mcon [expr {[column_x 33]+0.8}] $yntap
hwire m1 $yntap [expr {[column_x 33]+0.8}] $xvhi 0.26
via via1 $xvhi $yntap
via mcon [expr {$width-$dnw+0.03}] 20.0
hwire m1 20.0 $xvhi [expr {$width-$dnw+0.03}] 0.26
via via1 $xvhi 20.0

# ----------------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------------
via mcon 38.0 0.3
hwire m1 0.3 37.6 38.8 0.23
set ports [list \
    VHI [list m2 $xvhi 60.0] VLO [list m2 $xvlo 30.0] TAP [list m3 32.8 [bottom_y TAP]] \
    T3 [list m2 70.1 42.0] T2 [list m2 69.4 42.0] T1 [list m2 68.7 42.0] T0 [list m2 68.0 42.0] \
    SUB [list m1 38.6 0.3]]
set index 1
foreach {name where} $ports {
    lassign $where layer x y
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/gl_trim.gds
quit -noprompt
