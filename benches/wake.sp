farthing-rail wake from retention: during a ramp to 5 mA, then at a constant 500 uA

.include fixture.spice
.include dut.spice

* phases: enable, retention, wake during the ramp, back to the minimum load, retention again, wake at 500 uA
VPHASE phase 0 pwl(0 0 320u 0 320.01u 1 950u 1 950.01u 2 1010u 2 1010.01u 3 1040u 3 1040.01u 4
+ 1850u 4 1850.01u 5)
RPHASE phase 0 1meg

VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
* Retention is asked from the start and taken at READY, and again 260 us before the second climb,
* since VOUT sags on entering retention and needs that long to come back at tt.
VRQ request 0 pwl(0 1 950u 1 950.1u 0 1040u 0 1040.1u 1 1850u 1 1850.1u 0)
RRQ request 0 1meg
BRANGE range_source 0 V=v(vout)*v(request)
RRANGE range_source range 10k

* The load is a current sink, so a wake that comes too late shows as a collapse.
RLOAD vout 0 {0.9/iload_min}
VSENSE vout load 0
* Each climb to 500 uA in retention follows the load-regulation bench's staircase, each level
* reached in 20 us and held for 60 us. A steady climb from the minimum load keeps VOUT low until
* the low-VOUT latch forces the active range, and then there is no retention left to wake from.
ILOAD load 0 pwl(0 0 400u 0 420u 1u 480u 1u 500u 5u 560u 5u 580u 15u 640u 15u
+ 660u 50u 720u 50u 740u 150u 800u 150u 820u 300u 880u 300u 900u 500u 950u 500u
+ 951u 5000u 1010u 5000u 1011u 0 1300u 0 1320u 1u 1380u 1u 1400u 5u 1460u 5u
+ 1480u 15u 1540u 15u 1560u 50u 1620u 50u 1640u 150u 1700u 150u 1720u 300u 1780u 300u
+ 1800u 500u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(range) v(phase) v(xdut.gate_sw) v(xdut.xcore.g)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.1u 1900u 0 500n
let phase = v(phase)
let range = v(range)
let gate_sw = v(xdut.gate_sw)
let g = v(xdut.xcore.g)
wrdata wake.txt v(vout) range gate_sw g phase
.endc
.end
