* farthing-rail droop detector: VOUT coupled onto the source of a common-gate stage

.subckt ldo_droop VIN VSS VOUT G NB DROOP

* load gate held at a fixed VSG from VIN
XMPL PL PL VIN VIN sg13_lv_pmos w=0.5u l=1u       ; 10 nA diode
XMPLN PL NB VSS VSS sg13_lv_nmos w=1u l=4u         ; a whole NB unit, since a narrow one runs up to twice its share at ff
XCPL PL VIN cap_cmim w=5u l=5u                    ; 37 fF, so that PL follows a VIN step and the load current stays put

* gate of the stage from a shorted copy
XMRP VB PL VIN VIN sg13_lv_pmos w=0.15u l=1.2u    ; 2.5 nA into the copy
XMR VB VB SR VSS sg13_lv_nmos w=0.5u l=1u         ; copy of MCG
XMRS SR SR VSS VSS sg13_lv_nmos w=0.5u l=4u       ; lifts SR so that the sink stays saturated
XCVB VB VSS cap_cmim w=8u l=8u                    ; 100 fF, holds VB while S is pulled through MCG's Cgs

* common-gate first stage, 15 nA set by its sink
XCC S VOUT cap_cmim w=11.5u l=11.5u               ; 200 fF, restored through MCG in about 1 us
XMCG D1 VB S VSS sg13_lv_nmos w=0.5u l=1u         ; narrow, little drain on D1
XMSINK S NB VSS VSS sg13_lv_nmos w=1.5u l=4u      ; 15 nA, the only idle current of the stage
XMLOAD D1 PL VIN VIN sg13_lv_pmos w=0.9u l=1u     ; 25 nA at tt, 1.55 to 1.9 times the sink over the corners, which mismatch needs
XMCLAMP VIN PL D1 VSS sg13_lv_nmos w=0.15u l=0.5u  ; floor for D1 below the trip point, which a wider one reached at ff and 70 C

* second stage, idles with D1 at VIN and no crowbar
XMIP D2 D1 VIN VIN sg13_lv_pmos w=0.7u l=0.13u    ; strong against MIN, trips early on a falling D1
XMIN D2 D1 D2N VSS sg13_lv_nmos w=0.15u l=0.5u    ; small gate on D1
XMINS D2N VIN VSS VSS sg13_lv_nmos w=0.15u l=4u    ; weakens MIN without loading D1
XMBP D2B D2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XMBN D2B D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP DROOP D2B VIN VIN sg13_lv_pmos w=1u l=0.13u
XMDN DROOP D2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* pull on G
XMPULL G DROOP VSS VSS sg13_lv_nmos w=0.6u l=1u   ; about 70 uA, since a pulse that ends as VOUT turns needs more than 35 uA in retention

* pulse ends as VOUT turns
* About 110 nA mirrored from the pull lifts D1 while the detector fires, so the pulse lasts only while MCG
* passes more than the load and that share. Without it D1 came back on the load's 25 nA some 150 ns after
* VOUT had turned at ss and 0 C, and a step to 100 uA to 1 mA left G so low that the loop oscillated.
XMRSTN RP DROOP VSS VSS sg13_lv_nmos w=0.15u l=10u  ; a fortieth of the pull
XMRSTP RP RP VIN VIN sg13_lv_pmos w=2u l=1u
XMRSTM D1 RP VIN VIN sg13_lv_pmos w=0.15u l=1.2u   ; a sixteenth of that, little drain on D1
.ends
