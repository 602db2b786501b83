# The blocks stand in two columns either side of a channel of vertical metal4 buses, one a net.
# Blocks on the left reach the buses on metal3, blocks on the right on metal5, so their stubs
# never meet however the two columns line up.

source [file join [file dirname [info script]] draw.tcl]

set pitch 1.2
set wide 2.0
set gap 4.0
# SENSE is VOUT as the blocks sense it, joined to the pass unit's VOUT bus only at the pin, so
# that no load current flows along it
set nets {VSS VIN VOUT SENSE VREF IBIAS EN RANGE GATE_SW G F VCTRL NB PB VBC2 ADB ENA ENB READY RB SU SUB DROOP GOOD}
set wide_nets {VSS VIN VOUT}
set ports {VIN VSS VOUT VREF IBIAS EN RANGE GATE_SW}

# Block labels that name another net of the core
set renamed {ldo_ea,NA ADB ldo_fvf,GM G ldo_fvf,DET GOOD}

# {instance cell orientation}, from the bottom up, so that the blocks on G, F, VCTRL and DROOP
# face each other across the channel and their buses stay short
set left {
    {xdroop ldo_droop 270}
    {xpass ldo_pass_unit 0}
    {xdyn ldo_dynbias 270}
}
set right {
    {xrange ldo_range 0}
    {xfvf ldo_fvf 0}
    {xea ldo_ea 0}
    {xbias ldo_bias 0}
}

proc extent {cell orientation} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    if {$orientation == 270} { return [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] }
    return [list $x0 $y0 $x1 $y1]
}

proc ports_of {cell} {
    load $cell
    set names {}
    set index [port first]
    while {$index >= 0} {
        lappend names [port $index name]
        set index [port $index next]
    }
    # The pass unit's substrate tie is a labelled strip, since its schematic has no VSS.
    if {$cell eq "ldo_pass_unit"} { lappend names VSS }
    return $names
}

proc place_rotated {cell name orientation x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# The core's net on a block's port, the blocks' VOUT being SENSE
proc core_net {cell name} {
    set net [expr {[dict exists $::renamed $cell,$name] ? [dict get $::renamed $cell,$name] : $name}]
    return [expr {$net eq "VOUT" && $cell ne "ldo_pass_unit" ? "SENSE" : $net}]
}

proc label_box {instance name} {
    findlabel $instance/$name
    return [box values]
}

drc off
foreach block [concat $left $right] {
    lassign $block instance cell orientation
    set size($instance) [extent $cell $orientation]
    set block_ports($instance) [ports_of $cell]
}

load ldo_core
box 0 0 0 0

# bus x positions, wide buses at the ends of the channel
set x 2.0
foreach net $nets {
    if {$net in $wide_nets} {
        set bus($net) [expr {$x + $wide / 2}]
        set half($net) [expr {$wide / 2}]
        set x [expr {$x + $wide + 0.6}]
    } else {
        set bus($net) [expr {$x + 0.15}]
        set half($net) 0.15
        set x [expr {$x + $pitch}]
    }
}
set pad_left 1.0
set pad_right [expr {$x + 0.6}]
set right_edge [expr {$pad_right + 1.5}]

# columns from the bottom up, left blocks with their right edge at 0
set y 0.0
foreach block $left {
    lassign $block instance cell orientation
    lassign $size($instance) x0 y0 x1 y1
    place_rotated $cell $instance $orientation [expr {-$x1}] [expr {$y - $y0}]
    set y [expr {$y + $y1 - $y0 + $gap}]
}
set y 0.0
foreach block $right {
    lassign $block instance cell orientation
    lassign $size($instance) x0 y0 x1 y1
    place_rotated $cell $instance $orientation [expr {$right_edge - $x0}] [expr {$y - $y0}]
    set bottom_of($instance) $y
    set y [expr {$y + $y1 - $y0 + $gap}]
}

# Left blocks: risers on metal2 and the pass unit's buses on metal3, out to the right
set reach {}
foreach block $left {
    lassign $block instance cell orientation
    foreach name $block_ports($instance) {
        set net [core_net $cell $name]
        lassign [label_box $instance $name] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2}]
        set to [expr {$bus($net) + $half($net)}]
        if {$cell eq "ldo_pass_unit" && $name ni {VSS ADB}} {
            # the pass unit's own metal3 lines, at their width
            rect m3 [expr {$x1 - 0.5}] $y0 $to $y1
        } else {
            if {$cell ne "ldo_pass_unit"} {
                rect m2 $x0 [expr {$y - 0.12}] [expr {$pad_left + 0.25}] [expr {$y + 0.12}]
                set x $pad_left
                stack $x $y 2 3 0.25 0.15
            } elseif {$name eq "VSS"} {
                # The substrate tie's strip runs on metal1 to the channel.
                rect m1 $x0 $y0 [expr {$pad_left + 0.25}] $y1
                set x $pad_left
                stack $x $y 1 3 0.25 0.15
            } else {
                set x [expr {($x0 + $x1) / 2}]
                set y [expr {$y - 0.3}]
                stack $x $y 2 3 0.25 0.15
            }
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] $to [expr {$y + 0.15}]
            set y0 [expr {$y - 0.15}]
            set y1 [expr {$y + 0.15}]
        }
        rect v3 [expr {$bus($net) - $half($net) + 0.05}] [expr {$y0 + 0.05}] \
            [expr {$bus($net) + $half($net) - 0.05}] [expr {$y1 - 0.05}]
        dict lappend reach $net $y0 $y1
    }
}

