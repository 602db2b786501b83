farthing-rail partial step: minimum load to a load below the range's full load in 1 us, held for 100 us

.include fixture.spice
.include dut.spice

VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
RLOAD vout 0 {0.9/iload_min}
VSENSE vout load 0
ILOAD load 0 pwl(0 0 420u 0 421u {level - iload_min})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vsense) v(xdut.xcore.droop)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.1u 521u 0 500n
let iload = i(vsense)
wrdata partial_step.txt v(vout) iload v(xdut.xcore.droop)
.endc
.end
