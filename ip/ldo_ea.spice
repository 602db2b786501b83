* farthing-rail error amplifier and VCTRL shifter

.subckt ldo_ea VIN VSS VOUT VREF VCTRL IBIAS NB NA PB ENA ENB READY RB SU SUB

* input pair and mirror
XM1 X1 VREF TAIL VSS sg13_lv_nmos w=2u l=2u       ; 4 um2 each for a 3 sigma offset under 15 mV
XM2 VE INN TAIL VSS sg13_lv_nmos w=2u l=2u        ; VOUT on the output side, VE falls as VOUT rises
XM3 X1 X1 VIN VIN sg13_lv_pmos w=1u l=4u
XM4 VE X1 VIN VIN sg13_lv_pmos w=1u l=4u

* tail, 2.5 nA plus a small share of the replica current
XMT TAIL IBIAS TAILN VSS sg13_lv_nmos w=1u l=1u   ; cascode
* Four bias units in series give 2.5 nA at every corner. The former 0.15/10 um device
* gave 1 nA at ss but 5 nA at ff, which put the EA crossover next to the FVF's.
XMTN TAILN NB TN1 VSS sg13_lv_nmos w=1u l=4u      ; 2.5 nA, keeps the EA doublet well below the FVF crossover
XMTN2 TN1 NB TN2 VSS sg13_lv_nmos w=1u l=4u
XMTN3 TN2 NB TN3 VSS sg13_lv_nmos w=1u l=4u
XMTN4 TN3 NB VSS VSS sg13_lv_nmos w=1u l=4u
XMTA TAIL NA TA1 VSS sg13_lv_nmos w=0.15u l=7.5u  ; adaptive, two in series so that the EA stays below the FVF at ff, 70 C and 5 mA
XMTA2 TA1 NA VSS VSS sg13_lv_nmos w=0.15u l=7.5u

* start-up boost of the tail, 25 nA until READY
XMTBS TAIL SU TAILB VSS sg13_lv_nmos w=1u l=1u    ; on top, so its source rises and cuts the leakage once off
XMTB TAILB NB VSS VSS sg13_lv_nmos w=2.5u l=4u    ; moves VE 0.1 V in 20 us

* dominant pole
XCE VE VSS cap_cmim w=58u l=58u                   ; 5 pF, EA crossover near 1 kHz with 1 nA a side

* VCTRL follower, level shift near MC1's VSG at every load
XMF VIN VE VCTRL VSS sg13_lv_nmos w=4u l=8u       ; gate only on VE, so no DC current loads the EA, VGS near MC1's VSG at tt
XMSNKC VCTRL IBIAS SNKN VSS sg13_lv_nmos w=1u l=1u ; cascode
XMSNK SNKN NB VSS VSS sg13_lv_nmos w=0.25u l=4u    ; 2.5 nA
XMSNKA VCTRL NA VSS VSS sg13_lv_nmos w=0.3u l=2u   ; half of MC1's adaptive share, as the fixed part

* replica of the VCTRL path, powered until READY
XMFR VIN VE VCR VSS sg13_lv_nmos w=4u l=8u        ; copy of the follower
XMRSC VCR IBIAS RSN VSS sg13_lv_nmos w=1u l=1u
XMRSS RSN SU RSK VSS sg13_lv_nmos w=1u l=1u       ; switch inside the cascode, so that its charge stays off VCR
XMRSK RSK NB VSS VSS sg13_lv_nmos w=0.25u l=4u    ; same 2.5 nA as the follower's sink
XMCR VSS VCR RS RS sg13_lv_pmos w=10u l=1u       ; copy of MC1, its source is what VOUT will be
XMRPS RSP SUB VIN VIN sg13_lv_pmos w=1u l=1u
XMRP RS PB RSP VIN sg13_lv_pmos w=1u l=4u         ; 5 nA, MC1's idle current

* inverting input, VOUT once READY, the replica before
* Until READY the EA sets VE so that the replica's source sits at VREF, which is
* where VOUT settles once the FVF closes through MC1.
XMINN INN READY VOUT VSS sg13_lv_nmos w=0.3u l=0.13u
XMINP INN RB VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XMPRN INN RB RS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPRP INN READY RS VIN sg13_lv_pmos w=0.3u l=0.13u

* VE held at VREF while disabled
XMPN VE ENB VREF VSS sg13_lv_nmos w=0.3u l=1u
XMPP VE ENA VREF VIN sg13_lv_pmos w=0.3u l=1u

* VCTRL held low while disabled, so that the follower sets it at enable
XMCOFF VCTRL ENB COFF VSS sg13_lv_nmos w=1u l=1u
XMCOFF2 COFF ENB VSS VSS sg13_lv_nmos w=1u l=1u
.ends
