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
* Steps are capped as in the recorded runs. The collapsed steps that first called for the
* cap came from loose tolerances (doc/failures.rst), which the configuration now sets.
tran 0.2u 1500u 0 100n
wrdata startup.txt v(vout) v(en)
.endc
.end
