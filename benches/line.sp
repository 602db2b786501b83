farthing-rail line transient: VIN 1.08 to 1.32 V in 1 us and back, minimum load

.include dut.spice
.include operating.spice

* VIN is the bench's own, since fixture.spice holds it constant
VIN vin 0 pwl(0 1.08 120u 1.08 121u 1.32 420u 1.32 421u 1.08)

VREFS vref_source 0 0.9
RREF vref_source vref 100k
CREF vref 0 1p

IBS 0 ibias_pin 10n
RBS ibias_pin 0 10G
CBS ibias_pin 0 1p

* The run starts from the operating point, as in the droop_line bench, since a start from EN
* leaves VOUT creeping by about 3 mV each 100 us at 400 us, while the EA trims VE at its 1 nA.
VEN en_source vin 0
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
RLOAD vout 0 {0.9/iload_min}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(range) v(xdut.xcore.xrange.join) v(xdut.xcore.g) v(xdut.xcore.vctrl) v(xdut.xcore.xea.ve)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.1u 1300u 0 500n
let range = v(range)
let join = v(xdut.xcore.xrange.join)
let g = v(xdut.xcore.g)
let vctrl = v(xdut.xcore.vctrl)
let ve = v(xdut.xcore.xea.ve)
wrdata line.txt v(vout) v(vin) range join g vctrl ve
.endc
.end
