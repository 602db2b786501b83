* One loop with two Tian break points, g after the output resistance and ctrl after the first stage

G1 n1 0 vb 0 1m              ; inverting, 59 dB with R1 || R2
R1 n1 0 1Meg
C1 n1 0 159.155p             ; dominant pole near 1.1 kHz
Vctrl n1 nc dc 0 ac 0
Ictrl 0 nc dc 0 ac 0
R2 nc 0 10Meg                ; finite load on the ctrl break
E1 e 0 nc 0 1
Ro e va 1k                   ; finite drive on the g break
Vg va vb dc 0 ac 0
Ig 0 vb dc 0 ac 0
Ri vb 0 1Meg
Ci vb 0 159p                 ; second pole near 1 MHz

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter Vg acmag=1
ac dec 50 10 1g
alter Vg acmag=0
alter Ig acmag=1
ac dec 50 10 1g
alter Ig acmag=0
let va1 = ac1.v(va)
let vb1 = ac1.v(vb)
let ip1 = ac1.i(vg)
let va2 = ac2.v(va)
let vb2 = ac2.v(vb)
let ip2 = ac2.i(vg)
wrdata point_1/loop_g.txt va1 vb1 ip1 va2 vb2 ip2

alter Vctrl acmag=1
ac dec 50 10 1g
alter Vctrl acmag=0
alter Ictrl acmag=1
ac dec 50 10 1g
let va1 = ac3.v(n1)
let vb1 = ac3.v(nc)
let ip1 = ac3.i(vctrl)
let va2 = ac4.v(n1)
let vb2 = ac4.v(nc)
let ip2 = ac4.i(vctrl)
wrdata point_1/loop_ctrl.txt va1 vb1 ip1 va2 vb2 ip2
.endc
.end
