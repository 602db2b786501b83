set cell $env(CELL)
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# Netgen is given copies without inline comments, because it reads a size in one (at l=4u) as a
# second property, and without includes, since every file is read in its own right.
proc schematic_copy {file} {
    global out
    set in [open ip/$file]
    set text [read $in]
    close $in
    if {![regexp -line -nocase {;|^\.include} $text]} { return ip/$file }
    set copy $out/[file rootname $file].lvs_source.spice
    set result [open $copy w]
    foreach line [split $text \n] {
        regsub {\s*;.*$} $line {} line
        if {![regexp -nocase {^\.include} $line]} { puts $result $line }
    }
    close $result
    return $copy
}

# Shorted dummies (every terminal on one net) come out of the layout's netlist, as signoff's own
# LVS drops them, since netgen would count them as devices the schematic lacks.
proc layout_copy {cell} {
    global out
    set in [open $out/$cell.lvs.spice]
    set text [read $in]
    close $in
    set copy $out/$cell.lvs_layout.spice
    set result [open $copy w]
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) \1 \1 \1 sg13_lv_[np]mos} $line]} { puts $result $line }
    }
    close $result
    return $copy
}

set layout [readnet spice [layout_copy $cell]]
set schematic [readnet spice [schematic_copy [lindex $env(SCHEMATICS) 0]]]
foreach file [lrange $env(SCHEMATICS) 1 end] {
    readnet spice [schematic_copy $file] $schematic
}
lvs "$layout $cell" "$schematic $cell" \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl $out/$cell.lvs.report
