source [file join [file dirname [info script]] facing_rows.tcl]

drc off
load ldo_range
box 0 0 0 0
set terminals {}
set ports {VIN VSS VOUT EN RANGE READY G GATE_SW ENA ENB DROOP GOOD}

# G, GATE_SW and DROOP's devices open both rows, next to the core's buses, so that their tracks
# stay short.
# The first half of the pull-up stack closes the lower row, so that both rows are about as long.
set lower {
    {xmswitch_n nmos 3 0.13 GATE_SW join G VSS}
    {xmjoin_n nmos 0.5 0.13 join join_bar VSS VSS}
    {xmjoin_bar_n nmos 0.3 0.13 join_bar latch VSS VSS}
    {xmforce_droop nmos 0.5 0.13 forced_bar DROOP VSS VSS}
    {xmpull_sink nmos 0.3 1.5 pull_mid pull VSS VSS}
    {xmpull_park nmos 0.15 0.13 pull_mid pull_bar VSS VSS}
    {xmsettled_n nmos 0.3 0.13 settled pull_mid VSS VSS}
    {xmsettled_park nmos 0.15 0.13 settled pull_bar VSS VSS}
    {xmstop_sink nmos 0.15 10 stop_ref pull VSS VSS}
    {xmpull_bar_n nmos 0.3 0.5 pull_bar pull VSS VSS}
    {xmpull_n1 nmos 0.3 0.5 pull retain VSS VSS}
    {xmpull_n2 nmos 0.3 0.5 pull latch VSS VSS}
    {xmlatch_n nmos 0.15 0.5 latch latch_bar VSS VSS}
    {xmlatch_bar_n nmos 0.15 0.5 latch_bar latch VSS VSS}
    {xmlatch_set nmos 0.3 0.5 latch_bar settled VSS VSS}
    {xmlatch_start nmos 0.3 0.5 latch_bar ENB VSS VSS}
    {xmlatch_clear nmos 0.3 0.5 latch retain VSS VSS}
    {xmretain_n nmos 0.5 0.13 retain retain_bar VSS VSS}
    {xmnand_n4 nmos 0.6 0.13 nand_mid3 forced_bar VSS VSS}
    {xmnand_n3 nmos 0.6 0.13 nand_mid2 ENA nand_mid3 VSS}
    {xmnand_n2 nmos 0.6 0.13 nand_mid1 READY nand_mid2 VSS}
    {xmnand_n1 nmos 0.6 0.13 retain_bar shift_retain nand_mid1 VSS}
    {xmforce_start nmos 0.3 0.5 forced ENB VSS VSS}
    {xmforce_clear nmos 0.3 0.5 forced range_bar VSS VSS}
    {xmforce_ready nmos 0.3 0.5 force_mid READY VSS VSS}
    {xmforce_low nmos 0.3 0.5 forced_bar good_bar force_mid VSS}
    {xmforced_bar_n nmos 0.15 0.5 forced_bar forced VSS VSS}
    {xmforced_n nmos 0.15 0.5 forced forced_bar VSS VSS}
    {xmlow_n nmos 0.15 1 good_bar GOOD VSS VSS}
    {xmreset nmos 0.5 0.13 shift_retain ENB VSS VSS}
    {xmclear_n nmos 1 0.13 shift_retain range_bar VSS VSS}
    {xmset_enable nmos 0.5 0.13 shift_tail ENA VSS VSS}
    {xmset_n nmos 0.5 0.13 shift_active RANGE shift_tail VSS}
    {xmleaker nmos 2 3 VSS RANGE VSS VSS}
    {xmkeeper nmos 0.15 10 RANGE range_bar VSS VSS}
    {xminput_n2 nmos 0.15 0.13 input_tail RANGE VSS VSS}
    {xminput_n1 nmos 0.15 0.13 range_bar RANGE input_tail VSS}
    {xmbuffer_n nmos 0.5 0.13 ENA ENB VSS VSS}
    {xmenable_n nmos 0.5 0.13 ENB EN VSS VSS}
    {xmpullup6 pmos 0.15 10 pullup6 VSS pullup5 VIN}
    {xmpullup5 pmos 0.15 10 pullup5 VSS pullup4 VIN}
    {xmpullup4 pmos 0.15 10 pullup4 VSS pullup3 VIN}
    {xmpullup3 pmos 0.15 10 pullup3 VSS pullup2 VIN}
    {xmpullup2 pmos 0.15 10 pullup2 VSS pullup1 VIN}
    {xmpullup1 pmos 0.15 10 pullup1 VSS VIN VIN}
}

