* farthing-rail EN, RANGE and load of the benches that settle before their analysis

.param full={5m - 4.5m*retention}
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout)
RRANGE range_source range 10k
VASKED asked 0 {retention}
RASKED asked 0 1meg

* The minimum load is a resistor, since a current sink would pull the disabled output below
* ground. The rest of the bench's load is v(share) x v(ramp) of the range's full load.
VSENSE vout load 0
RLOADMIN load 0 {0.9/iload_min}
VSHARE share 0 dc {share}
BLOAD load 0 I=({full}-{iload_min})*v(share)*v(ramp)

* Each .ac linearises where its own operating point lies, and these sources carry that point
* into the .ac results. v(acunit) is 0 at DC, so the copies draw nothing and feed nothing back.
VACUNIT acunit 0 dc 0 ac 1
BOPVOUT op_vout 0 V=v(vout)*v(acunit)
BOPREADY op_ready 0 V=v(xdut.xcore.ready)*v(acunit)
BOPRETAIN op_retain 0 V=v(xdut.xcore.xrange.retain)*v(acunit)
