farthing-rail start-up: EN rises with a resistive load drawing the minimum or the full current at 0.9 V, run until VOUT has settled

.include fixture.spice
.include dut.spice

VEN en_source 0 pwl(0 0 10u 0 10.1u {vdd})
REN en_source en 10k
RRANGE range 0 10k
RLOAD vout 0 {0.9/(iload_min + fullload*(5m - iload_min))}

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
