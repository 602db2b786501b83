farthing-rail whole regulator: enable, range changes and load steps

.include fixture.spice
.include dut.spice

* phases: enable, retention, step500, back, load500, back2, climb, wake,
* entry500, back3, climb2, active, step5m, release, step_after_release, release_again
VPHASE phase 0 pwl(0 0 320u 0 320.01u 1 520u 1 520.01u 2 580u 2 580.01u 3 700u 3 700.01u 4
+ 740u 4 740.01u 5 1040u 5 1040.01u 6 1600u 6 1600.01u 7 1660u 7 1660.01u 8 1760u 8
+ 1760.01u 9 2060u 9 2060.01u 10 2620u 10 2620.01u 11 2680u 11 2680.01u 12 2740u 12 2740.01u 13
+ 2791u 13 2791.01u 14 2850u 14 2850.01u 15)
RPHASE phase 0 1meg

VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
* A droop holds the active range until RANGE is released, so RANGE is released and asked again
* at the minimum load after each droop: at 600 and 620 us before the second 500 uA step, and at
* 760 and 780 us and at 1780 and 1800 us before each climb that leads to a wake.
VRQ request 0 pwl(0 0 320u 0 320.1u 1 600u 1 600.1u 0 620u 0 620.1u 1 760u 1 760.1u 0
+ 780u 0 780.1u 1 1600u 1 1600.1u 0 1660u 0 1660.1u 1 1780u 1 1780.1u 0 1800u 0
+ 1800.1u 1 2620u 1 2620.1u 0)
RRQ request 0 1meg
BRANGE range_source 0 V=v(vout)*v(request)
RRANGE range_source range 10k

RLOAD vout 0 {0.9/iload_min}
VSENSE vout load 0
* Before each wake at 500 uA the load climbs in retention on the load-regulation bench's
* staircase, 260 us after retention was entered, since a step to 500 uA fires the droop
* detector and a steady climb from the minimum load trips the low-VOUT latch.
ILOAD load 0 pwl(0 0 520u 0 521u 500u 580u 500u 581u 0 700u 0 701u 500u 740u 500u
+ 741u 0 1040u 0 1060u 1u 1120u 1u 1140u 5u 1200u 5u 1220u 15u 1280u 15u
+ 1300u 50u 1360u 50u 1380u 150u 1440u 150u 1460u 300u 1520u 300u 1540u 500u 1760u 500u
+ 1761u 0 2060u 0 2080u 1u 2140u 1u 2160u 5u 2220u 5u 2240u 15u 2300u 15u
+ 2320u 50u 2380u 50u 2400u 150u 2460u 150u 2480u 300u 2540u 300u 2560u 500u 2680u 500u
+ 2681u 5m 2740u 5m 2741u 0 2791u 0 2792u 5m 2850u 5m 2851u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(phase) v(xdut.gate_sw) v(xdut.xcore.g)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.1u 2970u 0 500n
let phase = v(phase)
let gate_sw = v(xdut.gate_sw)
let g = v(xdut.xcore.g)
wrdata regulator.txt v(vout) phase gate_sw g
.endc
.end
