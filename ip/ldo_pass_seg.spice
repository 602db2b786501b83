* farthing-rail pass segment, one of nine on GATE_SW

.subckt ldo_pass_seg VIN VSS VOUT GATE
XMP VOUT GATE VIN VIN sg13_lv_pmos w=25u l=0.18u ng=10 ; same as segment 0

* estimated wire load, as segment 0 and its replica unit extract in the drawn core (make pex)
CWG GATE VSS 19f
CWD VOUT VSS 15f
.ends
