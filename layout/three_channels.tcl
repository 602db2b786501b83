# Devices in two rows with their terminals on vertical lines to one track a net in three channels,
# gates below the NMOS and above the PMOS, drains and sources between the rows, unless a device
# is turned inward.

set pitch 0.7
set gap 0.8

source [file join [file dirname [info script]] draw.tcl]

proc extent {cell} {
    load $cell
    select top cell
    set bbox [box values]
    set ports {}
    foreach terminal {D S G} {
        findlabel $terminal
        lassign [box values] x y
        lappend ports $terminal $x $y
    }
    return [list $bbox $ports]
}

drc off
load $::layout_cell
box 0 0 0 0


# Devices in the cell's gates_inward list turn their gate to the middle channel and their drain
# and source to the outer one, so that a net on gates and drains alike stays in the middle.
proc inward {name} {
    return [expr {[info exists ::gates_inward] && $name in $::gates_inward}]
}

# One device of a row, its lower left corner at x and bottom, gate contact on the channel's side
proc place_device {type name w l x bottom} {
    set gate_below [expr {($type eq "nmos") != [inward $name]}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 topc [expr {!$gate_below}] \
        botc $gate_below viasrc 100 viadrn 100 viagate 100 gate_to_polycont 0.45 doports 1]
    lassign [extent $cell] bbox pins
    load $::layout_cell
    lassign $bbox bx0 by0 bx1 by1
    set ox [expr {$x - $bx0}]
    set oy [expr {$bottom - $by0}]
    place $cell $name $ox $oy
    return [list $ox $oy [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] $pins]
}

# The nets of a row that reach its outer channel (outer 1) or the middle channel (outer 0)
proc channel_nets {devices outer} {
    set nets {}
    foreach {name d g s w l} $devices {
        if {([inward $name] == $outer)} { lappend nets $d $s } else { lappend nets $g }
    }
    return $nets
}

# Tracks and risers go in the cell's net_order where it gives one, then alphabetically, so that a
# cell can keep a sensitive net away from the net it drives. A - in net_order leaves a slot empty.
proc ordered {nets} {
    set nets [lsort -unique $nets]
    if {![info exists ::net_order]} { return $nets }
    set first {}
    foreach net $::net_order {
        if {$net in $nets || $net eq "-"} { lappend first $net }
    }
    return [concat $first [lmap net $nets { expr {$net in $first ? [continue] : $net} }]]
}

set low_nets [ordered [channel_nets $nmos 1]]
set middle_nets [ordered [concat [channel_nets $nmos 0] [channel_nets $pmos 0]]]
set high_nets [channel_nets $pmos 1]
foreach {name top bottom size} $caps { lappend high_nets $top $bottom }
set high_nets [ordered $high_nets]

# rows and channels from the bottom up
set low_top -1.6
set tie_low -0.9
set nmos_top 0.0
set terminals {}
load $::layout_cell
set x 0.0
foreach {name d g s w l} $nmos {
    lassign [place_device nmos $name $w $l $x 0.0] ox oy width height pins
    set nmos_top [expr {max($nmos_top, $height)}]
    set turned [inward $name]
    foreach {terminal px py} $pins {
        set net [set [string tolower $terminal]]
        set channel [expr {($terminal eq "G") != $turned ? "low" : "middle"}]
        if {$terminal ne "G"} {
            set pad [expr {$turned ? -0.45 : 0.45}]
            rect m1 [expr {$ox + $px - 0.1}] [expr {$oy + $py}] [expr {$ox + $px + 0.1}] [expr {$oy + $py + $pad}]
        }
        lappend terminals [list $net $channel m2 [expr {$ox + $px}] [expr {$oy + $py}]]
    }
    set x [expr {$x + $width + $gap}]
}
set nmos_right [expr {$x - $gap}]

