set layout_cell ldo_dynbias

# name drain gate source w l, ratioed devices side by side
set nmos {
    xmrbn VRB NB VSS 0.15 4
    xmdrn VDR NB VSS 0.25 4
    xmdrn2 VDR NB DRN2 2.5 4
    xmsub XD NB VSS 4.5 4
    xmxd XD XD VSS 0.5 5
    xmxk F XD VSS 1 1
    xmxn XDB XD VSS 0.3 0.13
    xmdre DRN2 SU VSS 0.3 0.13
}
set pmos {
    xmrb VRB VRB VDR 0.3 4
    xmres VD VRB VDR 0.3 8
    xmdr VDR VDR VIN 0.5 1
    xmdr2 VDR VDR VDRS 5 1
    xmd XD VD VIN 1.25 1
    xmxp XDB XD VIN 0.15 1
    xmbst G XDB VSS 2 0.5
    xmdrs VDRS SUB VIN 2 0.13
    xmpre VD SUB VDR 0.3 0.13
    xmoff VD ENA VIN 0.3 0.13
    xmoffr VDR ENA VIN 0.3 0.13
}
# name top bottom size
set caps {
    xcc VD VOUT 26
}
set ports {VIN VSS VOUT F G NB ENA SU SUB}

source [file join [file dirname [info script]] three_channels.tcl]
