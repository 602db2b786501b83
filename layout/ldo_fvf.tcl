source [file join [file dirname [info script]] facing_rows.tcl]

drc off
load ldo_fvf
box 0 0 0 0
set terminals {}
set ports {VIN VSS VOUT VCTRL G GM F ADB IBIAS NB PB VBC2 ENA ENB READY RB SU SUB DET VREF}

# The last device of DET's second sink, 30 um long, ends the lower row, which had room for it
set lower {
    {xmc2 nmos 10 0.3 G VBC2 F VSS}
    {xmpd nmos 1 1 G SU PDS VSS}
    {xmpd2 nmos 1 1 PDS SU PDN VSS}
    {xmif nmos 1.3 4 F NB VSS VSS}
    {xmifa nmos 0.8 2 F ADB VSS VSS}
    {xmadb nmos 4 2 ADB ADB VSS VSS}
    {xmpan nmos 0.4 2 PA ADB VSS VSS}
    {xmsra nmos 1.2 2 XS ADB VSS VSS}
    {xmsrn nmos 1.5 4 XS NB VSS VSS}
    {xmxs nmos 1 4 XS XS VSS VSS}
    {xmxs2 nmos 1 4 PR XS VSS VSS}
    {xmstr nmos 1 1 SP VREF ST VSS}
    {xmstv nmos 8 1 VIN VOUT ST VSS}
    {xmsts nmos 1 1 ST SU STS VSS}
    {xmsts2 nmos 1 1 STS SU STN VSS}
    {xmstn nmos 3 4 STN NB VSS VSS}
    {xmpdm nmos 3 4 PDM PDM VSS VSS}
    {xmpdn nmos 3 4 PDN PDM VSS VSS}
    {xmse nmos 0.3 0.13 DET SU DETN VSS}
    {xmsn nmos 0.15 8 DETN NB VSS VSS}
    {xmdcl nmos 0.3 0.13 DET ENB VSS VSS}
    {xmset nmos 1 0.13 RB DET VSS VSS}
    {xmhold nmos 0.3 0.13 RB READY HOLDN VSS}
    {xmholde nmos 0.3 0.13 HOLDN ENA VSS VSS}
    {xmrdn nmos 0.3 0.13 READY RB VSS VSS}
    {xmsun1 nmos 0.3 0.13 SU ENB VSS VSS}
    {xmsun2 nmos 0.3 0.13 SU READY VSS VSS}
    {xmsbn nmos 0.3 0.13 SUB SU VSS VSS}
    {xmgn4 nmos 0.15 30 GN3 NB VSS VSS}
}

# MC1, the release copy and the start-up detector open the upper row in one well on VOUT, and G's
# loads follow, so that G, F and VCTRL keep short tracks at the end that meets the core's buses
set upper {
    {xmc1 pmos 10 1 F VCTRL VOUT VOUT}
    {xmsr pmos 10 1 XS VCTRL VOUT VOUT}
    {xms pmos 20 1 DET VCTRL VOUT VOUT}
    {xmgl pmos 2 4 G PB VIN VIN}
    {xmgla pmos 1 2 G PA VIN VIN}
    {xmpu pmos 10 1 G PR VIN VIN}
    {xmpa pmos 2 2 PA PA VIN VIN}
    {xmpax pmos 0.3 0.13 PA ENA VIN VIN}
    {xmprf pmos 1 4 PR PB VIN VIN}
    {xmpr pmos 1 1 PR PR VIN VIN}
    {xmstp pmos 2 1 SP SP VIN VIN}
    {xmstm pmos 2 1 PDM SP VIN VIN}
    {xmrst pmos 0.3 0.13 RB ENA VIN VIN}
    {xmkeep pmos 0.15 10 RB READY VIN VIN}
    {xmrdp pmos 0.3 0.13 READYP RB VIN VIN}
    {xmrdl pmos 8 4 READY PB READYP VIN}
    {xmsup1 pmos 0.6 0.13 SUP ENB VIN VIN}
    {xmsup2 pmos 0.6 0.13 SU READY SUP VIN}
    {xmsbp pmos 0.3 0.13 SUB SU VIN VIN}
    {xmgn1 nmos 0.15 10 DET NB GN1 VSS}
    {xmgn2 nmos 0.15 10 GN1 NB GN2 VSS}
    {xmgn3 nmos 0.15 10 GN2 NB GN3 VSS}
}

set nets [channel_nets $ports [concat $lower $upper]]
set channel_top [expr {0.2 + $pitch * [llength $nets]}]
set lower_end [row ldo_fvf lower $lower 0 -0.4]
set upper_end [row ldo_fvf upper $upper 0 $channel_top]
set right [expr {max($lower_end, $upper_end)}]

# XMS stands 20 um tall, so the well on VOUT gets a second tie down its right side (LU.a)
select cell xms
lassign [select bbox] - - well_end tie_y
set tie_y [expr {$tie_y + $gap}]
select clear
set tap_x [expr {$well_end + 0.9}]
set tap_y [expr {$channel_top + 0.4}]
rect nwell [expr {$well_end + 0.6}] [expr {$channel_top - 0.6}] [expr {$tap_x + 0.85}] [expr {$tie_y + 0.6}]
rect nsd [expr {$tap_x - 0.25}] [expr {$tap_y - 0.1}] [expr {$tap_x + 0.25}] [expr {$tie_y + 0.25}]
rect nsc [expr {$tap_x - 0.15}] $tap_y [expr {$tap_x + 0.15}] [expr {$tie_y + 0.15}]
rect m1 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.05}] [expr {$tap_x + 0.2}] [expr {$tie_y + 0.2}]
rect m1 $well_end [expr {$tie_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$tie_y + 0.2}]

# Cm to the right, its bottom plate on VOUT and its top plate on GM
set size 63
set half [expr {$size / 2.0 + 0.6}]
set cap_x [expr {$right + 8 + $half}]
set cap_left [expr {$cap_x - $half}]
set gm_x [expr {$cap_left - 4}]

# GM and IBIAS meet no device here, so each gets a short track of its own
foreach {net x} [list GM $gm_x IBIAS [expr {$right + 1}]] {
    lappend terminals [list $net upper $x [expr {0.2 + $pitch * [lsearch $ports $net]}]]
}
set tracks [channel $ports 0.2]

set cap [magic::gencell_makecell sg13g2::cap_cmim w $size l $size lmax $size wmax $size]
load ldo_fvf
place $cap xcm $cap_x [expr {$channel_top / 2}]

lassign [dict get $tracks VOUT] x0 y x1
rect m3 $x1 [expr {$y - 0.15}] [expr {$cap_left - 0.35}] [expr {$y + 0.15}]
rect m5 [expr {$cap_left - 1.0}] [expr {$y - 0.5}] [expr {$cap_left + 0.1}] [expr {$y + 0.5}]
stack [expr {$cap_left - 0.6}] $y 3 5

# TopVia1 stays 1.17 um from the capacitor's contact, so the top plate is reached outside it
lassign [dict get $tracks GM] x0 y x1
stack $gm_x $y 3 5
square m5 $gm_x $y 0.7
square via5 $gm_x $y 0.5
rect m6 [expr {$gm_x - 0.9}] [expr {$y - 0.9}] [expr {$cap_left + 8}] [expr {$y + 0.9}]

finish ldo_fvf
quit -noprompt
