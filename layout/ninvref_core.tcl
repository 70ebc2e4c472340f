# ninvref_core layout, run by magic in batch from build/layout (make layout)

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout/ninvref_core.gds

# The DRC deck passes the kit's npn13G2 only as drawn in sg13g2_pr.gds, so we
# keep its GDS as read instead of Magic's own npn generator.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load ninvref_core
units microns

# drawing procedures
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

array set between {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}

# both metals go 0.06 um past the via area, which covers every endcap rule
proc via {type x y {w 0.3} {h 0.3}} {
    set x1 [expr {$x - $w/2}]
    set x2 [expr {$x + $w/2}]
    set y1 [expr {$y - $h/2}]
    set y2 [expr {$y + $h/2}]
    foreach layer $::between($type) {
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
}

# substrate tie ring on a centre line, with the kit's own ring drawing
proc tie_ring {x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    sg13g2::subconn_guard_draw
}

# port labels are drawn last, in the schematic's order
set pins [dict create]
proc pin {name layer x1 y1 x2 y2} {
    dict set ::pins $name [list $layer $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------------------
# npn13G2 array: Q1 in the middle of the 16 Q2 units, a ring of dummies, Q3 beside

# units abut at the kit cell's pSD edge, so their p+ rings merge
set npn_x0 14.0
set npn_y0 6.0
set npn_dx 6.7
set npn_dy 7.11
set q3_x [expr {$npn_x0 - $npn_dx - 1.0}]
set q3_y [expr {$npn_y0 + 2*$npn_dy}]
set npn_ring [list [expr {$q3_x - 4.35}] [expr {$npn_y0 - 4.33}] \
    [expr {$npn_x0 + 7*$npn_dx + 4.35}] [expr {$npn_y0 + 4*$npn_dy + 4.78}]]

# collector and base joined on Metal1 beside the emitter, which is the
# cell's own Metal2 in the middle. The strap stays 0.22 um off the 0.7 um
# emitter Metal1 because the two run side by side for 1.555 um (M1.e).
proc npn_unit {x y net} {
    place npn13G2 $x $y
    rect m1 [expr {$x + 0.57}] [expr {$y - 1.26}] [expr {$x + 2.2}] [expr {$y + 1.25}]
    if {$net eq "VSS"} {
        via via1 [expr {$x + 0.75}] $y 0.24 0.24
        return
    }

    # NQ2 uses the lower track of a row, VA and NQ3 the upper one
    set yv [expr {$net eq "NQ2" ? $y - 0.6 : $y + 0.6}]
    via via1 [expr {$x + 1.7}] $yv 0.6 0.6
    via via2 [expr {$x + 1.7}] $yv 0.6 0.6
}

for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 8} {incr col} {
        set x [expr {$npn_x0 + $col*$npn_dx}]
        set y [expr {$npn_y0 + $row*$npn_dy}]
        if {$row == 0 || $row == 4 || $col == 0 || $col == 7} {
            npn_unit $x $y VSS
        } elseif {$row == 2 && ($col == 3 || $col == 4)} {
            npn_unit $x $y VA
        } else {
            npn_unit $x $y NQ2
        }
    }
}
npn_unit $q3_x $q3_y NQ3

tie_ring {*}$npn_ring

# emitters: a Metal2 column over each unit column, tied to the ring at both ends
set ry1 [lindex $npn_ring 1]
set ry2 [lindex $npn_ring 3]
for {set col -1} {$col < 8} {incr col} {
    set x [expr {$col < 0 ? $q3_x : $npn_x0 + $col*$npn_dx}]
    rect m2 [expr {$x - 0.925}] [expr {$ry1 - 0.45}] [expr {$x + 0.925}] [expr {$ry2 + 0.45}]
    via via1 $x $ry1 1.2 0.3
    via via1 $x $ry2 1.2 0.3
}

# NQ2 tracks joined on Metal4 over the dummy column; NQ3 goes up from Q3
for {set row 1} {$row < 4} {incr row} {
    set y [expr {$npn_y0 + $row*$npn_dy - 0.6}]
    rect m3 [expr {$npn_x0 - 0.5}] [expr {$y - 0.35}] [expr {$npn_x0 + 6*$npn_dx + 2.06}] [expr {$y + 0.35}]
    via via3 $npn_x0 $y 0.6 0.6
}
via via3 [expr {$q3_x + 1.7}] [expr {$q3_y + 0.6}] 0.6 0.6

# ---------------------------------------------------------------------------
# input pair: four rows of four three-finger devices over the npn array,
# a dummy finger at each end of a row

# Three-finger devices that share a drain must be of one side, so a row reads
# AABB or BBAA rather than ABBA. The order is the same after a half turn, which
# puts both centroids in the middle. The rows sit 11.18 um apart so that
# neighbouring guard rings lie on each other and the n-well is one piece.
set pair_x 55.4
set pair_y0 46.8
set pair_dy 11.18
set pair_rows {AABB BBAA AABB BBAA}
set pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 5 nf 14 guard 1]
load ninvref_core

