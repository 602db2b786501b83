source [file join [file dirname [info script]] facing_rows.tcl]

drc off
load ldo_ea
box 0 0 0 0
set terminals {}
set ports {VIN VSS VOUT VREF VCTRL IBIAS NB NA PB ENA ENB READY RB SU SUB}

# VCTRL's sink opens the lower row, beside the core's buses. The input pair and mirror load follow
# in halves, in the order A B B A between shorted dummies.
set lower {
    {xmsnkc nmos 1 1 VCTRL IBIAS SNKN VSS}
    {xmsnk nmos 0.25 4 SNKN NB VSS VSS}
    {xmsnka nmos 0.3 2 VCTRL NA VSS VSS}
    {xdn1 nmos 1 2 VSS VSS VSS VSS}
    {xm1a nmos 1 2 X1 VREF TAIL VSS}
    {xm2a nmos 1 2 VE INN TAIL VSS}
    {xm2b nmos 1 2 VE INN TAIL VSS}
    {xm1b nmos 1 2 X1 VREF TAIL VSS}
    {xdn2 nmos 1 2 VSS VSS VSS VSS}
    {xmt nmos 1 1 TAIL IBIAS TAILN VSS}
    {xmtn nmos 1 4 TAILN NB TN1 VSS}
    {xmtn2 nmos 1 4 TN1 NB TN2 VSS}
    {xmtn3 nmos 1 4 TN2 NB TN3 VSS}
    {xmtn4 nmos 1 4 TN3 NB VSS VSS}
    {xmtbs nmos 1 1 TAIL SU TAILB VSS}
    {xmtb nmos 2.5 4 TAILB NB VSS VSS}
    {xmta nmos 0.15 7.5 TAIL NA TA1 VSS}
    {xmta2 nmos 0.15 7.5 TA1 NA VSS VSS}
    {xmpn nmos 0.3 1 VE ENB VREF VSS}
    {xminn nmos 0.3 0.13 INN READY VOUT VSS}
    {xmprn nmos 0.3 0.13 INN RB RS VSS}
}
set upper {
    {xmf nmos 4 8 VIN VE VCTRL VSS}
    {xmfr nmos 4 8 VIN VE VCR VSS}
    {xmrsc nmos 1 1 VCR IBIAS RSN VSS}
    {xmrss nmos 1 1 RSN SU RSK VSS}
    {xmrsk nmos 0.25 4 RSK NB VSS VSS}
    {xmcoff nmos 1 1 VCTRL ENB COFF VSS}
    {xmcoff2 nmos 1 1 COFF ENB VSS VSS}
    {xdp1 pmos 0.5 4 VIN VIN VIN VIN}
    {xm3a pmos 0.5 4 X1 X1 VIN VIN}
    {xm4a pmos 0.5 4 VE X1 VIN VIN}
    {xm4b pmos 0.5 4 VE X1 VIN VIN}
    {xm3b pmos 0.5 4 X1 X1 VIN VIN}
    {xdp2 pmos 0.5 4 VIN VIN VIN VIN}
    {xmrps pmos 1 1 RSP SUB VIN VIN}
    {xmrp pmos 1 4 RS PB RSP VIN}
    {xmprp pmos 0.3 0.13 INN READY RS VIN}
    {xmpp pmos 0.3 1 VE ENA VREF VIN}
    {xmcr pmos 10 1 VSS VCR RS RS}
    {xminp pmos 0.3 0.13 INN RB VOUT VOUT}
}

set nets [channel_nets $ports [concat $lower $upper]]
set channel_top [expr {0.2 + $pitch * [llength $nets]}]
set right [expr {max([row ldo_ea lower $lower 0 -0.4], [row ldo_ea upper $upper 0 $channel_top])}]
set tracks [channel $ports 0.2]

# The MIM capacitor to the right, its bottom plate on VSS and its top plate on VE
set size 58
set half [expr {$size / 2 + 0.6}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $size l $size lmax $size wmax $size]
load ldo_ea
set cap_x [expr {$right + 8 + $half}]
set cap_y [expr {$channel_top / 2}]
place $cap xce $cap_x $cap_y
set cap_left [expr {$cap_x - $half}]

lassign [dict get $tracks VSS] x0 y x1
rect m3 $x1 [expr {$y - 0.15}] [expr {$cap_left - 0.35}] [expr {$y + 0.15}]
rect m5 [expr {$cap_left - 1.0}] [expr {$y - 0.5}] [expr {$cap_left + 0.1}] [expr {$y + 0.5}]
stack [expr {$cap_left - 0.6}] $y 3 5

# TopVia1 stays 1.17 um from the capacitor's contact, so the top plate is reached outside it
lassign [dict get $tracks VE] x0 y x1
set ve_x [expr {$cap_left - 4}]
rect m3 $x1 [expr {$y - 0.15}] [expr {$ve_x + 0.25}] [expr {$y + 0.15}]
stack $ve_x $y 3 5
square m5 $ve_x $y 0.7
square via5 $ve_x $y 0.5
rect m6 [expr {$ve_x - 0.9}] [expr {$y - 0.9}] [expr {$cap_left + 8}] [expr {$y + 0.9}]

finish ldo_ea
quit -noprompt
