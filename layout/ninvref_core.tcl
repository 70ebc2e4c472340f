# ninvref_core layout, run by magic in batch from build/layout (make layout)

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout/ninvref_core.gds

# The DRC deck passes the kit's npn13G2 only as drawn in sg13g2_pr.gds, so we
# keep its GDS as read instead of Magic's own npn generator.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load ninvref_core
units microns

source $root/layout/draw.tcl

# substrate tie ring on a centre line, with the kit's own ring drawing
proc tie_ring {x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    sg13g2::subconn_guard_draw
}

# ---------------------------------------------------------------------------
# npn13G2 array: Q1 in the middle of the 16 Q2 units, a ring of dummies, Q3 beside

# The kit cell's p+ ring has no contact, and neighbouring rings stay 0.4 um
# apart, so every ring gets a contact row on each side (tie_unit).
set npn_x0 14.0
set npn_y0 6.0
set npn_dx 6.7
set npn_dy 7.11
set q3_x [expr {$npn_x0 - $npn_dx - 1.0}]
set q3_y [expr {$npn_y0 + 2*$npn_dy}]
set npn_ring [list [expr {$q3_x - 4.35}] [expr {$npn_y0 - 4.33}] \
    [expr {$npn_x0 + 7*$npn_dx + 4.35}] [expr {$npn_y0 + 4*$npn_dy + 4.78}]]

# a contact row down the middle of each 0.5 um ring bar
proc tie_unit {x y} {
    foreach {x1 y1 x2 y2} {-3.05 -3.03 -2.75 3.48  2.75 -3.03 3.05 3.48
                           -3.05 -3.03 3.05 -2.73  -3.05 3.18 3.05 3.48} {
        rect psc [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
}

# collector and base joined on Metal1 beside the emitter, which is the
# cell's own Metal2 in the middle. The strap stays 0.22 um off the 0.7 um
# emitter Metal1 because the two run side by side for 1.555 um (M1.e).
proc npn_unit {x y net} {
    place npn13G2 $x $y
    tie_unit $x $y
    rect m1 [expr {$x + 0.57}] [expr {$y - 1.26}] [expr {$x + 2.2}] [expr {$y + 1.25}]
    if {$net eq "VSS"} {
        via via1 [expr {$x + 0.75}] $y 1 2
        return
    }

    # NQ2 uses the lower track of a row, VA and NQ3 the upper one
    set yv [expr {$net eq "NQ2" ? $y - 0.8 : $y + 0.8}]
    via via1 [expr {$x + 1.7}] $yv
    via via2 [expr {$x + 1.7}] $yv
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

# Metal1 over the 0.4 um gaps joins the contact rows into one VSS mesh
set mesh_x1 [expr {$npn_x0 - 3.05}]
set mesh_x2 [expr {$npn_x0 + 7*$npn_dx + 3.05}]
set mesh_y1 [expr {$npn_y0 - 3.03}]
set mesh_y2 [expr {$npn_y0 + 4*$npn_dy + 3.48}]
for {set col 0} {$col < 7} {incr col} {
    set x [expr {$npn_x0 + $col*$npn_dx + 3.35}]
    rect m1 [expr {$x - 0.6}] $mesh_y1 [expr {$x + 0.6}] $mesh_y2
}
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$npn_y0 + $row*$npn_dy + 3.78}]
    rect m1 $mesh_x1 [expr {$y - 0.6}] $mesh_x2 [expr {$y + 0.6}]
}
rect m1 [expr {$q3_x + 2.75}] [expr {$q3_y - 0.5}] [expr {$npn_x0 - 2.75}] [expr {$q3_y + 0.5}]

tie_ring {*}$npn_ring

# emitters: a Metal2 column over each unit column, tied to the ring at both ends
set ry1 [lindex $npn_ring 1]
set ry2 [lindex $npn_ring 3]
for {set col -1} {$col < 8} {incr col} {
    set x [expr {$col < 0 ? $q3_x : $npn_x0 + $col*$npn_dx}]
    rect m2 [expr {$x - 0.925}] [expr {$ry1 - 0.45}] [expr {$x + 0.925}] [expr {$ry2 + 0.45}]
    via via1 $x $ry1 3 1
    via via1 $x $ry2 3 1
}