# source and drain tracks across a row, and gate tracks on the row edges
set track(A) 3.0
set track(T) 0.0
set track(B) -3.0
for {set edge 0} {$edge < 5} {incr edge} {
    set gate_y($edge) [expr {$pair_y0 + ($edge - 0.5)*$pair_dy}]
    rect m3 [expr {$pair_x - 37.5}] [expr {$gate_y($edge) - 0.57}] [expr {$pair_x + 37.5}] [expr {$gate_y($edge) + 0.57}]
}

set row 0
foreach devices $pair_rows {
    set y [expr {$pair_y0 + $row*$pair_dy}]
    place $pmos $pair_x $y

    # gates left to right, T = TAIL for the dummies
    set gates T
    foreach side [split $devices ""] {
        lappend gates $side $side $side
    }
    lappend gates T

    foreach net {A T B} {
        rect m3 [expr {$pair_x - 37.96}] [expr {$y + $track($net) - 0.6}] [expr {$pair_x + 37.96}] [expr {$y + $track($net) + 0.6}]
    }

    # the diffusions alternate between TAIL and a drain shared by two devices
    for {set index 0} {$index < 15} {incr index} {
        set net T
        if {$index % 2 == 0 && $index > 0 && $index < 14} {
            set net [lindex $gates $index]
        }
        via via2 [expr {$pair_x - 37.66 + 5.38*$index}] [expr {$y + $track($net)}] 0.2 1.0
    }

    # n-well tie: the guard ring joins the outer TAIL diffusions on Metal1
    rect m1 [expr {$pair_x - 38.25}] [expr {$y - 4.9}] [expr {$pair_x - 37.51}] [expr {$y + 4.9}]
    rect m1 [expr {$pair_x + 37.51}] [expr {$y - 4.9}] [expr {$pair_x + 38.25}] [expr {$y + 4.9}]

    # Dummy gates go to the guard ring on Metal1. VA takes the upper pads of
    # even rows and the lower pads of odd rows, VB the other way round, so
    # that two rows share each gate track.
    set index 0
    foreach net $gates {
        set x [expr {$pair_x - 34.97 + 5.38*$index}]
        if {$net eq "T"} {
            rect m1 [expr {$x - 0.5}] [expr {$y + 5.2}] [expr {$x + 0.5}] [expr {$y + 5.6}]
        } else {
            set side [expr {($net eq "A") == ($row % 2 == 0) ? 1 : -1}]
            via via2 $x [expr {$y + $side*5.22}] 0.6 0.2
        }
        incr index
    }
    incr row
}

# Metal4 straps, with VA up from the npn array and VB down from the rppd array
set va_x [expr {$npn_x0 + 3.5*$npn_dx + 1.7}]
set vb_x [expr {2*$pair_x - $va_x}]
set outa_x [expr {$pair_x - 8.0}]
set tail_x $pair_x
set outb_x [expr {$pair_x + 8.0}]
set pair_top [expr {$pair_y0 + 3*$pair_dy}]
foreach {net x} [list A $outa_x T $tail_x B $outb_x] {
    rect m4 [expr {$x - 0.4}] [expr {$pair_y0 - 4.0}] [expr {$x + 0.4}] [expr {$pair_top + 4.0}]
    for {set row 0} {$row < 4} {incr row} {
        via via3 $x [expr {$pair_y0 + $row*$pair_dy + $track($net)}] 0.6 0.8
    }
}
foreach edge {0 2 4} {
    via via3 $vb_x $gate_y($edge) 0.6 0.6
}
foreach edge {1 3} {
    via via3 $va_x $gate_y($edge) 0.6 0.6
}

# VA joins both VA units of the middle npn row
set va_y [expr {$npn_y0 + 2*$npn_dy + 0.6}]
rect m3 [expr {$npn_x0 + 3*$npn_dx + 1.34}] [expr {$va_y - 0.35}] [expr {$npn_x0 + 4*$npn_dx + 2.06}] [expr {$va_y + 0.35}]
via via3 $va_x $va_y 0.6 0.6
rect m4 [expr {$va_x - 0.4}] [expr {$va_y - 0.4}] [expr {$va_x + 0.4}] [expr {$gate_y(3) + 0.4}]

