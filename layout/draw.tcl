# Drawing procedures shared by the leaf scripts, sourced after the cell is loaded

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

array set between {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}

# Magic cuts a via area into 0.19 um squares at a 0.41 um pitch, or 0.48 um
# once both sides reach 1.42 um, so the area is sized from the cuts wanted.
# Both metals go 0.06 um past the area, which covers every endcap rule.
proc via {type x y {columns 2} {rows 2}} {
    set pitch [expr {$columns > 3 && $rows > 3 ? 0.48 : 0.41}]
    set w [expr {$columns*$pitch - $pitch + 0.21}]
    set h [expr {$rows*$pitch - $pitch + 0.21}]
    set x1 [expr {$x - $w/2}]
    set x2 [expr {$x + $w/2}]
    set y1 [expr {$y - $h/2}]
    set y2 [expr {$y + $h/2}]
    foreach layer $::between($type) {
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# a cell of the kit's generators; Magic leaves the new cell loaded, so go back
proc kit_device {parent generator args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    load $parent
    return $cell
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
}

# port labels are collected, then drawn in the schematic's order
set pins [dict create]
proc pin {name layer x1 y1 x2 y2} {
    dict set ::pins $name [list $layer $x1 $y1 $x2 $y2]
}

proc write_pins {order} {
    set index 0
    foreach name $order {
        lassign [dict get $::pins $name] layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make [incr index]
    }
}
