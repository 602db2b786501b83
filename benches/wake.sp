farthing-rail wake from retention: during a ramp to 5 mA, then at a constant 500 uA

.include fixture.spice
.include dut.spice

* phases: enable, retention, wake during the ramp, back to the minimum load, retention again, wake at 500 uA
VPHASE phase 0 pwl(0 0 320u 0 320.01u 1 470u 1 470.01u 2 530u 2 530.01u 3 560u 3 560.01u 4
+ 640u 4 640.01u 5)
RPHASE phase 0 1meg

VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
VRQ request 0 pwl(0 0 320u 0 320.1u 1 470u 1 470.1u 0 560u 0 560.1u 1 640u 1 640.1u 0)
RRQ request 0 1meg
BRANGE range_source 0 V=v(vout)*v(request)
RRANGE range_source range 10k

* The load is a current sink, so a wake that comes too late shows as a collapse.
RLOAD vout 0 {0.9/iload_min}
VSENSE vout load 0
* The climbs to 500 uA in retention are slow, so that the droop detector stays quiet.
ILOAD load 0 pwl(0 0 400u 0 450u 500u 470u 500u 471u 5m 530u 5m 531u 0 580u 0 620u 500u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(range) v(phase) v(xdut.gate_sw) v(xdut.xcore.g)
* Steps are capped as in the recorded runs. The collapsed steps that first called for the
* cap came from loose tolerances (doc/failures.rst), which the configuration now sets.
tran 0.1u 680u 0 50n
let phase = v(phase)
let range = v(range)
let gate_sw = v(xdut.gate_sw)
let g = v(xdut.xcore.g)
wrdata wake.txt v(vout) range gate_sw g phase
.endc
.end