# ---------------------------------------------------------------------------
# rppd array: R3, R2base and the trim steps interleaved in three rows of 27,
# one dummy at each end of a row

# 2.9 um pitch keeps 0.42 um between the units' SalBlock (Sal.b)
set res_x0 7.55
set res_dx 2.9
set res_rows {128.5 112.5 96.5}
set res_ring [list [expr {$res_x0 - 5.6}] [expr {[lindex $res_rows 2] - 8.55}] \
    [expr {$res_x0 + 28*$res_dx + 5.6}] [expr {[lindex $res_rows 0] + 8.55}]]

# Magic writes rppd without EXTBlock (111/0), so each unit cell carries its
# own: the poly with its heads, grown by 0.18 um
foreach l {9 8.35 6.5} {
    set rppd($l) [magic::gencell_makecell sg13g2::rppd w 2 l $l bar 0 guard 0]
    load $rppd($l)
    set y [expr {$l/2.0 + 0.61}]
    property MASKHINTS_EXTBLOCK "-1.18 -$y 1.18 $y"
}
load ninvref_core

# spread each string evenly along the rows
set keys {}
foreach {kind count} {R3 9 R2B 40 S 32} {
    for {set i 0} {$i < $count} {incr i} {
        lappend keys [list [expr {($i + 0.5)/$count}] $kind]
    }
}

# serpentine: the top row runs right to left, the next left to right
set position 0
foreach key [lsort -real -index 0 $keys] {
    set row [expr {$position / 27}]
    set step [expr {$position % 27}]
    set column [expr {$row % 2 == 0 ? 27 - $step : 1 + $step}]
    lappend chain([lindex $key 1]) [list $row [expr {$res_x0 + $column*$res_dx}]]
    incr position
}

# the first R2base unit along the serpentine is the 6.5 um piece at TAP0
set length(R3) [lrepeat 9 9]
set length(R2B) [concat 6.5 [lrepeat 39 9]]
set length(S) [lrepeat 32 8.35]

# each string has its own track in the channels above and below a row, and
# its own side wire where it changes rows
proc track_y {row side kind} {
    set k [dict get {R3 0 R2B 1 S 2} $kind]
    return [expr {[lindex $::res_rows $row] + $side*(5.6 + 0.9*$k)}]
}
proc side_x {row kind} {
    set k [dict get {R3 0 R2B 1 S 2} $kind]
    if {$row % 2 == 0} {
        return [expr {$::res_x0 - 2.2 - $k}]
    }
    return [expr {$::res_x0 + 28*$::res_dx + 2.2 + $k}]
}

# node j of a string sits above its row for even j, below for odd j
proc head {kind unit node} {
    lassign [lindex $::chain($kind) $unit] row x
    set side [expr {$node % 2 == 0 ? 1 : -1}]
    set l [lindex $::length($kind) $unit]
    set yc [lindex $::res_rows $row]
    set yh [expr {$yc + $side*($l/2.0 + 0.24)}]
    set yt [track_y $row $side $kind]
    rect m2 [expr {$x - 0.36}] [expr {min($yh, $yt)}] [expr {$x + 0.36}] [expr {max($yh, $yt)}]
    via via2 $x $yt 0.6 0.38
    return [list $row $x $yt]
}

proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.25}]
}

