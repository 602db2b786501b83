source [file join [file dirname [info script]] facing_rows.tcl]

drc off
load ldo_bias
box 0 0 0 0
set terminals {}
set ports {VIN VSS IBIAS ENA ENB NB PB VBC2}
# The ratioed pairs sit side by side in one orientation, cascodes above their mirror units
set lower {
    {xmoffr nmos 1 1 IBIAS ENB OFFR VSS}
    {xmoffr2 nmos 1 1 OFFR ENB VSS VSS}
    {xmrefc nmos 1 1 IBIAS IBIAS NB VSS}
    {xmpbc nmos 1 1 PBX IBIAS PBN VSS}
    {xmref nmos 1 4 NB NB VSS VSS}
    {xmpbn nmos 0.5 4 PBN NB VSS VSS}
    {xmpbx nmos 0.3 0.13 PB ENA PBX VSS}
    {xmoffn nmos 1 1 NB ENB OFFN VSS}
    {xmoffn2 nmos 1 1 OFFN ENB VSS VSS}
}
set upper {
    {xmvb nmos 1 10 VBC2 VBC2 VBS VSS}
    {xmvb2 nmos 1 10 VBS VBS VBS2 VSS}
    {xmvb3 nmos 1 10 VBS2 VBS2 VSS VSS}
    {xmoffv nmos 1 1 VBC2 ENB OFFV VSS}
    {xmoffv2 nmos 1 1 OFFV ENB VSS VSS}
    {xmpb pmos 1 4 PB PB VIN VIN}
    {xmvbp pmos 0.5 4 VBC2 PB VIN VIN}
    {xmoffp pmos 0.3 0.13 PB ENA VIN VIN}
}

set nets [channel_nets $ports [concat $lower $upper]]
set channel_top [expr {0.2 + $pitch * [llength $nets]}]
row ldo_bias lower $lower 0 -0.4
row ldo_bias upper $upper 0 $channel_top

channel $ports 0.2

finish ldo_bias
quit -noprompt
