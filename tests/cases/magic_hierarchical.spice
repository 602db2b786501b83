* A hand-written extraction in the form Magic's ext2spice gives a hierarchical cell
.subckt sg13_lv_pmos_ABC123 D S G sub w_n143_n134#
X0 S G D w_n143_n134# sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
C0 D S 0.08f
C1 G sub 0.14f
C2 G a_1_2# 0
.ends
.subckt cap_cmim_XYZ789 C1 C2 sub
X0 C1 C2 cap_cmim l=26u w=26u
C0 C2 sub 8.2f
.ends
.subckt ldo_dynbias VOUT XD VD VIN
+ VSS
Xxmd XD VIN VD VSS VIN sg13_lv_pmos_ABC123
Xxcc VD VOUT VSS cap_cmim_XYZ789
C0 XD VOUT 0.05f
C1 VD VIN 0
.ends
.subckt ldo_core VIN VSS VOUT
Xxdyn VOUT xdyn/XD xdyn/VD# VIN VSS ldo_dynbias
C0 xdyn/XD VOUT 1.5f
.ends