foreach kind {R3 R2B S} {
    set units [llength $chain($kind)]
    for {set unit 0} {$unit < $units} {incr unit} {
        lassign [lindex $chain($kind) $unit] row x
        set l [lindex $length($kind) $unit]
        set y [lindex $res_rows $row]
        place $rppd($l) $x $y
    }

    # inner nodes: a track within a row, or a side wire to the next row
    for {set node 1} {$node < $units} {incr node} {
        lassign [head $kind [expr {$node - 1}] $node] row1 x1 y1
        lassign [head $kind $node $node] row2 x2 y2
        if {$row1 == $row2} {
            track $y1 $x1 $x2
        } else {
            set xs [side_x $row1 $kind]
            track $y1 $x1 $xs
            track $y2 $xs $x2
            via via2 $xs $y1 0.5 0.38
            via via2 $xs $y2 0.5 0.38
            rect m2 [expr {$xs - 0.25}] [expr {min($y1, $y2)}] [expr {$xs + 0.25}] [expr {max($y1, $y2)}]
        }
        if {$kind eq "S"} {
            pin TAP$node m3 [expr {$x2 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
        }
    }
    set start($kind) [head $kind 0 0]
    set end($kind) [head $kind [expr {$units - 1}] $units]
}

# dummies with both heads on the tie ring
foreach row {0 1 2} {
    set y [lindex $res_rows $row]
    foreach column {0 28} {
        set x [expr {$res_x0 + $column*$res_dx}]
        place $rppd(9) $x $y
        set xr [lindex $res_ring [expr {$column == 0 ? 0 : 2}]]
        foreach side {1 -1} {
            set yh [expr {$y + $side*4.74}]
            rect m1 [expr {min($x, $xr) - 0.08}] [expr {$yh - 0.145}] [expr {max($x, $xr) + 0.08}] [expr {$yh + 0.145}]
        }
    }
}

tie_ring {*}$res_ring

# string ends: TAP0 and VB at the start of the serpentine
lassign $start(R2B) row x y1
track $y1 $x [side_x 1 R2B]
lassign $start(S) row x y2
track $y2 $x [side_x 1 R2B]
set xs [side_x 1 R2B]
via via2 $xs $y1 0.5 0.38
via via2 $xs $y2 0.5 0.38
pin TAP0 m2 [expr {$xs - 0.25}] $y1 [expr {$xs + 0.25}] $y2

lassign $start(R3) row x y
track $y $x $vb_x
via via3 $vb_x $y 0.6 0.38
rect m4 [expr {$vb_x - 0.4}] [expr {$gate_y(0) - 0.4}] [expr {$vb_x + 0.4}] [expr {$y + 0.3}]

# NQ2, NQ3 and VTOP at the end, down the left side
set ry [lindex $res_ring 1]
set exits [list R3 [expr {$ry - 3.45}] $npn_x0 R2B [expr {$ry - 4.45}] [expr {$q3_x + 1.7}] S [expr {$ry - 5.45}] {}]
foreach {kind y_exit x_down} $exits {
    lassign $end($kind) row x y
    set xs [side_x 2 $kind]
    track $y $x $xs
    via via2 $xs $y 0.5 0.38
    rect m2 [expr {$xs - 0.25}] [expr {$y_exit - 0.25}] [expr {$xs + 0.25}] $y
    if {$x_down ne ""} {
        via via2 $xs $y_exit 0.5 0.38
        rect m3 $x_down [expr {$y_exit - 0.3}] $xs [expr {$y_exit + 0.3}]
        via via3 $x_down $y_exit 0.6 0.6
    }
}
rect m4 [expr {$npn_x0 - 0.4}] [expr {$npn_y0 + $npn_dy - 1.0}] [expr {$npn_x0 + 0.4}] [expr {$ry - 3.05}]
rect m4 [expr {$q3_x + 1.3}] [expr {$q3_y + 0.2}] [expr {$q3_x + 2.1}] [expr {$ry - 4.05}]

# VSS: the resistor ring joins the npn ring, left of the pair
set vss_x 10.5
rect m2 [expr {$vss_x - 0.25}] [lindex $npn_ring 3] [expr {$vss_x + 0.25}] [lindex $res_ring 1]
via via1 $vss_x [lindex $npn_ring 3] 0.3 0.3
via via1 $vss_x [lindex $res_ring 1] 0.3 0.3

# ---------------------------------------------------------------------------
# ports

pin VSS m2 [expr {$vss_x - 0.25}] 60.0 [expr {$vss_x + 0.25}] 61.0
pin VA m4 [expr {$va_x - 0.4}] 60.0 [expr {$va_x + 0.4}] 61.0
pin VB m4 [expr {$vb_x - 0.4}] 60.0 [expr {$vb_x + 0.4}] 61.0
pin VTOP m2 [expr {[side_x 2 S] - 0.25}] [expr {$ry - 4.95}] [expr {[side_x 2 S] + 0.25}] [expr {$ry - 3.95}]
pin TAIL m4 [expr {$tail_x - 0.4}] 60.0 [expr {$tail_x + 0.4}] 61.0
pin OUTA m4 [expr {$outa_x - 0.4}] 60.0 [expr {$outa_x + 0.4}] 61.0
pin OUTB m4 [expr {$outb_x - 0.4}] 60.0 [expr {$outb_x + 0.4}] 61.0

set order {VSS VA VB VTOP TAIL OUTA OUTB}
for {set tap 0} {$tap < 32} {incr tap} {
    lappend order TAP$tap
}
set index 0
foreach name $order {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

select top cell
puts "ninvref_core: [box values] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
