set cell $env(CELL)
load $cell
extract style ngspice()
extract do capacitance
extract no resistance
extract all

# Hierarchical, so that every block and device keeps the schematic's instance name
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $cell.pex_magic.spice
quit -noprompt
