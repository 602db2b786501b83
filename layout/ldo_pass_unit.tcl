# A Magic Tcl script rather than Python, because the kit's device generators are Tcl procedures inside Magic.

source [file join [file dirname [info script]] draw.tcl]

set pitch 1.2
set xl -5.6
set xr 5.6
set rows 10
set first_half_unit {1 2 3 4 0 5 6 7 8 9}

drc off
load ldo_pass_unit
box 0 0 0 0

# devices
set pass [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2.5 l 0.18 nf 10 \
    conn_gates 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 0 doports 0]
set half [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.25 l 0.18 nf 5 \
    conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
load ldo_pass_unit

# pass segment 0
place $pass mp0 0 0
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {-2.8 + 0.56 * $k}]
    if {$k % 2 == 0} {
        rect v2 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] 1.0
    } else {
        rect v2 [expr {$x - 0.1}] -1.2 [expr {$x + 0.1}] -0.7
    }
}
rect m1 -0.2 1.295 0.2 1.75
stack 0 1.55 1 2 0.2 0.2 0.15

# Replica units in halves of five devices, one half on each side, point-symmetric about the segment's centre
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($r - 4.5) * $pitch}]
    set unit_left [lindex $first_half_unit $r]
    set unit_right [lindex $first_half_unit [expr {$rows - 1 - $r}]]
    place $half "xr${unit_left}a" $xl [expr {$y + 0.11}]
    place $half "xr${unit_right}b" $xr [expr {$y + 0.11}]

    # internal nodes, metal1 for its area
    foreach x0 [list $xl $xr] {
        for {set k 1} {$k <= 4} {incr k} {
            set x [expr {$x0 - 1.55 + 0.62 * $k}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.08}]
        }
    }

    # middle node, up to metal4
    rect m1 [expr {$xl + 1.42}] [expr {$y - 0.08}] [expr {$xl + 2.15}] [expr {$y + 0.08}]
    rect m1 [expr {$xl + 1.75}] [expr {$y - 0.08}] [expr {$xl + 2.15}] [expr {$y + 0.5}]
    stack [expr {$xl + 1.95}] [expr {$y + 0.3}] 1 4 0.2 0.2 0.15
    rect m1 [expr {$xr - 2.15}] [expr {$y - 0.08}] [expr {$xr - 1.42}] [expr {$y + 0.08}]
    rect m1 [expr {$xr - 2.15}] [expr {$y - 0.5}] [expr {$xr - 1.75}] [expr {$y + 0.08}]
    stack [expr {$xr - 1.95}] [expr {$y - 0.3}] 1 4 0.2 0.2 0.15

    # outer ends, VIN on the left and ADB on the right
    rect m1 [expr {$xl - 2.5}] [expr {$y - 0.08}] [expr {$xl - 1.42}] [expr {$y + 0.08}]
    stack [expr {$xl - 2.3}] [expr {$y - 0.12}] 1 2 0.2 0.2 0.15
    rect m1 [expr {$xr + 1.42}] [expr {$y - 0.08}] [expr {$xr + 2.5}] [expr {$y + 0.08}]
    stack [expr {$xr + 2.3}] [expr {$y - 0.12}] 1 2 0.2 0.2 0.15

    # gates, unit 0 on G at 3.7 um out and the others on GATE_SW at 3.0 um out
    set out_left [expr {$unit_left == 0 ? 3.7 : 3.0}]
    set out_right [expr {$unit_right == 0 ? 3.7 : 3.0}]
    rect m1 [expr {$xl - $out_left - 0.2}] [expr {$y + 0.29}] [expr {$xl - 1.55}] [expr {$y + 0.45}]
    stack [expr {$xl - $out_left}] [expr {$y + 0.49}] 1 2 0.2 0.2 0.15
    rect m1 [expr {$xr + 1.55}] [expr {$y + 0.29}] [expr {$xr + $out_right + 0.2}] [expr {$y + 0.45}]
    stack [expr {$xr + $out_right}] [expr {$y + 0.49}] 1 2 0.2 0.2 0.15
}

