set layout [readnet spice build/layout/ldo_pass_unit.lvs.spice]
set schematic [readnet spice ip/ldo_replica.spice]
readnet spice ip/ldo_pass_unit.spice $schematic
lvs "$layout ldo_pass_unit" "$schematic ldo_pass_unit" \
    $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/layout/ldo_pass_unit.lvs.report
