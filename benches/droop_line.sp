farthing-rail droop detector on a supply step: 1.08 to 1.32 V in 1 us and back, minimum load

.include dut.spice
.include operating.spice

* own supply, since fixture.spice holds VIN constant
VIN vin 0 pwl(0 1.08 50u 1.08 51u 1.32 150u 1.32 151u 1.08 250u 1.08)

VREFS vref_source 0 0.9
RREF vref_source vref 100k
CREF vref 0 1p

IBS 0 ibias_pin 10n
RBS ibias_pin 0 10G
CBS ibias_pin 0 1p

VEN en_source vin 0
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
RLOAD vout 0 {0.9/iload_min}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.xcore.droop) @n.xdut.xcore.xdroop.xmpull.nsg13_lv_nmos[ids]
tran 0.05u 250u
let ipull = abs(@n.xdut.xcore.xdroop.xmpull.nsg13_lv_nmos[ids])
wrdata droop_line.txt v(vout) v(vin) v(xdut.xcore.droop) ipull
.endc
.end
