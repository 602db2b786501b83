* farthing-rail operating point hints for benches that start enabled
.nodeset v(vout)=0.9 v(xdut.xcore.ready)={vdd} v(xdut.xcore.rb)=0 v(xdut.xcore.su)=0 v(xdut.xcore.sub)={vdd}
.nodeset v(xdut.xcore.xea.ve)=0.9 v(xdut.xcore.vctrl)=0.7 v(xdut.xcore.g)={vdd-0.2} v(xdut.xcore.f)=0.4
.nodeset v(xdut.xcore.xea.tail)=0.75 v(xdut.xcore.xea.x1)={vdd-0.25}
.nodeset v(xdut.xcore.xdyn.vd)={vdd-0.3} v(xdut.xcore.xdyn.vdr)={vdd-0.3}
.nodeset v(xdut.xcore.xrange.shift_retain)={retention*vdd} v(xdut.xcore.xrange.shift_active)={vdd-retention*vdd}
.nodeset v(xdut.xcore.xrange.retain)={retention*vdd} v(xdut.xcore.xrange.retain_bar)={vdd-retention*vdd}
.nodeset v(xdut.xcore.xrange.join)={vdd-retention*vdd} v(xdut.xcore.xrange.join_bar)={retention*vdd}
.nodeset v(xdut.xcore.xrange.latch)={vdd-retention*vdd} v(xdut.xcore.xrange.latch_bar)={retention*vdd} v(xdut.gate_sw)={retention*vdd+(1-retention)*(vdd-0.2)}
.nodeset v(xdut.xcore.xrange.pull)=0 v(xdut.xcore.xrange.pull_bar)={vdd} v(xdut.xcore.xrange.pull_mid)=0 v(xdut.xcore.xrange.settled)=0 v(xdut.xcore.xrange.stop_ref)={vdd}
.nodeset v(xdut.xcore.xdyn.xd)=0 v(xdut.xcore.xdyn.xdb)={vdd} v(xdut.xcore.xfvf.xs)=0 v(xdut.xcore.xfvf.pr)={vdd}
* The forced latch is held through the operating point, since gmin stepping finds its metastable point.
.ic v(xdut.xcore.xrange.forced)=0 v(xdut.xcore.xrange.forced_bar)={vdd}
.nodeset v(xdut.xcore.xrange.good_bar)=0 v(xdut.xcore.good)=0.9