# Middle nodes cross over the segment, left half on metal4 above its row and right half below its row
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($r - 4.5) * $pitch}]
    set c [expr {-2.7 + 0.6 * $r}]
    set left_track [expr {$y + 0.3}]
    set right_track [expr {-$y - 0.3}]
    rect m4 [expr {$xl + 1.95}] [expr {$left_track - 0.15}] $c [expr {$left_track + 0.15}]
    rect m4 $c [expr {$right_track - 0.15}] [expr {$xr - 1.95}] [expr {$right_track + 0.15}]
    stack $c $left_track 4 5 0.2 0.2 0.15
    stack $c $right_track 4 5 0.2 0.2 0.15
    set low [expr {min($left_track, $right_track)}]
    set high [expr {max($left_track, $right_track)}]
    rect m5 [expr {$c - 0.15}] $low [expr {$c + 0.15}] $high
    if {$high - $low < 1.0} {
        rect m4 [expr {$c - 0.2}] $low [expr {$c + 0.2}] $high
        rect m5 [expr {$c - 0.2}] $low [expr {$c + 0.2}] $high
    }
}

# vertical lines on metal2
set bottom [expr {-4.5 * $pitch - 0.4}]
set top_rows [expr {4.5 * $pitch + 0.7}]
rect m2 [expr {$xl - 2.5}] $bottom [expr {$xl - 2.1}] 9.2
rect m2 [expr {$xr + 2.1}] $bottom [expr {$xr + 2.5}] $top_rows
foreach x [list [expr {$xl - 3.0}] [expr {$xr + 3.0}]] {
    rect m2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] 13.0
}
foreach x [list [expr {$xl - 3.7}] [expr {$xr + 3.7}]] {
    rect m2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] 13.8
}
rect m2 -0.2 1.4 0.2 13.8

# n-well over every device, with its tie to VIN along the top
rect nwell [expr {$xl - 2.1}] [expr {-4.5 * $pitch - 0.8}] [expr {$xr + 2.1}] 7.2
rect nsd [expr {$xl - 1.6}] 6.35 [expr {$xr + 1.6}] 6.85
rect m1 [expr {$xl - 1.55}] 6.4 [expr {$xr + 1.55}] 6.8
rect nsc [expr {$xl - 1.5}] 6.45 [expr {$xr + 1.5}] 6.75
foreach x {-6.0 -3.0 3.0 6.0} {
    stack $x 6.6 1 3 0.2 0.2 0.15
}

# substrate tie, joined to VSS at the level above
rect psd [expr {$xl - 1.6}] -7.2 [expr {$xr + 1.6}] -6.7
rect m1 [expr {$xl - 1.55}] -7.15 [expr {$xr + 1.55}] -6.75
rect psc [expr {$xl - 1.5}] -7.1 [expr {$xr + 1.5}] -6.8

# Buses and plates on metal3, 5 um wide for the whole pass device's 5 mA at 1 mA/um
rect m3 -10.0 7.4 10.0 12.4
rect m3 -2.95 0.1 2.95 7.4
rect m3 -10.0 -12.4 10.0 -7.4
rect m3 -2.95 -7.4 2.95 -0.5
foreach y {7.8 8.4 9.0} {
    stack [expr {$xl - 2.3}] $y 2 3 0.2 0.2 0.15
}
rect m3 [expr {$xl - 3.2}] 12.8 [expr {$xr + 3.2}] 13.2
rect m3 [expr {$xl - 3.9}] 13.6 [expr {$xr + 3.9}] 14.0
foreach x [list [expr {$xl - 3.0}] [expr {$xr + 3.0}]] {
    stack $x 13.0 2 3 0.2 0.2 0.15
}
foreach x [list [expr {$xl - 3.7}] [expr {$xr + 3.7}] 0] {
    stack $x 13.8 2 3 0.2 0.2 0.15
}

pin VIN 1 m3 -10.0 7.4 10.0 12.4
pin VOUT 2 m3 -10.0 -12.4 10.0 -7.4
pin G 3 m3 [expr {$xl - 3.9}] 13.6 [expr {$xr + 3.9}] 14.0
pin GATE_SW 4 m3 [expr {$xl - 3.2}] 12.8 [expr {$xr + 3.2}] 13.2
pin ADB 5 m2 [expr {$xr + 2.1}] $bottom [expr {$xr + 2.5}] $top_rows
box [um [expr {$xl - 1.4}]] -7.05um [um [expr {$xl - 1.0}]] -6.85um
label VSS c m1

finish ldo_pass_unit
quit -noprompt