# NQ2: a wide Metal3 track under each row, joined by a Metal4 strap over the
# dummy column that goes on up to the end of R3
set nq2_x $npn_x0
for {set row 1} {$row < 4} {incr row} {
    set y [expr {$npn_y0 + $row*$npn_dy}]
    rect m3 [expr {$nq2_x - 4.5}] [expr {$y - 3.0}] [expr {$npn_x0 + 6*$npn_dx + 2.07}] [expr {$y - 0.43}]
    via via3 [expr {$nq2_x - 1.0}] [expr {$y - 1.715}] 7 3
}

# ---------------------------------------------------------------------------
# input pair: four rows of four three-finger devices over the npn array,
# a dummy finger at each end of a row

# Three-finger devices that share a drain must be of one side, so a row reads
# AABB or BBAA rather than ABBA. The middle rows repeat BBAA so that a gradient
# in x times y cancels as well as the linear ones. The rows sit 11.18 um apart
# so that neighbouring guard rings lie on each other and the n-well is one piece.
set pair_x 55.4
set pair_y0 46.8
set pair_dy 11.18
set pair_rows {AABB BBAA BBAA AABB}
set pmos [kit_device ninvref_core sg13_hv_pmos w 10 l 5 nf 14 guard 1]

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
        via via2 [expr {$pair_x - 37.66 + 5.38*$index}] [expr {$y + $track($net)}] 1 3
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
            via via2 $x [expr {$y + $side*5.22}] 2 1
        }
        incr index
    }
    incr row
}

# Metal4 straps, with VA up from the npn array and VB from its riser beside the rppd array
set va_x [expr {$npn_x0 + 3.5*$npn_dx + 1.7}]
set vb_x [expr {2*$pair_x - $va_x}]
set outa_x [expr {$pair_x - 8.0}]
set tail_x $pair_x
set outb_x [expr {$pair_x + 8.0}]
set pair_top [expr {$pair_y0 + 3*$pair_dy}]
foreach {net x} [list A $outa_x T $tail_x B $outb_x] {
    rect m4 [expr {$x - 0.4}] [expr {$pair_y0 - 4.0}] [expr {$x + 0.4}] [expr {$pair_top + 4.0}]
    for {set row 0} {$row < 4} {incr row} {
        via via3 $x [expr {$pair_y0 + $row*$pair_dy + $track($net)}]
    }
}
rect m4 [expr {$vb_x - 0.4}] [expr {$gate_y(0) - 0.4}] [expr {$vb_x + 0.4}] [expr {$gate_y(4) + 0.4}]
foreach edge {0 2 4} {
    via via3 $vb_x $gate_y($edge)
}
foreach edge {1 3} {
    via via3 $va_x $gate_y($edge)
}

# VA joins both VA units of the middle npn row
set va_y [expr {$npn_y0 + 2*$npn_dy + 0.8}]
rect m3 [expr {$npn_x0 + 3*$npn_dx + 1.33}] [expr {$va_y - 0.37}] [expr {$npn_x0 + 4*$npn_dx + 2.07}] [expr {$va_y + 0.37}]
via via3 $va_x $va_y
rect m4 [expr {$va_x - 0.4}] [expr {$va_y - 0.4}] [expr {$va_x + 0.4}] [expr {$gate_y(3) + 0.4}]


# ---------------------------------------------------------------------------
# rppd array: R3, R2base and the trim steps interleaved in three rows of 27,
# one dummy at each end of a row

# 2.9 um pitch keeps 0.42 um between the units' SalBlock (Sal.b)
set res_x0 9.55
set res_dx 2.9
set res_rows {134.4 116.0 97.6}
set res_right [expr {$res_x0 + 28*$res_dx}]
set res_ring [list [expr {$res_x0 - 7.6}] [expr {[lindex $res_rows 2] - 9.55}] \
    [expr {$res_right + 5.6}] [expr {[lindex $res_rows 0] + 9.55}]]

