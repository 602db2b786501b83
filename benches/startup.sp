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
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.2u 1500u 0 500n
wrdata startup.txt v(vout) v(en)
.endc
.end
