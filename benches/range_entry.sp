farthing-rail retention entry: RANGE raised at the minimum load once VOUT has settled

.include fixture.spice
.include dut.spice

VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
* The domain's buffer runs from VOUT and raises RANGE 600 us after EN.
VRQ request 0 pwl(0 0 605u 0 605.1u 1)
RRQ request 0 1meg
BRANGE range_source 0 V=v(vout)*v(request)
RRANGE range_source range 10k
RLOAD vout 0 {0.9/iload_min}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(request) v(xdut.xcore.xrange.retain)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.2u 915u 0 500n
let request = v(request)
let retain = v(xdut.xcore.xrange.retain)
wrdata range_entry.txt v(vout) request retain
.endc
.end
