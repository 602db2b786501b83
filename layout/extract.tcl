load ldo_pass_unit
extract style ngspice()
extract all
ext2spice lvs
ext2spice -o ldo_pass_unit.lvs.spice
quit -noprompt
