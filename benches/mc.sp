farthing-rail mismatch: idle current after start-up, then VOUT at 5 mA

.include fixture.spice
.include dut.spice

* The regulator powers up at the minimum load and the 5 mA draw ramps in once it has settled,
* because a cold operating point at 5 mA and ss does not converge reliably.
VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})
REN en_source en 10k
RRANGE range 0 10k
VSENSE vout load 0
RLOAD load 0 {0.9/iload_min}
* The 5 mA draw rises on a smooth edge of about 1 us centred at 452 us, so that its tail stays under
* 10 pA in the idle window. A pwl corner at 450 us stopped up to 14 of the 30 samples with a
* collapsed time step right at the corner, before anything had moved.
BLOAD load 0 I=2.5m*(1 + tanh((time - 452u)/0.2u))

.control
set num_threads=1
save v(vout) i(vin) i(vsense) v(ibias_pin)
* Steps are capped at 500 ns. On the regulator bench at tt, extracted, that moved its figures
* by 0.3 mV or less against a 50 ns cap, in a third of the time (doc/design.rst).
tran 0.5u 560u 0 500n

* ground current over the last 50 us before the ramp
let ignd = -i(vin) + 10n - v(ibias_pin)/10G - i(vsense)
meas tran iq_avg avg ignd from=400u to=450u
let iq_na = iq_avg*1e9
meas tran vout_idle avg v(vout) from=400u to=450u
let vout_idle_v = vout_idle
let vout_full_v = v(vout)[length(time)-1]
print iq_na vout_idle_v vout_full_v
.endc
.end
