farthing-rail load step: minimum to full load of the range in 1 us and back

.include fixture.spice
.include dut.spice
.include operating.spice

.param full={5m - 4.5m*retention}
VEN en_source 0 {vdd}
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
VSENSE vout load 0
ILOAD load 0 pwl(0 {iload_min} 20u {iload_min} 21u {full} 120u {full} 121u {iload_min})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vsense) @n.xdut.xcore.xdyn.xmd.nsg13_lv_pmos[ids] v(xdut.xcore.droop) @n.xdut.xcore.xdroop.xmpull.nsg13_lv_nmos[ids]
tran 0.05u 300u
let iload = i(vsense)
let imd = abs(@n.xdut.xcore.xdyn.xmd.nsg13_lv_pmos[ids])
let ipull = abs(@n.xdut.xcore.xdroop.xmpull.nsg13_lv_nmos[ids])
wrdata step.txt v(vout) iload imd v(xdut.xcore.droop) ipull
.endc
.end
