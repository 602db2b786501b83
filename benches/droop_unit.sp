farthing-rail droop detector alone: quadratic droop of VOUT as the load ramp gives into 50 pF

.include ../ip/ldo_droop.spice

.param rate={5e12 + 4.5e13*(1 - retention)}
VIN vin 0 {vdd}
IBS vin nb 10n
XMREF nb nb 0 0 sg13_lv_nmos w=1u l=4u
* The droop starts after 20 us of settling, and VOUT turns up at 1 V/us after 200 ns,
* so that the end of the pulse shows as well.
BVOUT vout 0 V={0.9 - rate*pow(min(max(time - 20u, 0), 200n), 2) + 1e6*max(time - 20.2u, 0)}
VG g 0 0.6
XDROOP vin 0 vout g nb droop ldo_droop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(droop) i(vg) v(xdroop.d1) v(xdroop.s) v(xdroop.d2) v(vout)
tran 1n 20.6u 0 2n
wrdata droop_unit.txt v(droop) i(vg) v(xdroop.d1) v(xdroop.s) v(xdroop.d2) v(vout)
.endc
.end