# Right blocks: channel tracks on metal3, taken up to metal5 beside the buses
foreach block $right {
    lassign $block instance cell orientation
    foreach name $block_ports($instance) {
        set net [core_net $cell $name]
        lassign [label_box $instance $name] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2}]

        # Cm's top plate sits at the far end of the FVF. A track back along the FVF's channel would
        # load G with every track beside it, so it goes on TopMetal1 below the block instead.
        if {$cell eq "ldo_fvf" && $name eq "GM"} {
            set x [expr {($x0 + $x1) / 2}]
            set low [expr {$bottom_of($instance) - 2.0}]
            rect m6 [expr {$x - 0.9}] [expr {$low - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect m6 [expr {$bus($net) - 0.9}] [expr {$low - 0.9}] $x [expr {$low + 0.9}]
            square m5 $bus($net) $low 0.7
            square via5 $bus($net) $low 0.5
            square v4 $bus($net) $low 0.1
            dict lappend reach $net [expr {$low - 0.7}] [expr {$low + 0.7}]
            continue
        }
        rect m3 [expr {$pad_right - 0.25}] [expr {$y - 0.15}] [expr {$x0 + 0.3}] [expr {$y + 0.15}]
        stack $pad_right $y 3 5 0.25 0.15
        rect m5 [expr {$bus($net) - $half($net)}] [expr {$y - 0.15}] [expr {$pad_right + 0.25}] [expr {$y + 0.15}]
        square v4 $bus($net) $y 0.1
        dict lappend reach $net [expr {$y - 0.15}] [expr {$y + 0.15}]
    }
}

# buses, each over the stubs that reach it
foreach net $nets {
    if {![dict exists $reach $net]} { error "net $net reaches no block" }
    set levels [dict get $reach $net]
    set bottom($net) [expr {[tcl::mathfunc::min {*}$levels] - 0.3}]
    set top($net) [expr {[tcl::mathfunc::max {*}$levels] + 0.3}]
}
set top(VOUT) [expr {max($top(VOUT), $top(SENSE)) + 1.0}]
set top(SENSE) $top(VOUT)
foreach net $nets {
    rect m4 [expr {$bus($net) - $half($net)}] $bottom($net) [expr {$bus($net) + $half($net)}] $top($net)
}
rect m4 $bus(VOUT) [expr {$top(VOUT) - 1.0}] $bus(SENSE) $top(VOUT)

set index 1
foreach net $ports {
    pin $net $index m4 [expr {$bus($net) - $half($net)}] [expr {$top($net) - 1.0}] \
        [expr {$bus($net) + $half($net)}] $top($net)
    incr index
}

foreach net $nets {
    if {$net in $ports || $net eq "SENSE"} continue
    box [um [expr {$bus($net) - $half($net)}]] [um [expr {$top($net) - 1.0}]] \
        [um [expr {$bus($net) + $half($net)}]] [um $top($net)]
    label $net c m4
}

finish ldo_core
quit -noprompt
