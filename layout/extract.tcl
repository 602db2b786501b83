set cell $env(CELL)
load $cell
extract style ngspice()
extract all
ext2spice lvs
ext2spice -o $cell.lvs.spice
quit -noprompt
