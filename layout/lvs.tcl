set cell $env(CELL)
set layout [readnet spice build/layout/$cell.lvs.spice]
set schematic [readnet spice ip/[lindex $env(SCHEMATICS) 0]]
foreach file [lrange $env(SCHEMATICS) 1 end] {
    readnet spice ip/$file $schematic
}
lvs "$layout $cell" "$schematic $cell" \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/layout/$cell.lvs.report
