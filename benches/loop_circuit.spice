* farthing-rail regulator with the two loop probes and the domain's 50 pF of decoupling

* ldo_core with the two probes in place
.subckt loop_core VIN VSS VOUT VREF IBIAS EN RANGE GATE_SW GA GB CA CB
XBIAS VIN VSS IBIAS ENA ENB NB PB VBC2 ldo_bias
XEA VIN VSS VOUT VREF CA IBIAS NB ADB PB ENA ENB READY RB SU SUB ldo_ea
XFVF VIN VSS VOUT CB GA GB F ADB IBIAS NB PB VBC2 ENA ENB READY RB SU SUB GOOD VREF ldo_fvf
XDYN VIN VSS VOUT F GA NB ENA SU SUB ldo_dynbias
XDROOP VIN VSS VOUT GA NB DROOP ldo_droop
XRANGE VIN VSS VOUT EN RANGE READY GB GATE_SW ENA ENB DROOP GOOD ldo_range
XPASS VIN VOUT GB GATE_SW ADB ldo_pass_unit
CWG GB VSS 30f
CWV VOUT VSS 60f
CWI VIN VSS 60f
CWF F VSS 5f
CWVCTRL CB VSS 5f
CWNB NB VSS 5f
CWPB PB VSS 5f
CWVBC2 VBC2 VSS 5f
CWADB ADB VSS 5f
CWENA ENA VSS 5f
CWENB ENB VSS 5f
CWDROOP DROOP VSS 5f
CWGOOD GOOD VSS 5f
.ends

.subckt loop_top VIN VSS VOUT VREF IBIAS EN RANGE GA GB CA CB
XCORE VIN VSS VOUT VREF IBIAS EN RANGE GATE_SW GA GB CA CB loop_core
XSEG1 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG2 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG3 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG4 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG5 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG6 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG7 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG8 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG9 VIN VSS VOUT GATE_SW ldo_pass_seg
.ends

XDUT vin 0 vout vref ibias_pin en range ga gb ca cb loop_top
XCL vout 0 cap_cmim w=182.6u l=182.6u
VPG ga gb dc 0 ac 0
IPG 0 gb dc 0 ac 0
VPC ca cb dc 0 ac 0
IPC 0 cb dc 0 ac 0
