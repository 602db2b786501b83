farthing-rail settling run: EN rises, the load climbs to the bench's share and VOUT settles

.include fixture.spice
.include dut.spice
.include settled.spice

* The share of the full load and the range come from the bench's own deck.
VEN en_source 0 pwl(0 0 5u 0 5.1u {vdd})

* The load climbs to its share on the load-regulation bench's staircase, each level reached in
* 20 us and held for 60 us. A steady climb from the minimum load keeps VOUT low until the
* low-VOUT latch forces the active range in retention, where the holds let VOUT come back.
VSTAIRS stairs 0 pwl(0 0 400u 0 420u 0.002 480u 0.002 500u 0.01 560u 0.01 580u 0.03 640u 0.03
+ 660u 0.1 720u 0.1 740u 0.3 800u 0.3 820u 0.6 880u 0.6 900u 1)
BRAMP ramp 0 V=min(1, v(stairs)/max(v(share), 1e-9))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(asked) v(vout) v(xdut.xcore.ready) v(xdut.xcore.xrange.retain) v(xdut.xcore.xea.ve)
tran 1u 1200u 0 1u
wrdata settle.txt v(vin) v(asked) v(vout) v(xdut.xcore.ready) v(xdut.xcore.xrange.retain) v(xdut.xcore.xea.ve)
wrnodev settle_nodes.txt
.endc
.end