# The input PMOS on VOUT closes the upper row in a well of its own
set upper {
    {xmswitch_p pmos 4 0.13 GATE_SW join_bar G VIN}
    {xmjoin_p pmos 1 0.25 join join_bar VIN VIN}
    {xmjoin_bar_p pmos 0.5 0.25 join_bar latch VIN VIN}
    {xmpull_gate pmos 4 0.5 pull_mid stop_ref GATE_SW VIN}
    {xmstop_ref pmos 1 0.5 stop_ref stop_ref G VIN}
    {xmstop_park pmos 0.15 0.25 stop_ref pull VIN VIN}
    {xmsettled_p2 pmos 0.15 4 settled stop_ref settled_top VIN}
    {xmsettled_p1 pmos 0.15 0.13 settled_top pull_bar VIN VIN}
    {xmpark_g pmos 1 0.5 G ENA VIN VIN}
    {xmpark_switch pmos 1 0.5 GATE_SW ENA VIN VIN}
    {xmpullup_switch pmos 0.15 0.13 GATE_SW retain_bar pullup_bottom VIN}
    {xmpullup12 pmos 0.15 10 pullup_bottom VSS pullup11 VIN}
    {xmpullup11 pmos 0.15 10 pullup11 VSS pullup10 VIN}
    {xmpullup10 pmos 0.15 10 pullup10 VSS pullup9 VIN}
    {xmpullup9 pmos 0.15 10 pullup9 VSS pullup8 VIN}
    {xmpullup8 pmos 0.15 10 pullup8 VSS pullup7 VIN}
    {xmpullup7 pmos 0.15 10 pullup7 VSS pullup6 VIN}
    {xmpull_bar_p pmos 1 0.25 pull_bar pull VIN VIN}
    {xmpull_p2 pmos 0.5 0.25 pull latch pull_top VIN}
    {xmpull_p1 pmos 0.5 0.25 pull_top retain VIN VIN}
    {xmlatch_bar_p pmos 0.15 0.5 latch_bar latch VIN VIN}
    {xmlatch_p pmos 0.15 0.5 latch latch_bar VIN VIN}
    {xmretain_p pmos 1 0.25 retain retain_bar VIN VIN}
    {xmnand_p4 pmos 0.5 0.25 retain_bar forced_bar VIN VIN}
    {xmnand_p3 pmos 0.5 0.25 retain_bar ENA VIN VIN}
    {xmnand_p2 pmos 0.5 0.25 retain_bar READY VIN VIN}
    {xmnand_p1 pmos 0.5 0.25 retain_bar shift_retain VIN VIN}
    {xmforced_bar_p pmos 0.15 0.5 forced_bar forced VIN VIN}
    {xmforced_p pmos 0.15 0.5 forced forced_bar VIN VIN}
    {xmlow_p2 pmos 0.15 10 low_top GOOD VIN VIN}
    {xmlow_p pmos 0.15 10 good_bar GOOD low_top VIN}
    {xmshift_retain_p pmos 0.15 10 shift_retain shift_active VIN VIN}
    {xmshift_active_p pmos 0.15 1 shift_active shift_retain VIN VIN}
    {xmbuffer_p pmos 1 0.25 ENA ENB VIN VIN}
    {xmenable_p pmos 1 0.25 ENB EN VIN VIN}
    {xminput_p pmos 1 0.13 range_bar RANGE VOUT VOUT}
}

set nets [channel_nets $ports [concat $lower $upper]]
set channel_top [expr {0.2 + $pitch * [llength $nets]}]
puts "ldo_range rows [row ldo_range lower $lower 0 -0.4] [row ldo_range upper $upper 0 $channel_top]"

channel $ports 0.2

finish ldo_range
quit -noprompt
