* farthing-rail drawn core: every block but pass segments 1 to 9

.include ldo_bias.spice
.include ldo_ea.spice
.include ldo_fvf.spice
.include ldo_dynbias.spice
.include ldo_droop.spice
.include ldo_range.spice
.include ldo_replica.spice
.include ldo_pass_unit.spice

.subckt ldo_core VIN VSS VOUT VREF IBIAS EN RANGE GATE_SW
XBIAS VIN VSS IBIAS ENA ENB NB PB VBC2 ldo_bias
XEA VIN VSS VOUT VREF VCTRL IBIAS NB ADB PB ENA ENB READY RB SU SUB ldo_ea
XFVF VIN VSS VOUT VCTRL G G F ADB IBIAS NB PB VBC2 ENA ENB READY RB SU SUB GOOD VREF ldo_fvf
XDYN VIN VSS VOUT F G NB ENA SU SUB ldo_dynbias
XDROOP VIN VSS VOUT G NB DROOP ldo_droop
XRANGE VIN VSS VOUT EN RANGE READY G GATE_SW ENA ENB DROOP GOOD ldo_range
XPASS VIN VOUT G GATE_SW ADB ldo_pass_unit
.ends
