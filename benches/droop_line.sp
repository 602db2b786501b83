farthing-rail droop detector on a supply step: 1.08 to 1.32 V in 1 us and back, minimum load

.include dut.spice

* Own supply, since fixture.spice holds VIN constant. The regulator starts from EN and settles for
* 650 us before VIN steps, because an enabled operating point found by DC can sit far from the
* settled one (doc/failures.rst).
VIN vin 0 pwl(0 1.08 650u 1.08 651u 1.32 750u 1.32 751u 1.08 850u 1.08)
VENABLE enable 0 pwl(0 0 5u 0 5.1u 1)

VREFS vref_source 0 0.9
RREF vref_source vref 100k
CREF vref 0 1p

IBS 0 ibias_pin 10n
RBS ibias_pin 0 10G
CBS ibias_pin 0 1p

BEN en_source 0 V=v(vin)*v(enable)
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
RLOAD vout 0 {0.9/iload_min}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.xcore.droop) @n.xdut.xcore.xdroop.xmpull.nsg13_lv_nmos[ids]
tran 0.05u 850u
let ipull = abs(@n.xdut.xcore.xdroop.xmpull.nsg13_lv_nmos[ids])
wrdata droop_line.txt v(vout) v(vin) v(xdut.xcore.droop) ipull
.endc
.end
