farthing-rail supply rejection against frequency, minimum or full load of the range

.include fixture.spice
.include dut.spice
.include operating.spice

.param full={5m - 4.5m*retention}
VEN en_source 0 {vdd}
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
ILOAD vout 0 {iload_min + fullload*(full - iload_min)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op_v = v(vout)
print vout_op_v
alter VIN ac = 1
ac dec 20 10 10meg
let psr_db = db(v(vout))
wrdata psr_sweep.txt psr_db
meas ac psr_1mhz_db find psr_db at=1meg
meas ac psr_1khz_db find psr_db at=1k
.endc
.end
