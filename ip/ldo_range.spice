.subckt ldo_range VIN VSS VOUT EN RANGE READY G GATE_SW ENA ENB DROOP GOOD

* enable buffer
XMenable_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; 50 fF outside plus the reset gates
XMenable_p ENB EN VIN VIN sg13_lv_pmos w=1u l=0.25u  ; 0.25 um leaks a fifth of minimum length
XMbuffer_n ENA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMbuffer_p ENA ENB VIN VIN sg13_lv_pmos w=1u l=0.25u

* gates to VIN while disabled
XMpark_g G ENA VIN VIN sg13_lv_pmos w=1u l=0.5u  ; charges 4 pF within 0.2 us, a few pA off
XMpark_switch GATE_SW ENA VIN VIN sg13_lv_pmos w=1u l=0.5u

* RANGE input, VOUT domain
XMinput_n1 range_bar RANGE input_tail VSS sg13_lv_nmos w=0.15u l=0.13u  ; weak stack puts the threshold near 0.5 V
XMinput_n2 input_tail RANGE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMinput_p range_bar RANGE VOUT VOUT sg13_lv_pmos w=1u l=0.13u
XMkeeper RANGE range_bar VSS VSS sg13_lv_nmos w=0.15u l=10u  ; 1.2 uA, 12 mV across the 10 kOhm pin resistor
XMleaker VSS RANGE VSS VSS sg13_lv_nmos w=2u l=3u  ; gate tunnelling, 0.5 nA at 0.9 V
* We drain a released RANGE by gate current because it spreads far less over corners than channel leakage.

* level shifter, shift_retain high asks for retention
XMshift_active_p shift_active shift_retain VIN VIN sg13_lv_pmos w=0.15u l=1u  ; the pull toward active that RANGE must beat
XMshift_retain_p shift_retain shift_active VIN VIN sg13_lv_pmos w=0.15u l=10u  ; weak, so range_bar clears it from VOUT of about 0.6 V
XMset_n shift_active RANGE shift_tail VSS sg13_lv_nmos w=0.5u l=0.13u
XMset_enable shift_tail ENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; no set while disabled, so the reset never fights it
XMclear_n shift_retain range_bar VSS VSS sg13_lv_nmos w=1u l=0.13u
XMreset shift_retain ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* VOUT low, from the start-up detector in the VOUT domain
XMlow_n good_bar GOOD VSS VSS sg13_lv_nmos w=0.15u l=1u
XMlow_p good_bar GOOD low_top VIN sg13_lv_pmos w=0.15u l=10u  ; from VIN, so that it still sets the latch once VOUT has collapsed
XMlow_p2 low_top GOOD VIN VIN sg13_lv_pmos w=0.15u l=10u  ; two long in series against the crowbar of a good level at 1.32 V

* forced active, set by a droop or a low VOUT, cleared only while RANGE is low
* Once set it holds the active range until the domain releases RANGE, so a wake can never fall back into retention on its own.
XMforced_n forced forced_bar VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMforced_p forced forced_bar VIN VIN sg13_lv_pmos w=0.15u l=0.5u
XMforced_bar_n forced_bar forced VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMforced_bar_p forced_bar forced VIN VIN sg13_lv_pmos w=0.15u l=0.5u
XMforce_droop forced_bar DROOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMforce_low forced_bar good_bar force_mid VSS sg13_lv_nmos w=0.3u l=0.5u
XMforce_ready force_mid READY VSS VSS sg13_lv_nmos w=0.3u l=0.5u  ; a low VOUT counts only once the start-up has handed over
XMforce_clear forced range_bar VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMforce_start forced ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* retention only with shifted RANGE, READY, EN and no forced wake
XMnand_n1 retain_bar shift_retain nand_mid1 VSS sg13_lv_nmos w=0.6u l=0.13u  ; drives eight long stack gates
XMnand_n2 nand_mid1 READY nand_mid2 VSS sg13_lv_nmos w=0.6u l=0.13u
XMnand_n3 nand_mid2 ENA nand_mid3 VSS sg13_lv_nmos w=0.6u l=0.13u
XMnand_n4 nand_mid3 forced_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMnand_p1 retain_bar shift_retain VIN VIN sg13_lv_pmos w=0.5u l=0.25u
XMnand_p2 retain_bar READY VIN VIN sg13_lv_pmos w=0.5u l=0.25u
XMnand_p3 retain_bar ENA VIN VIN sg13_lv_pmos w=0.5u l=0.25u
XMnand_p4 retain_bar forced_bar VIN VIN sg13_lv_pmos w=0.5u l=0.25u
XMretain_n retain retain_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMretain_p retain retain_bar VIN VIN sg13_lv_pmos w=1u l=0.25u

