* farthing-rail regulator with the two loop probes and the domain's 50 pF of decoupling

* ldo_core of the netlist in use, opened at G and VCTRL (benches/settled.py)
.include loop_core.spice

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
