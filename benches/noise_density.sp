farthing-rail output noise density at the minimum load

.include fixture.spice
.include dut.spice
.include operating.spice

VEN en_source 0 {vdd}
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
ILOAD vout 0 {iload_min}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op_v = v(vout)
print vout_op_v
alter VIN ac = 1
noise v(vout) VIN dec 20 10 100k
let noise_uvrms = onoise_total*1e6
print noise_uvrms
setplot noise1
let density = onoise_spectrum
wrdata noise_density.txt density
.endc
.end
