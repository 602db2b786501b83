farthing-rail start-up at full load with RANGE pulled up by the unpowered domain until 250 us

.include fixture.spice
.include dut.spice

VEN en_source 0 pwl(0 0 10u 0 10.1u {vdd})
REN en_source en 10k
* The domain's RANGE follows VOUT until its reset ends at 250 us, then drives the active range.
VRELEASE domain_reset 0 pwl(0 1 250u 1 250.1u 0)
BRANGE range_source 0 V=v(vout)*v(domain_reset)
RRANGE range_source range 10k
RLOAD vout 0 {0.9/5m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.2u 1500u 0 500n
wrdata startup.txt v(vout) v(en)
.endc
.end