* slow pull-up of GATE_SW in retention
* The stack stays on and a short switch connects it, because switching the stack gates would kick GATE_SW down by 50 mV.
XMpullup1 pullup1 VSS VIN VIN sg13_lv_pmos w=0.15u l=10u  ; 12 in series, 30 to 50 nA until GATE_SW nears VIN
XMpullup2 pullup2 VSS pullup1 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup3 pullup3 VSS pullup2 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup4 pullup4 VSS pullup3 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup5 pullup5 VSS pullup4 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup6 pullup6 VSS pullup5 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup7 pullup7 VSS pullup6 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup8 pullup8 VSS pullup7 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup9 pullup9 VSS pullup8 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup10 pullup10 VSS pullup9 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup11 pullup11 VSS pullup10 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup12 pullup_bottom VSS pullup11 VIN sg13_lv_pmos w=0.15u l=10u
XMpullup_switch GATE_SW retain_bar pullup_bottom VIN sg13_lv_pmos w=0.15u l=0.13u

* join latch, set while disabled and by the settled pull, cleared in retention
XMlatch_n latch latch_bar VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMlatch_p latch latch_bar VIN VIN sg13_lv_pmos w=0.15u l=0.5u
XMlatch_bar_n latch_bar latch VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMlatch_bar_p latch_bar latch VIN VIN sg13_lv_pmos w=0.15u l=0.5u
XMlatch_set latch_bar settled VSS VSS sg13_lv_nmos w=0.3u l=0.5u  ; long devices on the latch, each leaks across VIN in one state
XMlatch_start latch_bar ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMlatch_clear latch retain VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* pull while awake and not yet joined
XMpull_n1 pull retain VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMpull_n2 pull latch VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMpull_p1 pull_top retain VIN VIN sg13_lv_pmos w=0.5u l=0.25u
XMpull_p2 pull latch pull_top VIN sg13_lv_pmos w=0.5u l=0.25u
XMpull_bar_n pull_bar pull VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMpull_bar_p pull_bar pull VIN VIN sg13_lv_pmos w=1u l=0.25u

* GATE_SW pulled toward G, stopping at G's level
* The reference diode hangs from G, so the pull device sees GATE_SW against G and not against a fixed level.
XMstop_ref stop_ref stop_ref G VIN sg13_lv_pmos w=1u l=0.5u
XMstop_sink stop_ref pull VSS VSS sg13_lv_nmos w=0.15u l=10u  ; under 1 uA from G for a few hundred ns
XMstop_park stop_ref pull VIN VIN sg13_lv_pmos w=0.15u l=0.25u
XMpull_gate pull_mid stop_ref GATE_SW VIN sg13_lv_pmos w=4u l=0.5u  ; four diodes, so the pull fades within tens of mV of G
XMpull_sink pull_mid pull VSS VSS sg13_lv_nmos w=0.3u l=1.5u  ; about 10 uA at ss
XMpull_park pull_mid pull_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* settled once the pull device can no longer feed the sink
XMsettled_n settled pull_mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMsettled_p1 settled_top pull_bar VIN VIN sg13_lv_pmos w=0.15u l=0.13u
XMsettled_p2 settled stop_ref settled_top VIN sg13_lv_pmos w=0.15u l=4u  ; opens with the pull device, slower than pull_mid rises
XMsettled_park settled pull_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* switch drive
XMjoin_bar_n join_bar latch VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMjoin_bar_p join_bar latch VIN VIN sg13_lv_pmos w=0.5u l=0.25u
XMjoin_n join join_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMjoin_p join join_bar VIN VIN sg13_lv_pmos w=1u l=0.25u

* transmission gate
XMswitch_n GATE_SW join G VSS sg13_lv_nmos w=3u l=0.13u  ; 17 MHz pole at mid-rail, 1.08 V, ss, 0 C
XMswitch_p GATE_SW join_bar G VIN sg13_lv_pmos w=4u l=0.13u
.ends
