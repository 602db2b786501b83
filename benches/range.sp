* ldo_range unit bench
.include ../ip/ldo_range.spice

.csparam vdd={vdd}
.param gidle={vdd-0.3}

* supply and output, start-up ramp and a brown-out to 0.3 V
Vin vin 0 {vdd}
Vout_set vout_set 0 PWL(0 0 12u 0 62u 0.9 330u 0.9 340u 0.3 350u 0.3 360u 0.9)
Rout vout_set vout 1k
Cout vout 0 50p

* block pins through sense sources
Vsense_vin vin vin_block 0
Vsense_vout vout vout_block 0
Vsense_range range_pin range_block 0

* fold stand-in on G, at most 2 uA and 250 kOhm near balance
* We use this rather than 100 MOhm, which with the Miller cap would let the VOUT ramps push G far past VIN for hundreds of us.
Vg_set g_set 0 {gidle}
Bfold 0 g I=2u*tanh((v(g_set)-v(g))/0.5)
Cmiller g vout 4p

* pass segments
XMpass0 vout g vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass1 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass2 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass3 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass4 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass5 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass6 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass7 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass8 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass9 vout gate_sw vin vin sg13_lv_pmos w=25u l=0.18u ng=10
Cwire gate_sw 0 180f

* enable, falling again at 400 us, and ready
Ven en_set 0 PWL(0 0 10u 0 10.1u {vdd} 400u {vdd} 400.1u 0)
Ren en_set en 10k
Vready ready 0 PWL(0 0 100u 0 100.1u {vdd})

* RANGE driver, powered from VOUT, released at 340 us
Vrange_bit range_bit 0 PWL(0 1 200u 1 200.1u 0 250u 0 250.1u 1)
Vrange_drive range_drive 0 PWL(0 1 340u 1 340.1u 0)
Brange 0 range_pin I=v(range_drive)*(v(range_bit)*v(vout)-v(range_pin))/10k
Cpin range_pin 0 50f
* A released pin keeps only its leakage, split evenly to VOUT and VSS.
Rrelease_vss range_pin 0 2G
Rrelease_vout range_pin vout 2G

* Every node gets 10 TOhm to ground so the operating point converges at ff, 70 C.
.options rshunt=1e13

* a droop pulse of 300 ns in retention at 300 us
Vdroop droop_set 0 PWL(0 0 300u 0 300.02u {vdd} 300.3u {vdd} 300.32u 0)
Rdroop droop_set droop 1k

X1 vin_block 0 vout_block en range_block ready g gate_sw ena enb droop vout_block ldo_range
Cena ena 0 50f
Cenb enb 0 50f

* transmission gate pole, G driven hard
Vg_ac g_ac 0 dc 0.6 ac 1
Vout_ac vout_ac 0 0.9
XMpass_ac0 vout_ac g_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac1 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac2 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac3 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac4 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac5 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac6 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac7 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac8 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
XMpass_ac9 vout_ac gate_ac vin vin sg13_lv_pmos w=25u l=0.18u ng=10
Cwire_ac gate_ac 0 180f
X2 vin 0 vout_ac vin 0 vin g_ac gate_ac ena_ac enb_ac 0 vout_ac ldo_range
Cena_ac ena_ac 0 50f
Cenb_ac enb_ac 0 50f

* steady active and retention copies for the static current, G held as in idle
Vsteady steady 0 0.9
Vg_steady g_steady_set 0 {gidle}
Vsense_active_vin vin vin_active 0
Vsense_active_vout steady vout_active 0
Rg_active g_steady_set g_active_pin 100Meg
Vsense_active_g g_active_pin g_active 0
X3 vin_active 0 vout_active vin 0 vin g_active gate_active ena_active enb_active 0 vout_active ldo_range
Vsense_retain_vin vin vin_retain 0
Vsense_retain_vout steady vout_retain 0
Vsense_retain_range range_retain_pin range_retain 0
Rrange_retain steady range_retain_pin 10k
Rg_retain g_steady_set g_retain_pin 100Meg
Vsense_retain_g g_retain_pin g_retain 0
X4 vin_retain 0 vout_retain vin range_retain vin g_retain gate_retain ena_retain enb_retain 0 vout_retain ldo_range

* We hold the latches of the stepped copy and of both steady copies through the operating point,
* because nothing drives the retention copy's forced latch there and gmin stepping finds its
* metastable point. ngspice releases them when the transient starts. The .ac copy needs no hold,
* since RANGE low clears its forced latch and its own pull sets its join latch.
.ic v(x1.forced)=0 v(x1.forced_bar)={vdd} v(x1.latch)={vdd} v(x1.latch_bar)=0 v(x1.shift_retain)=0 v(x1.shift_active)={vdd}
.ic v(x3.forced)=0 v(x3.forced_bar)={vdd} v(x3.latch)={vdd} v(x3.latch_bar)=0 v(x3.shift_retain)=0 v(x3.shift_active)={vdd}
.ic v(x4.forced)=0 v(x4.forced_bar)={vdd} v(x4.latch)=0 v(x4.latch_bar)={vdd} v(x4.shift_retain)={vdd} v(x4.shift_active)=0

.control
set num_threads=1

tran 20n 420u
let gap = v(gate_sw) - v(g)

