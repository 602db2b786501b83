farthing-rail idle: ground current at the minimum load

.include fixture.spice
.include dut.spice
.include settled.spice
.include settled_nodeset.spice

.param share=0
* EN and the load sit where the settling run left them, and every node is set to that run's end
VEN en_source 0 {vdd}
VRAMP ramp 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC Newton alone finds the operating point from the nodesets, and a short .ac copies it out
optran 1 0 0 0 1m 0
ac lin 3 1k 3k
let vout = v(op_vout)
let ready = v(op_ready)
let retain = v(op_retain)
wrdata operating.txt vout ready retain

save v(vout) i(vin) v(ibias_pin) i(vsense)
tran 1u 300u
let ivin = -i(vin)
let ibias = 10n - v(ibias_pin)/10G
let iout = i(vsense)
wrdata idle.txt ivin ibias iout v(vout)
.endc
.end
