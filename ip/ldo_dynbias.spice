* farthing-rail dynamic bias: MD coupled to VOUT, only its excess reaches the fold

.subckt ldo_dynbias VIN VSS VOUT F G NB ENA SU SUB

* bias replica and MOS resistor
XMDR VDR VDR VIN VIN sg13_lv_pmos w=0.5u l=1u     ; 6 nA, sets MD's idle
XMDRN VDR NB VSS VSS sg13_lv_nmos w=0.25u l=4u
XMRB VRB VRB VDR VIN sg13_lv_pmos w=0.3u l=4u     ; resistor bias diode
XMRBN VRB NB VSS VSS sg13_lv_nmos w=0.15u l=4u
XMRES VD VRB VDR VIN sg13_lv_pmos w=0.3u l=8u     ; about 20 MOhm, twice MRB's length
XCC VD VOUT cap_cmim w=26u l=26u                  ; 1 pF, R x Cc near 20 us

* MD against three times its idle, the excess mirrored into the fold
XMD XD VD VIN VIN sg13_lv_pmos w=1.25u l=1u       ; 15 nA idle
XMSUB XD NB VSS VSS sg13_lv_nmos w=4.5u l=4u      ; 45 nA, three times MD's idle, since MD runs near twice its idle at ff
XMXD XD XD VSS VSS sg13_lv_nmos w=0.5u l=5u
XMXK F XD VSS VSS sg13_lv_nmos w=1u l=1u          ; gain of ten, W/L of one and 1 um wide so that it leaks little at idle

* direct boost on G once the excess lifts XD
XMXP XDB XD VIN VIN sg13_lv_pmos w=0.15u l=1u
XMXN XDB XD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMBST G XDB VSS VIN sg13_lv_pmos w=2u l=0.5u      ; tens of uA from G at the start of a step, off at idle with no NMOS leakage behind it

* preset at start-up, off while disabled
XMDRS VDRS SUB VIN VIN sg13_lv_pmos w=2u l=0.13u
XMDR2 VDR VDR VDRS VIN sg13_lv_pmos w=5u l=1u    ; ten times MDR at the same density, holds VDR against Cc while VOUT ramps
XMDRN2 VDR NB DRN2 VSS sg13_lv_nmos w=2.5u l=4u
XMDRE DRN2 SU VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPRE VD SUB VDR VIN sg13_lv_pmos w=0.3u l=0.13u
XMOFF VD ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XMOFFR VDR ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u
.ends