set middle_bottom [expr {$nmos_top + 1.0}]
set middle_top [expr {$middle_bottom + $pitch * ([llength $middle_nets] - 1)}]
set pmos_bottom [expr {$middle_top + 1.4}]
set pmos_top $pmos_bottom
set x 0.0
foreach {name d g s w l} $pmos {
    lassign [place_device pmos $name $w $l $x $pmos_bottom] ox oy width height pins
    set pmos_top [expr {max($pmos_top, $pmos_bottom + $height)}]
    set turned [inward $name]
    foreach {terminal px py} $pins {
        set net [set [string tolower $terminal]]
        set tx [expr {$ox + $px}]
        set ty [expr {$oy + $py}]
        set middle [expr {($terminal eq "G") == $turned}]
        if {$terminal ne "G"} {
            rect m1 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] [expr {$ty + ($middle ? -0.45 : 0.45)}]
        }
        if {$middle} {
            rect m2 [expr {$tx - 0.12}] [expr {$ty + 0.1}] [expr {$tx + 0.12}] [expr {$ty - 0.6}]
            rect m3 [expr {$tx - 0.12}] [expr {$ty + 0.1}] [expr {$tx + 0.12}] [expr {$ty - 0.6}]
            square via2 $tx [expr {$ty - 0.3}] 0.1
            square via3 $tx [expr {$ty - 0.3}] 0.1
            lappend terminals [list $net middle m4 $tx [expr {$ty - 0.1}]]
        } else {
            lappend terminals [list $net high m2 $tx $ty]
        }
    }
    set x [expr {$x + $width + $gap}]
}
set pmos_right [expr {$x - $gap}]
set tie_high [expr {$pmos_top + 0.5}]
set high_bottom [expr {$tie_high + 1.2}]
set high_top [expr {$high_bottom + $pitch * ([llength $high_nets] - 1)}]

# Track y of each net in each channel
foreach {channel nets first step} [list low $low_nets $low_top -$pitch middle $middle_nets $middle_bottom $pitch \
        high $high_nets $high_bottom $pitch] {
    set i 0
    foreach net $nets {
        if {$net ne "-"} { set track($channel,$net) [expr {$first + $step * $i}] }
        incr i
    }
}

# caps above the top channel, each with its top plate taken down at its left
set x 1.0
set cap_bottom [expr {$high_top + 2.0}]
foreach {name top bottom size} $caps {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    load $::layout_cell
    set half [expr {$size / 2.0 + 0.6}]
    set cx [expr {$x + 3.0 + $half}]
    set cy [expr {$cap_bottom + $half}]
    place $cell $name $cx $cy
    set tx [expr {$cx - $half - 1.2}]
    rect m6 $tx [expr {$cy - 0.82}] $cx [expr {$cy + 0.82}]
    square m6 $tx $cy 0.82
    square via5 $tx $cy 0.31
    square m4 $tx $cy 0.31
    square via4 $tx $cy 0.1
    lappend terminals [list $top high m4 $tx $cy]
    set bx [expr {$cx + 0.8}]
    rect m5 [expr {$bx - 0.4}] [expr {$cy - $half}] [expr {$bx + 0.4}] [expr {$cy - $half - 1.0}]
    set by [expr {$cy - $half - 0.6}]
    square m4 $bx $by 0.3
    square via4 $bx $by 0.1
    lappend terminals [list $bottom high m4 $bx $by]
    set x [expr {$cx + $half}]
}

# vertical lines from each terminal to its track, and the tracks' extents
foreach terminal $terminals {
    lassign $terminal net channel layer tx ty
    set ny $track($channel,$net)
    set end [expr {$ny > $ty ? $ny + 0.15 : $ny - 0.15}]
    rect $layer [expr {$tx - 0.12}] $ty [expr {$tx + 0.12}] $end
    square [expr {$layer eq "m2" ? "via2" : "via3"}] $tx $ny 0.1
    lappend reach($channel,$net) $tx
}

