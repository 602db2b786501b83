farthing-rail whole regulator: enable, range changes and load steps

.include fixture.spice
.include dut.spice

* phases: enable, retention, step500, back, load500, wake, entry500, active, step5m, release, step_after_release,
* release_again
VPHASE phase 0 pwl(0 0 320u 0 320.01u 1 520u 1 520.01u 2 580u 2 580.01u 3 700u 3 700.01u 4
+ 740u 4 740.01u 5 800u 5 800.01u 6 900u 6 900.01u 7 960u 7 960.01u 8 1020u 8 1020.01u 9 1071u 9 1071.01u 10 1130u 10
+ 1130.01u 11)
RPHASE phase 0 1meg

VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
* RANGE is released and asked again at 600 and 620 us, since a droop holds the active range until then.
VRQ request 0 pwl(0 0 320u 0 320.1u 1 600u 1 600.1u 0 620u 0 620.1u 1 740u 1 740.1u 0 800u 0 800.1u 1 900u 1 900.1u 0)
RRQ request 0 1meg
BRANGE range_source 0 V=v(vout)*v(request)
RRANGE range_source range 10k

RLOAD vout 0 {0.9/iload_min}
VSENSE vout load 0
ILOAD load 0 pwl(0 0 520u 0 521u 500u 580u 500u 581u 0 700u 0 701u 500u 960u 500u 961u 5m 1020u 5m 1021u 0 1071u 0 1072u 5m
+ 1130u 5m 1131u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(phase) v(xdut.gate_sw) v(xdut.xcore.g)
* Steps are capped as in the recorded runs. The collapsed steps that first called for the
* cap came from loose tolerances (doc/failures.rst), which the configuration now sets.
tran 0.1u 1250u 0 50n
let phase = v(phase)
let gate_sw = v(xdut.gate_sw)
let g = v(xdut.xcore.g)
wrdata regulator.txt v(vout) phase gate_sw g
.endc
.end
