# Two rows of devices face a channel of metal3 tracks, one a net. The lower row reaches its
# tracks on metal2 and the upper row on metal4, so that the two never cross.

source [file join [file dirname [info script]] draw.tcl]

set pitch 0.6
set gap 0.8

# A vertical's via onto its track, with the track's pad along the track
proc drop {x y upper} {
    set line [expr {$upper ? "m4" : "m2"}]
    rect $line [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    square [expr {$upper ? "v3" : "v2"}] $x $y 0.1
}

# Gate contact, both diffusion contacts and the outline of a generated device
proc measure {cell} {
    load $cell
    select top cell
    set outline [box values]
    select area polycont
    set gate [select bbox]
    box values {*}$outline
    select area [expr {[string match *pmos* $cell] ? "pdiffc" : "ndiffc"}]
    set diffusion [select bbox]
    select clear
    lassign $gate g0 g1 g2 g3
    lassign $diffusion d0 d1 d2 d3
    return [list [expr {($g1 + $g3) / 2}] [expr {$d0 + 0.08}] [expr {$d2 - 0.08}] \
        [expr {($d1 + $d3) / 2}] $g0 $g2 {*}$outline]
}

# One row of {name type w l drain gate source body}, gates towards the channel
proc row {cell side devices x edge} {
    global terminals gap
    set groups {}
    set body ""
    foreach device $devices {
        lassign $device name type w l drain gate source well
        # We move a narrow device's gate contact out, because the kit's cell leaves its metal1 0.12
        # to 0.16 um from the diffusion contacts' (M1.b). Row and measure follow it through polycont.
        set options {}
        if {$w < 0.3} { set options {gate_to_polycont 0.3} }
        set generated [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 conn_gates 1 \
            topc [expr {$side eq "lower"}] botc [expr {$side eq "upper"}] \
            viasrc 100 viadrn 100 viagate 0 doports 0 {*}$options]
        lassign [measure $generated] gate_y source_x drain_x contact_y g0 g1 x0 y0 x1 y1
        load $cell

        # Short gates are tapped beside the source, where the tap keeps clear of both contacts
        set tap_x [expr {$l < 1 ? $source_x - 0.6 : 0}]
        if {$well ne $body} {
            if {$body ne ""} {
                lappend groups [list $body $group_x $x]
                set x [expr {$x + 5.0}]
            }
            set body $well
            set group_x $x
        }
        set left [expr {min($x0, $tap_x - 0.15)}]
        set cx [expr {$x - $left}]
        set cy [expr {$side eq "lower" ? $edge - $y1 : $edge - $y0}]
        place $generated $name $cx $cy
        if {$tap_x < $g0} {
            rect m1 [expr {$cx + $tap_x - 0.15}] [expr {$cy + $gate_y - 0.08}] \
                [expr {$cx + $g0}] [expr {$cy + $gate_y + 0.08}]
        }
        set top [expr {$side eq "lower" ? 2 : 4}]
        stack [expr {$cx + $tap_x}] [expr {$cy + $gate_y}] 1 $top
        lappend terminals [list $gate $side [expr {$cx + $tap_x}] [expr {$cy + $gate_y}]]
        foreach {net tx} [list $source $source_x $drain $drain_x] {
            # Narrow contacts get metal1 away from the gate for its minimum area
            if {$w < 0.5} {
                set reach [expr {$side eq "lower" ? -0.42 : 0.42}]
                rect m1 [expr {$cx + $tx - 0.15}] [expr {$cy + $contact_y - $reach / 5}] \
                    [expr {$cx + $tx + 0.15}] [expr {$cy + $contact_y + $reach}]
            }
            if {$side eq "upper"} {
                stack [expr {$cx + $tx}] [expr {$cy + $contact_y}] 2 4
            }
            lappend terminals [list $net $side [expr {$cx + $tx}] [expr {$cy + $contact_y}]]
        }
        dict lappend bottoms $body [expr {$cy + $y0}]
        dict lappend tops $body [expr {$cy + $y1}]
        set x [expr {$cx + $x1 + 0.6}]
    }
    lappend groups [list $body $group_x $x]

    # Ties along the outer side of each group, wired to their net's track at the group's end
    foreach group $groups {
        lassign $group net x0 x1
        set x0 [expr {$x0 - 0.9}]
        set x1 [expr {$x1 + 0.6}]
        if {$side eq "lower"} {
            set y [expr {[tcl::mathfunc::min {*}[dict get $bottoms $net]] - $gap}]
        } else {
            set y [expr {[tcl::mathfunc::max {*}[dict get $tops $net]] + $gap}]
        }
        set select [expr {$net eq "VSS" ? "psd" : "nsd"}]
        set contact [expr {$net eq "VSS" ? "psc" : "nsc"}]
        rect $select [expr {$x0 - 0.05}] [expr {$y - 0.25}] [expr {$x1 + 0.05}] [expr {$y + 0.25}]
        rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        rect $contact [expr {$x0 + 0.05}] [expr {$y - 0.15}] [expr {$x1 - 0.05}] [expr {$y + 0.15}]
        if {$net ne "VSS"} {
            set outward [expr {$side eq "lower" ? -0.6 : 0.6}]
            rect nwell [expr {$x0 - 0.6}] [expr {$edge - $outward}] [expr {$x1 + 0.6}] [expr {$y + $outward}]
        }
        set tx [expr {$side eq "lower" ? $x0 + 0.3 : $x1 - 0.3}]
        stack $tx $y 1 [expr {$side eq "lower" ? 2 : 4}]
        lappend terminals [list $net $side $tx $y]
    }
    return $x
}

# Tracks in port order and then in order of appearance, joined to their terminals
proc channel {ports bottom} {
    global terminals pitch
    set nets $ports
    foreach terminal $terminals {
        if {[lindex $terminal 0] ni $nets} { lappend nets [lindex $terminal 0] }
    }
    set index 0
    foreach net $nets {
        set y [expr {$bottom + $pitch * $index}]
        set xs {}
        foreach terminal $terminals {
            lassign $terminal name side x ty
            if {$name ne $net} continue
            lappend xs $x
            if {$side eq "lower"} {
                rect m2 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
                drop $x $y 0
            } else {
                rect m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
                drop $x $y 1
            }
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        dict set tracks $net [list $x0 $y $x1]
        incr index
    }
    foreach net $ports {
        lassign [dict get $tracks $net] x0 y x1
        pin $net [expr {[lsearch $ports $net] + 1}] m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }

    # Inner nets are labelled too, so that an extracted netlist keeps the schematic's names.
    foreach net $nets {
        if {$net in $ports} continue
        lassign [dict get $tracks $net] x0 y x1
        box [um $x0] [um [expr {$y - 0.15}]] [um $x1] [um [expr {$y + 0.15}]]
        label $net c m3
    }
    return $tracks
}

# Every net that a track must carry, the ports first
proc channel_nets {ports devices} {
    set nets $ports
    foreach device $devices {
        foreach net [lrange $device 4 7] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}