# Risers right of the rows join a net's tracks and take VSS and VIN to the ties. The nets in the
# cell's left_risers get theirs left of the rows instead, beside devices that open the rows.
set x_riser [expr {max($nmos_right, $pmos_right) + 1.5}]
set x_left -1.5
foreach net [ordered [concat $low_nets $middle_nets $high_nets]] {
    if {$net eq "-"} {
        set x_riser [expr {$x_riser + 0.8}]
        continue
    }
    set levels {}
    foreach channel {low middle high} {
        if {[info exists track($channel,$net)]} { lappend levels $track($channel,$net) }
    }
    if {$net eq "VSS"} { lappend levels $tie_low }
    if {$net eq "VIN"} { lappend levels $tie_high }
    if {[llength $levels] > 1 || [lsearch $ports $net] >= 0} {
        set left [expr {[info exists ::left_risers] && $net in $::left_risers}]
        set rx [expr {$left ? $x_left : $x_riser}]
        set riser($net) $rx
        foreach channel {low middle high} {
            if {[info exists track($channel,$net)]} { lappend reach($channel,$net) $rx }
        }
        rect m2 [expr {$rx - 0.12}] [expr {[tcl::mathfunc::min {*}$levels] - 0.35}] \
            [expr {$rx + 0.12}] [expr {[tcl::mathfunc::max {*}$levels] + 0.35}]
        foreach channel {low middle high} {
            if {[info exists track($channel,$net)]} { square via2 $rx $track($channel,$net) 0.1 }
        }
        if {$left} {
            set x_left [expr {$x_left - 0.8}]
        } else {
            set x_riser [expr {$x_riser + 0.8}]
        }
    }
}
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set ny $track($channel,$net)
    rect m3 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.2}] [expr {$ny - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.2}] [expr {$ny + 0.15}]
}

# substrate tie under the NMOS and well tie over the PMOS, each on metal1 out to its riser
rect psd -0.3 [expr {$tie_low - 0.25}] [expr {$nmos_right + 0.3}] [expr {$tie_low + 0.25}]
rect psc -0.2 [expr {$tie_low - 0.15}] [expr {$nmos_right + 0.2}] [expr {$tie_low + 0.15}]
rect m1 -0.25 [expr {$tie_low - 0.2}] [expr {$riser(VSS) + 0.2}] [expr {$tie_low + 0.2}]
square via1 $riser(VSS) $tie_low 0.1
rect nwell -0.6 [expr {$pmos_bottom - 0.3}] [expr {$pmos_right + 0.6}] [expr {$tie_high + 0.6}]
rect nsd -0.3 [expr {$tie_high - 0.25}] [expr {$pmos_right + 0.3}] [expr {$tie_high + 0.25}]
rect nsc -0.2 [expr {$tie_high - 0.15}] [expr {$pmos_right + 0.2}] [expr {$tie_high + 0.15}]
rect m1 -0.25 [expr {$tie_high - 0.2}] [expr {$riser(VIN) + 0.2}] [expr {$tie_high + 0.2}]
square via1 $riser(VIN) $tie_high 0.1

# ports on their risers
set index 1
foreach net $ports {
    set top_level -1e9
    foreach channel {low middle high} {
        if {[info exists track($channel,$net)]} { set top_level [expr {max($top_level, $track($channel,$net))}] }
    }
    box [um [expr {$riser($net) - 0.12}]] [um [expr {$top_level - 0.15}]] [um [expr {$riser($net) + 0.12}]] [um [expr {$top_level + 0.15}]]
    label $net c m2
    port make $index
    incr index
}

# Inner nets are labelled too, so that an extracted netlist keeps the schematic's names.
foreach key [array names track] {
    lassign [split $key ,] channel net
    if {$net in $ports || [info exists labelled($net)]} continue
    set labelled($net) 1
    set ny $track($key)
    box [um [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.2}]] [um [expr {$ny - 0.15}]] \
        [um [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.2}]] [um [expr {$ny + 0.15}]]
    label $net c m3
}

select top cell
puts "$::layout_cell bounding box [box values]"

gds write $::layout_cell
save $::layout_cell
foreach cell [cellname list children $::layout_cell] {
    load $cell
    save $cell
}
quit -noprompt