* Each latch side's distance from the rail it was held at, summed over the copy
let start_off_rail = v(x1.forced) + vdd - v(x1.forced_bar) + vdd - v(x1.latch) + v(x1.latch_bar) + v(x1.shift_retain) + vdd - v(x1.shift_active)
let active_off_rail = v(x3.forced) + vdd - v(x3.forced_bar) + vdd - v(x3.latch) + v(x3.latch_bar) + v(x3.shift_retain) + vdd - v(x3.shift_active)
let retention_off_rail = v(x4.forced) + vdd - v(x4.forced_bar) + v(x4.latch) + vdd - v(x4.latch_bar) + vdd - v(x4.shift_retain) + v(x4.shift_active)
meas tran start_off_rail_max max start_off_rail from=0 to=9u
meas tran active_off_rail_max max active_off_rail from=0 to=420u
meas tran retention_off_rail_max max retention_off_rail from=0 to=420u
let latch_off_rail_mv = max(start_off_rail_max, max(active_off_rail_max, retention_off_rail_max)) * 1e3
* at most a tenth of VIN in all
if latch_off_rail_mv > 100 * vdd
  echo "Error: a latch left its rail by $&latch_off_rail_mv mV in all, so the copies are not in the states the bench intends"
end

* Current drawn from G counts too, since the fold supplies it from VIN.
let static_active = (i(vsense_active_vin) + i(vsense_active_vout) + max(i(vsense_active_g), 0)) * 1e9
let static_retention = (i(vsense_retain_vin) + i(vsense_retain_vout) + i(vsense_retain_range) + max(i(vsense_retain_g), 0)) * 1e9
meas tran static_active_na avg static_active from=100u to=400u
meas tran static_retention_na avg static_retention from=100u to=400u
let range_static_na = max(static_active_na, static_retention_na)

meas tran startup_join_min min v(x1.join) from=11u to=99u
meas tran startup_gap_max max gap from=11u to=99u
let startup_join_min_v = startup_join_min
let startup_gap_max_mv = startup_gap_max * 1e3

meas tran slew_start find v(gate_sw) at=100u
let slew_low = slew_start + 0.2 * (vdd - slew_start)
let slew_high = slew_start + 0.8 * (vdd - slew_start)
meas tran slew_t1 when v(gate_sw)=slew_low rise=1 from=100u
meas tran slew_t2 when v(gate_sw)=slew_high rise=1 from=100u
let retention_gate_slew_v_per_us = (slew_high - slew_low) / (slew_t2 - slew_t1) / 1e6
meas tran gate_off when v(gate_sw)=vdd-0.05 rise=1 from=100u
let retention_gate_off_us = (gate_off - 100.05e-6) * 1e6

meas tran wake_start when v(range_block)=0.45 fall=1 from=199u
meas tran wake_join when v(x1.join)=0.9*vdd rise=1 from=199u
meas tran wake_gap find gap when v(x1.join)=0.5*vdd rise=1 from=199u
let wake_full_drive_us = (wake_join - wake_start) * 1e6
let wake_gap_mv = wake_gap * 1e3
let gap_abs = abs(gap)
meas tran wake_close when gap_abs=0.03 fall=1 from=199u
meas tran wake_gap_min min gap from=199u to=210u
let wake_join_ns = (wake_close - wake_start) * 1e9
let wake_undershoot_mv = -min(wake_gap_min, 0) * 1e3

meas tran droop_start when v(droop)=0.5*vdd rise=1 from=299u
meas tran droop_close when gap_abs=0.03 fall=1 from=299u
meas tran droop_join find v(x1.join) at=300.25u
let droop_join_ns = (droop_close - droop_start) * 1e9
let droop_active = 0
if droop_join > 0.9 * vdd
  let droop_active = 1
end

meas tran brownout_vout_min min v(vout) from=330u to=360u
meas tran brownout_release find v(range_block) at=341u
meas tran brownout_shift find v(x1.shift_retain) at=395u
meas tran brownout_join find v(x1.join) at=395u
meas tran brownout_flip when v(x1.shift_retain)=0.5*vdd fall=1 from=341u
meas tran brownout_flip_vout find v(vout) when v(x1.shift_retain)=0.5*vdd fall=1 from=341u
let brownout_vout_min_v = brownout_vout_min
let brownout_flip_vout_v = brownout_flip_vout
let brownout_active = 0
if brownout_shift < 0.1 * vdd
  if brownout_join > 0.9 * vdd
    let brownout_active = 1
  end
end

meas tran park_g find v(g) at=419u
meas tran park_switch find v(gate_sw) at=419u
let disabled_gate_min_v = min(park_g, park_switch)

echo "latch_off_rail_mv = $&latch_off_rail_mv"
echo "range_static_na = $&range_static_na"
echo "startup_join_min_v = $&startup_join_min_v"
echo "startup_gap_max_mv = $&startup_gap_max_mv"
echo "retention_gate_slew_v_per_us = $&retention_gate_slew_v_per_us"
echo "retention_gate_off_us = $&retention_gate_off_us"
echo "wake_full_drive_us = $&wake_full_drive_us"
echo "wake_gap_mv = $&wake_gap_mv"
echo "wake_join_ns = $&wake_join_ns"
echo "wake_undershoot_mv = $&wake_undershoot_mv"
echo "droop_join_ns = $&droop_join_ns"
echo "droop_active = $&droop_active"
echo "brownout_vout_min_v = $&brownout_vout_min_v"
echo "brownout_flip_vout_v = $&brownout_flip_vout_v"
echo "brownout_active = $&brownout_active"
echo "disabled_gate_min_v = $&disabled_gate_min_v"

* The pole is swept in 10 mV steps because it dips sharply where both switch devices are weak.
setplot const
let tg_pole_mhz = 1e6
let gate_level = 0.2
while gate_level < vdd + 0.001
  alter vg_ac dc = gate_level
  ac dec 40 1e5 1e10
  meas ac pole when vdb(gate_ac)=-3
  if pole / 1e6 < tg_pole_mhz
    let tg_pole_mhz = pole / 1e6
  end
  let gate_level = gate_level + 0.01
end
echo "tg_pole_mhz = $&tg_pole_mhz"
.endc
.end
