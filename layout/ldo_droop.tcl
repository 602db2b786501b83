set layout_cell ldo_droop

# name drain gate source w l, ratioed devices side by side. The second stage and D1's six devices
# open both rows, one above another, and the second stage's inputs turn their gates inward, so that
# D1 is one short track of the middle channel. D2, D2B and the coupled node S take risers left of
# the rows. The few femtofarads on these nodes set how soon the detector fires.
set nmos {
    xmbn D2B D2 VSS 0.3 0.13
    xmdn DROOP D2B VSS 0.5 0.13
    xmin D2 D1 D2N 0.15 0.5
    xmclamp VIN PL D1 0.15 0.5
    xmcg D1 VB S 0.5 1
    xmr VB VB SR 0.5 1
    xmrs SR SR VSS 0.5 4
    xmsink S NB VSS 1.5 4
    xmpln PL NB VSS 1 4
    xmins D2N VIN VSS 0.15 4
    xmpull G DROOP VSS 0.6 1
    xmrstn RP DROOP VSS 0.15 10
}
set pmos {
    xmbp D2B D2 VIN 0.3 0.13
    xmdp DROOP D2B VIN 1 0.13
    xmip D2 D1 VIN 0.7 0.13
    xmload D1 PL VIN 0.9 1
    xmrstm D1 RP VIN 0.15 1.2
    xmrstp RP RP VIN 2 1
    xmpl PL PL VIN 0.5 1
    xmrp VB PL VIN 0.15 1.2
}
# name top bottom size
set caps {
    xcc S VOUT 11.5
    xcpl PL VIN 5
    xcvb VB VSS 8
}
set ports {VIN VSS VOUT G NB DROOP}
# D1 between empty slots, away from D2, which would couple back onto it with the second stage's gain
set net_order {VSS - D1 - VIN RP D2 D2B DROOP G NB PL S SR VB VOUT D2N}
set gates_inward {xmin xmip xmins}
set left_risers {D2 D2B S}

source [file join [file dirname [info script]] three_channels.tcl]
