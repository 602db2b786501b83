* farthing-rail bias: cascoded NMOS mirror from IBIAS, PMOS mirror for the sources

.subckt ldo_bias VIN VSS IBIAS ENA ENB NB PB VBC2

* reference stack, 10 nA in
XMREFC IBIAS IBIAS NB VSS sg13_lv_nmos w=1u l=1u  ; cascode diode, IBIAS is the cascode gate line
XMREF NB NB VSS VSS sg13_lv_nmos w=1u l=4u        ; unit NMOS, 10 nA per um at l=4u

* PMOS mirror, 5 nA
XMPBC PBX IBIAS PBN VSS sg13_lv_nmos w=1u l=1u    ; cascode
XMPBN PBN NB VSS VSS sg13_lv_nmos w=0.5u l=4u     ; half a unit
XMPBX PB ENA PBX VSS sg13_lv_nmos w=0.3u l=0.13u  ; opens the branch while disabled
XMPB PB PB VIN VIN sg13_lv_pmos w=1u l=4u         ; PMOS unit, 5 nA per um at l=4u

* cascode gate of MC2, 2.5 nA
XMVBP VBC2 PB VIN VIN sg13_lv_pmos w=0.5u l=4u    ; half a PMOS unit
XMVB VBC2 VBC2 VBS VSS sg13_lv_nmos w=1u l=10u   ; diode stack lifts VBC2 so that F idles near 0.4 V
XMVB2 VBS VBS VBS2 VSS sg13_lv_nmos w=1u l=10u    ; wide, because narrow lv NMOS leak ten times more per square
XMVB3 VBS2 VBS2 VSS VSS sg13_lv_nmos w=1u l=10u

* disabled state
* Each clamp is two wide, long devices in series, since a single short one leaks
* tens of nA at ff and 70 C, more than the whole 10 nA reference.
XMOFFR IBIAS ENB OFFR VSS sg13_lv_nmos w=1u l=1u  ; sinks the pin current while disabled
XMOFFR2 OFFR ENB VSS VSS sg13_lv_nmos w=1u l=1u
XMOFFN NB ENB OFFN VSS sg13_lv_nmos w=1u l=1u
XMOFFN2 OFFN ENB VSS VSS sg13_lv_nmos w=1u l=1u
XMOFFP PB ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XMOFFV VBC2 ENB OFFV VSS sg13_lv_nmos w=1u l=1u
XMOFFV2 OFFV ENB VSS VSS sg13_lv_nmos w=1u l=1u
.ends
