farthing-rail low-VOUT latch: a load growing by a factor of e every 40 us in retention until the active range is forced

.include fixture.spice
.include dut.spice

VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
BRANGE range_source 0 V=v(vout)
RRANGE range_source range 10k
RLOAD vout 0 {0.9/iload_min}
VSENSE vout load 0
* The growth is slow beside the loop, so VOUT sinks slowly and the latch trips at its own level.
BLOAD load 0 I=min(1e-7*exp(max(time - 600e-6, 0)/40e-6), 5e-3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.xrange.forced) i(vsense)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.5u 1100u 0 500n
let forced = v(xdut.xcore.xrange.forced)
let iload = i(vsense)
wrdata low_vout.txt v(vout) forced iload
.endc
.end
