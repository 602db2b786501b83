farthing-rail load step: minimum to full load of the range in 1 us and back

.include fixture.spice
.include dut.spice

.param full={5m - 4.5m*retention}
* The regulator starts from EN and settles for 400 us before the step, because DC Newton
* does not find the enabled operating point at every corner.
VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
* The minimum load is a resistor, since a current sink would pull the disabled output below ground.
RLOAD vout 0 {0.9/iload_min}
VSENSE vout load 0
ILOAD load 0 pwl(0 0 420u 0 421u {full-iload_min} 520u {full-iload_min} 521u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vsense) @n.xdut.xcore.xdyn.xmd.nsg13_lv_pmos[ids] v(xdut.xcore.droop) @n.xdut.xcore.xdroop.xmpull.nsg13_lv_nmos[ids]
tran 0.05u 700u
let iload = i(vsense)
let imd = abs(@n.xdut.xcore.xdyn.xmd.nsg13_lv_pmos[ids])
let ipull = abs(@n.xdut.xcore.xdroop.xmpull.nsg13_lv_nmos[ids])
wrdata step.txt v(vout) iload imd v(xdut.xcore.droop) ipull
.endc
.end
