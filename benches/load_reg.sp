farthing-rail load regulation: steady points from the minimum to the full load of the range

.include fixture.spice
.include dut.spice

.param full={5m - 4.5m*retention}
* The regulator starts from EN and settles for 400 us before the first point, because DC
* Newton does not find the enabled operating point at every corner.
VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k

* The load climbs through eight steady points in one run, each reached by a 20 us ramp and held
* for 60 us, so that every point starts from the settled one before it.
.param d1={0.002*(full - iload_min)} d2={0.01*(full - iload_min)} d3={0.03*(full - iload_min)}
.param d4={0.1*(full - iload_min)} d5={0.3*(full - iload_min)} d6={0.6*(full - iload_min)} d7={full - iload_min}
* The minimum load is a resistor, since a current sink would pull the disabled output below ground.
RLOAD vout 0 {0.9/iload_min}
ILOAD vout 0 pwl(0 0 480u 0 500u {d1} 560u {d1} 
+ 580u {d2} 640u {d2} 660u {d3} 720u {d3} 
+ 740u {d4} 800u {d4} 820u {d5} 880u {d5} 
+ 900u {d6} 960u {d6} 980u {d7} 1040u {d7})
VPHASE phase 0 pwl(0 0 480u 0 480.01u 1 560u 1 560.01u 2 640u 2 640.01u 3 720u 3 720.01u 4 
+ 800u 4 800.01u 5 880u 5 880.01u 6 960u 6 960.01u 7)
RPHASE phase 0 1meg
VASKED asked 0 {retention}
RASKED asked 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.xea.ve) v(xdut.xcore.xea.tail) v(phase) v(asked) v(xdut.xcore.xrange.retain)
* Steps are capped, since ngspice restarts the kit's OSDI transistors from a rejected
* step's last iterate, and one large failed step can then fail all the way down.
tran 0.5u 1040u 0 100n
let ve = v(xdut.xcore.xea.ve)
let tail = v(xdut.xcore.xea.tail)
let phase = v(phase)
let asked = v(asked)
let retain = v(xdut.xcore.xrange.retain)
wrdata load_reg.txt v(vout) ve tail phase asked retain
.endc
.end
