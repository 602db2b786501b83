farthing-rail load regulation: settled points from the minimum to the full load of the range

.include fixture.spice
.include dut.spice

.param full={5m - 4.5m*retention}
* The regulator starts from EN and settles for 800 us before the first point, because DC
* Newton does not find the enabled operating point at every corner. Start-up in retention
* at ss_hot is the slowest to settle, 785 us to a drift under 1 mV in 100 us.
VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k

* The load climbs through six points in one run, each reached by a 20 us ramp. Each hold is
* the slowest corner's time, rounded up, until VOUT moves by less than 1 mV over 100 us, a
* third of what the post allows. The error amplifier slews at nanoamps, so a point takes
* 200 to 550 us to settle.
.param ramp=20u
.param hold1=550u hold2=530u hold3=390u hold4=300u hold5=240u
.param t1=800u t2={t1 + ramp + hold1} t3={t2 + ramp + hold2} t4={t3 + ramp + hold3}
.param t5={t4 + ramp + hold4} finish={t5 + ramp + hold5}
.csparam finish={finish}
.param d1={0.01*(full - iload_min)} d2={0.1*(full - iload_min)} d3={0.3*(full - iload_min)}
.param d4={0.6*(full - iload_min)} d5={full - iload_min}
* The minimum load is a resistor, since a current sink would pull the disabled output below ground.
RLOAD vout 0 {0.9/iload_min}
VSENSE vout load 0
ILOAD load 0 pwl(0 0 {t1} 0 {t1 + ramp} {d1} {t2} {d1} {t2 + ramp} {d2} {t3} {d2}
+ {t3 + ramp} {d3} {t4} {d3} {t4 + ramp} {d4} {t5} {d4} {t5 + ramp} {d5})

* The phase counts up 10 ns before each ramp, so that each point holds only its own load.
VPHASE phase 0 pwl(0 0 {t1 - 10n} 0 {t1} 1 {t2 - 10n} 1 {t2} 2 {t3 - 10n} 2 {t3} 3
+ {t4 - 10n} 3 {t4} 4 {t5 - 10n} 4 {t5} 5)
RPHASE phase 0 1meg
VASKED asked 0 {retention}
RASKED asked 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.xea.ve) v(xdut.xcore.xea.tail) v(phase) v(asked) v(xdut.xcore.xrange.retain) i(vsense)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.5u $&finish 0 500n
let ve = v(xdut.xcore.xea.ve)
let tail = v(xdut.xcore.xea.tail)
let phase = v(phase)
let asked = v(asked)
let retain = v(xdut.xcore.xrange.retain)
let iload = i(vsense)
wrdata load_reg.txt v(vout) ve tail phase asked retain iload
.endc
.end
