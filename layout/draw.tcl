proc um {v} { return [format %.3fum $v] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pads on each metal from one level to another and the cuts between them, centred on x y. The
# defaults are a pad of 0.3 by 0.5 um, for the minimum area of 0.144 um2. The pads go down
# before the cuts, so that the cuts keep their enclosure.
proc stack {x y from to {half_x 0.15} {half_y 0.25} {cut 0.1}} {
    set metals {m1 m2 m3 m4 m5}
    set cuts {v1 v2 v3 v4}
    for {set i [expr {$from - 1}]} {$i < $to} {incr i} {
        rect [lindex $metals $i] [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    for {set i [expr {$from - 1}]} {$i < $to - 1} {incr i} {
        square [lindex $cuts $i] $x $y $cut
    }
}

proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name index layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# Report the cell's extent and Magic's own full-rule count, then write the GDS and every cell
proc finish {cell} {
    select top cell
    puts "$cell bounding box [box values]"

    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "Magic DRC errors: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "Magic DRC $why: [llength $boxes]"
    }

    gds write $cell
    save $cell
    foreach child [cellname list children $cell] {
        load $child
        save $child
    }
}