# Magic writes rppd without EXTBlock (111/0), so each unit cell carries its
# own: the poly with its heads, grown by 0.18 um
foreach l {9 8.35 6.5} {
    set rppd($l) [kit_device ninvref_core rppd w 2 l $l bar 0 guard 0]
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

# VREF follows R2/R3, so each string must carry the same metal per unit.
# R2base and the steps hop 1 to 4 units on Metal3, R3 hops 9 units on Metal4,
# and the widths give every hop about the same squares. An R3 head has 16
# via2 and 20 via3 cuts in series, the others 8 via2 cuts. R3's extra via3
# cuts stand for its long wire down to Q2, which the extraction leaves out.
set track_layer {R3 m4 R2B m3 S m3}
set track_width {R3 2.0 R2B 0.4 S 0.5}

# Each string has its own track in the channels above and below a row, R3
# furthest out. R2base and the steps swap places from row to row, so that
# their wires round the row ends nest without crossing.
proc track_y {row side kind} {
    set near [expr {$row % 2 == 0 ? "R2B" : "S"}]
    set d [expr {$kind eq "R3" ? 8.0 : $kind eq $near ? 5.45 : 6.45}]
    return [expr {[lindex $::res_rows $row] + $side*$d}]
}

# The wire from a row's end down to the next row runs beyond the dummies.
# Those hops are the longest, so their wires are as wide as the room allows.
proc side_x {row kind} {
    set near [expr {$row % 2 == 0 ? "R2B" : "S"}]
    set d [expr {$kind eq "R3" ? 2.5 : $kind eq $near ? 4.0 : 2.2}]
    if {$row % 2 == 0} {
        return [expr {$::res_x0 - 2.1 - $d}]
    }
    return [expr {$::res_right + $d}]
}

proc track {kind y x1 x2 {w ""}} {
    if {$w eq ""} {
        set w [dict get $::track_width $kind]
    }
    rect [dict get $::track_layer $kind] [expr {min($x1, $x2) - $w/2}] [expr {$y - $w/2}] \
        [expr {max($x1, $x2) + $w/2}] [expr {$y + $w/2}]
}

proc riser {kind x y1 y2 {w ""}} {
    if {$w eq ""} {
        set w [dict get $::track_width $kind]
    }
    rect [dict get $::track_layer $kind] [expr {$x - $w/2}] [expr {min($y1, $y2)}] [expr {$x + $w/2}] [expr {max($y1, $y2)}]
}

# node j of a string sits above its row for even j, below for odd j; the
# stub is as wide as the head, which leaves the body bare
proc head {kind unit node} {
    lassign [lindex $::chain($kind) $unit] row x
    set side [expr {$node % 2 == 0 ? 1 : -1}]
    set l [lindex $::length($kind) $unit]
    set yh [expr {[lindex $::res_rows $row] + $side*($l/2.0 + 0.24)}]
    set yt [track_y $row $side $kind]
    rect m2 [expr {$x - 0.93}] [expr {min($yh, $yt)}] [expr {$x + 0.93}] [expr {max($yh, $yt)}]
    if {$kind eq "R3"} {
        via via2 $x $yt 4 4
        via via3 $x $yt 5 4
    } else {
        via via2 $x $yt 4 2
    }
    return [list $row $x $yt $side]
}

foreach kind {R3 R2B S} {
    set units [llength $chain($kind)]
    for {set unit 0} {$unit < $units} {incr unit} {
        lassign [lindex $chain($kind) $unit] row x
        place $rppd([lindex $length($kind) $unit]) $x [lindex $res_rows $row]
    }

    for {set node 1} {$node < $units} {incr node} {
        lassign [head $kind [expr {$node - 1}] $node] row1 x1 y1
        lassign [head $kind $node $node] row2 x2 y2 side
        if {$row1 == $row2} {
            track $kind $y1 $x1 $x2
        } else {
            set xs [side_x $row1 $kind]
            set w [expr {$kind eq "R3" ? 2.0 : 0.74}]
            track $kind $y1 $x1 $xs $w
            track $kind $y2 $xs $x2 $w
            riser $kind $xs $y1 $y2 [expr {$kind eq "R3" ? 2.0 : 1.5}]
        }
        if {$kind eq "S"} {
            lappend taps($row2,$side) [list $node $x2 $y2]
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

# TAP0: R2base and the steps meet beyond their first units
lassign $start(R2B) row x1 y1
lassign $start(S) row x2 y2 side
set xj [expr {$res_right - 1.0}]
track R2B $y1 $x1 $xj
track S $y2 $x2 $xj
riser S $xj $y1 $y2
lappend taps($row,$side) [list 0 $x2 $y2]

# The taps leave on Metal5 for the array's right edge. In each channel the
# tap furthest right takes the line nearest the track, so no line crosses a jog.
set tap_x [expr {[lindex $res_ring 2] + 1.0}]
foreach group [array names taps] {
    lassign [split $group ,] row side
    set yc [lindex $res_rows $row]
    set yt [lindex $taps($group) 0 2]
    set d [expr {abs($yt - $yc)}]
    set lines {}
    for {set k -2} {$k < 6} {incr k} {
        set dk [expr {$d + 0.6*$k}]
        if {$dk > 5.2 && $dk < 8.9} {
            lappend lines [list [expr {abs($k)}] [expr {$yc + $side*$dk}]]
        }
    }
    set lines [lsort -integer -index 0 $lines]
    set index 0
    foreach tap [lsort -real -decreasing -index 1 $taps($group)] {
        lassign $tap node x y
        set yl [lindex $lines $index 1]
        incr index
        via via3 $x $y 2 1
        via via4 $x $y 2 1
        rect m5 [expr {$x - 0.15}] [expr {min($y, $yl) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yl) + 0.15}]
        rect m5 [expr {$x - 0.15}] [expr {$yl - 0.15}] $tap_x [expr {$yl + 0.15}]
        pin TAP$node m5 [expr {$tap_x - 0.6}] [expr {$yl - 0.15}] $tap_x [expr {$yl + 0.15}]
    }
}

# VB enters at R3's first head, and a Metal4 riser beyond the array takes it
# down to the pair's gate track
set vb_riser [expr {$res_right + 4.75}]
lassign $start(R3) row x y
track R3 $y $x $vb_riser
pin VB m4 [expr {$x + 1.2}] [expr {$y - 0.5}] [expr {$x + 2.2}] [expr {$y + 0.5}]
rect m4 [expr {$vb_riser - 0.5}] [expr {$gate_y(4) - 0.37}] [expr {$vb_riser + 0.5}] $y
rect m3 [expr {$pair_x + 37.0}] [expr {$gate_y(4) - 0.57}] [expr {$vb_riser + 0.37}] [expr {$gate_y(4) + 0.57}]
via via3 $vb_riser $gate_y(4)

# NQ2: from R3's last head along the bottom channel, down an 8 um Metal4 strap
lassign $end(R3) row x y
track R3 $y $x $nq2_x
rect m4 [expr {$nq2_x - 5.0}] [expr {$npn_y0 + $npn_dy - 3.0}] [expr {$nq2_x + 3.0}] [expr {$y + 1.0}]

# NQ3: down the left side beyond the dummies to Q3
set nq3_x 6.6
lassign $end(R2B) row x y
rect m3 [expr {$nq3_x - 0.9}] [expr {$y - 0.37}] $x [expr {$y + 0.37}]
rect m3 [expr {$nq3_x - 0.9}] [expr {$q3_y + 0.43}] [expr {$nq3_x + 0.9}] [expr {$y + 0.37}]
rect m3 [expr {$nq3_x - 0.9}] [expr {$q3_y + 0.43}] [expr {$q3_x + 2.07}] [expr {$q3_y + 1.17}]

# VTOP at the steps' last head
lassign $end(S) row x y
rect m3 [expr {$x - 2.2}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
pin VTOP m3 [expr {$x - 2.2}] [expr {$y - 0.25}] [expr {$x - 1.2}] [expr {$y + 0.25}]

# VSS: the resistor ring joins the npn ring, left of the pair
set vss_x 10.5
rect m2 [expr {$vss_x - 0.5}] [lindex $npn_ring 3] [expr {$vss_x + 0.5}] [lindex $res_ring 1]
via via1 $vss_x [lindex $npn_ring 3]
via via1 $vss_x [lindex $res_ring 1]

# ---------------------------------------------------------------------------
# ports

pin VSS m2 [expr {$vss_x - 0.5}] 60.0 [expr {$vss_x + 0.5}] 61.0
pin VA m4 [expr {$va_x - 0.4}] 60.0 [expr {$va_x + 0.4}] 61.0
pin TAIL m4 [expr {$tail_x - 0.4}] 60.0 [expr {$tail_x + 0.4}] 61.0
pin OUTA m4 [expr {$outa_x - 0.4}] 60.0 [expr {$outa_x + 0.4}] 61.0
pin OUTB m4 [expr {$outb_x - 0.4}] 60.0 [expr {$outb_x + 0.4}] 61.0

set order {VSS VA VB VTOP TAIL OUTA OUTB}
for {set tap 0} {$tap < 32} {incr tap} {
    lappend order TAP$tap
}
write_pins $order

select top cell
puts "ninvref_core: [box values] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
