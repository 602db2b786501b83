proc um {v} { return [format %.3fum $v] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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
