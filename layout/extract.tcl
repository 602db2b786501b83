set cell $env(CELL)
load $cell
extract style ngspice()
extract all
ext2spice lvs
# Flat, so that the shorted dummies inside a block come out as devices of their own
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $cell.lvs.spice
quit -noprompt
