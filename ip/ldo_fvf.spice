* farthing-rail flipped-voltage-follower core with start-up and release

.subckt ldo_fvf VIN VSS VOUT VCTRL G GM F ADB IBIAS NB PB VBC2 ENA ENB READY RB SU SUB DET VREF

* common gate and fold
XMC1 F VCTRL VOUT VOUT sg13_lv_pmos w=10u l=1u    ; VSG near 0.18 V at 5 nA
XMC2 G VBC2 F VSS sg13_lv_nmos w=10u l=0.3u       ; folded cascode, wide so that it passes the boost with F near ground

* fold sink and G load, 13 nA and 10 nA plus the adaptive share
XMIF F NB VSS VSS sg13_lv_nmos w=1.3u l=4u        ; 13 nA, leaves MC1 near 5 nA with the leakage of the adaptive copies
XMIFA F ADB VSS VSS sg13_lv_nmos w=0.8u l=2u       ; a fifth of the replica current, about 0.15 at F's low drain voltage
XMGL G PB VIN VIN sg13_lv_pmos w=2u l=4u
XMGLA G PA VIN VIN sg13_lv_pmos w=1u l=2u         ; about 0.055 of the replica, MC1 keeps near a tenth so that mirror errors never starve it
XCM GM VOUT cap_cmim w=63u l=63u                  ; 6 pF from the Cm rule with MC1 near 7 nA at 100 nA

* adaptive mirror
XMADB ADB ADB VSS VSS sg13_lv_nmos w=4u l=2u      ; W/L of 2 keeps the idle leakage of its copies near a nanoamp
XMPAN PA ADB VSS VSS sg13_lv_nmos w=0.4u l=2u
XMPA PA PA VIN VIN sg13_lv_pmos w=2u l=2u
XMPAX PA ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u

* release pull-up, ten times MC1's excess over three times its expected current
XMSR XS VCTRL VOUT VOUT sg13_lv_pmos w=10u l=1u   ; same as MC1
XMSRN XS NB VSS VSS sg13_lv_nmos w=1.5u l=4u      ; 15 nA threshold
XMSRA XS ADB VSS VSS sg13_lv_nmos w=1.2u l=2u      ; three times MC1's adaptive share
XMXS XS XS VSS VSS sg13_lv_nmos w=1u l=4u
XMXS2 PR XS VSS VSS sg13_lv_nmos w=1u l=4u
XMPRF PR PB VIN VIN sg13_lv_pmos w=1u l=4u        ; 5 nA absorbs the idle leakage of XMXS2, about 1 nA at ff and 70 C
XMPR PR PR VIN VIN sg13_lv_pmos w=1u l=1u
XMPU G PR VIN VIN sg13_lv_pmos w=10u l=1u         ; ten times the excess onto G

* start-up pull-down on G until READY
XMPD G SU PDS VSS sg13_lv_nmos w=1u l=1u         ; two in series, one short switch leaks tens of nA from G at ff and 70 C
XMPD2 PDS SU PDN VSS sg13_lv_nmos w=1u l=1u

* pull-down steered away as VOUT nears VREF
* A pull-down that stops at once leaves the ramp running, and VOUT coasts some
* 60 mV past the point where it stops. Steering the 30 nA to VIN through a pair
* that compares VOUT with VREF slows the ramp over the last 100 mV instead.
* The share left is mirrored twice, so that G can still be pulled near ground at full load.
XMSTR SP VREF ST VSS sg13_lv_nmos w=1u l=1u
XMSTV VIN VOUT ST VSS sg13_lv_nmos w=8u l=1u ng=2  ; eight times wider, so half of the tail is steered away some 70 mV below VREF
XMSTS ST SU STS VSS sg13_lv_nmos w=1u l=1u        ; two in series, little leakage once READY
XMSTS2 STS SU STN VSS sg13_lv_nmos w=1u l=1u
XMSTN STN NB VSS VSS sg13_lv_nmos w=3u l=4u       ; 30 nA, ramps VOUT at about 8 mV/us through Cm
XMSTP SP SP VIN VIN sg13_lv_pmos w=2u l=1u
XMSTM PDM SP VIN VIN sg13_lv_pmos w=2u l=1u
XMPDM PDM PDM VSS VSS sg13_lv_nmos w=3u l=4u
XMPDN PDN PDM VSS VSS sg13_lv_nmos w=3u l=4u

* start-up detector, MC1 replica against a small sink
XMS DET VCTRL VOUT VOUT sg13_lv_pmos w=20u l=1u   ; one finger, which the kit models at only about 1.1 times MC1
XMSE DET SU DETN VSS sg13_lv_nmos w=0.3u l=0.13u
XMSN DETN NB VSS VSS sg13_lv_nmos w=0.15u l=8u    ; trips near the target, once the steered pull-down has let VOUT in
XMDCL DET ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VOUT good once READY, when only a weak sink is left on DET
* MC1 idles near 2.5 nA, where the start-up sink leaves DET at its trip point, so the range block reads DET against this sink alone.
XMGN1 DET NB GN1 VSS sg13_lv_nmos w=0.15u l=10u  ; 60 um in all, about 0.35 nA, weak enough to ride out the slew of a retention entry
XMGN2 GN1 NB GN2 VSS sg13_lv_nmos w=0.15u l=10u
XMGN3 GN2 NB GN3 VSS sg13_lv_nmos w=0.15u l=10u
XMGN4 GN3 NB VSS VSS sg13_lv_nmos w=0.15u l=30u

* READY latch, reset while disabled
XMRST RB ENA VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XMKEEP RB READY VIN VIN sg13_lv_pmos w=0.15u l=10u ; weak keeper, DET overpowers it
XMSET RB DET VSS VSS sg13_lv_nmos w=1u l=0.13u
XMHOLD RB READY HOLDN VSS sg13_lv_nmos w=0.3u l=0.13u
XMHOLDE HOLDN ENA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRDP READYP RB VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XMRDL READY PB READYP VIN sg13_lv_pmos w=8u l=4u     ; READY rises in about 5 us into its 130 fF of wiring, so that the release is not one step
XMRDN READY RB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SU = NOR(ENB, READY)
XMSUP1 SUP ENB VIN VIN sg13_lv_pmos w=0.6u l=0.13u
XMSUP2 SU READY SUP VIN sg13_lv_pmos w=0.6u l=0.13u
XMSUN1 SU ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSUN2 SU READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSBP SUB SU VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XMSBN SUB SU VSS VSS sg13_lv_nmos w=0.3u l=0.13u


* 5 fF a local node
.ends
