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
XMCLAMP VIN PL D1 VSS sg13_lv_nmos w=1u l=0.5u     ; floor for D1 a little below the trip point

* second stage, idles with D1 at VIN and no crowbar
XMIP D2 D1 VIN VIN sg13_lv_pmos w=0.7u l=0.13u    ; strong against MIN, trips early on a falling D1
XMIN D2 D1 D2N VSS sg13_lv_nmos w=0.15u l=0.5u    ; small gate on D1
XMINS D2N VIN VSS VSS sg13_lv_nmos w=0.15u l=4u    ; weakens MIN without loading D1
XMBP D2B D2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XMBN D2B D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP DROOP D2B VIN VIN sg13_lv_pmos w=1u l=0.13u
XMDN DROOP D2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* pull on G
XMPULL G DROOP VSS VSS sg13_lv_nmos w=0.3u l=1u   ; about 35 uA
.ends
