farthing-rail loop gain: Tian's double injection at G and at VCTRL, from a settled regulator

.include fixture.spice
.include loop_circuit.spice
.include settled.spice
.include settled_nodeset.spice

* EN and the load sit where the settling run left them, and every node is set to that run's end
.param share=0
VEN en_source 0 {vdd}
VRAMP ramp 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC Newton starts from the nodesets, and no stepping or transient may stand in for it, so an
* .ac either linearises the settled state or the run fails.
optran 1 0 0 0 1m 0

alter @vpg[acmag] = 1
ac dec 20 1 100meg
set first = $curplot
alter @vpg[acmag] = 0
alter @ipg[acmag] = 1
ac dec 20 1 100meg
let va1 = {$first}.v(ga)
let vb1 = {$first}.v(gb)
let ip1 = {$first}.i(vpg)
let vout1 = {$first}.v(op_vout)
let ready1 = {$first}.v(op_ready)
let retain1 = {$first}.v(op_retain)
let va2 = v(ga)
let vb2 = v(gb)
let ip2 = i(vpg)
let vout2 = v(op_vout)
let ready2 = v(op_ready)
let retain2 = v(op_retain)
wrdata loop_g.txt va1 vb1 ip1 va2 vb2 ip2
wrdata op_g.txt vout1 ready1 retain1 vout2 ready2 retain2
alter @ipg[acmag] = 0

alter @vpc[acmag] = 1
ac dec 20 1 100meg
set first = $curplot
alter @vpc[acmag] = 0
alter @ipc[acmag] = 1
ac dec 20 1 100meg
let va1 = {$first}.v(ca)
let vb1 = {$first}.v(cb)
let ip1 = {$first}.i(vpc)
let vout1 = {$first}.v(op_vout)
let ready1 = {$first}.v(op_ready)
let retain1 = {$first}.v(op_retain)
let va2 = v(ca)
let vb2 = v(cb)
let ip2 = i(vpc)
let vout2 = v(op_vout)
let ready2 = v(op_ready)
let retain2 = v(op_retain)
wrdata loop_ctrl.txt va1 vb1 ip1 va2 vb2 ip2
wrdata op_ctrl.txt vout1 ready1 retain1 vout2 ready2 retain2
.endc
.end
