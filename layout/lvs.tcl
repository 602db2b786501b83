set cell $env(CELL)
set layout [readnet spice $env(LAYOUT_OUT)/$cell.lvs.spice]
set schematic [readnet spice ip/[lindex $env(SCHEMATICS) 0]]
foreach file [lrange $env(SCHEMATICS) 1 end] {
    readnet spice ip/$file $schematic
}
lvs "$layout $cell" "$schematic $cell" \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl $env(LAYOUT_OUT)/$cell.lvs.report
