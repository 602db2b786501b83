farthing-rail loop gain: Tian's double injection at G and at VCTRL, five loads

.include fixture.spice
.include ../ip/ldo_core.spice

* ldo_core with the two probes in place
.subckt loop_core VIN VSS VOUT VREF IBIAS EN RANGE GATE_SW GA GB CA CB
XBIAS VIN VSS IBIAS ENA ENB NB PB VBC2 ldo_bias
XEA VIN VSS VOUT VREF CA IBIAS NB ADB PB ENA ENB READY RB SU SUB ldo_ea
XFVF VIN VSS VOUT CB GA GB F ADB IBIAS NB PB VBC2 ENA ENB READY RB SU SUB GOOD VREF ldo_fvf
XDYN VIN VSS VOUT F GA NB ENA SU SUB ldo_dynbias
XDROOP VIN VSS VOUT GA NB DROOP ldo_droop
XRANGE VIN VSS VOUT EN RANGE READY GB GATE_SW ENA ENB DROOP GOOD ldo_range
XPASS VIN VOUT GB GATE_SW ADB ldo_pass_unit
CWG GB VSS 30f
CWV VOUT VSS 60f
CWI VIN VSS 60f
CWF F VSS 5f
CWVCTRL CB VSS 5f
CWNB NB VSS 5f
CWPB PB VSS 5f
CWVBC2 VBC2 VSS 5f
CWADB ADB VSS 5f
CWENA ENA VSS 5f
CWENB ENB VSS 5f
CWDROOP DROOP VSS 5f
CWGOOD GOOD VSS 5f
.ends

.subckt loop_top VIN VSS VOUT VREF IBIAS EN RANGE GA GB CA CB
XCORE VIN VSS VOUT VREF IBIAS EN RANGE GATE_SW GA GB CA CB loop_core
XSEG1 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG2 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG3 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG4 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG5 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG6 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG7 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG8 VIN VSS VOUT GATE_SW ldo_pass_seg
XSEG9 VIN VSS VOUT GATE_SW ldo_pass_seg
.ends

XLOOP vin 0 vout_loop vref ibias_pin en range ga gb ca cb loop_top
XCLL vout_loop 0 cap_cmim w=182.6u l=182.6u
VPG ga gb dc 0 ac 0
IPG 0 gb dc 0 ac 0
VPC ca cb dc 0 ac 0
IPC 0 cb dc 0 ac 0

.param full={5m - 4.5m*retention}
.param point=1
.param share={point == 1 ? 0 : point == 2 ? 0.003 : point == 3 ? 0.03 : point == 4 ? 0.3 : 1}
VEN en_source 0 {vdd}
REN en_source en 10k
BRANGE range_source 0 V={retention}*v(vout_loop)
RRANGE range_source range 10k
ILOADL vout_loop 0 {iload_min + share*(full - iload_min)}



.nodeset v(vout_loop)=0.9 v(xloop.xcore.ready)={vdd} v(xloop.xcore.rb)=0 v(xloop.xcore.su)=0 v(xloop.xcore.sub)={vdd}
.nodeset v(xloop.xcore.xea.ve)=0.9 v(cb)=0.7 v(gb)={vdd-0.2} v(xloop.xcore.f)=0.4
.nodeset v(xloop.xcore.xea.tail)=0.75 v(xloop.xcore.xea.x1)={vdd-0.25}
.nodeset v(xloop.xcore.xdyn.vd)={vdd-0.3} v(xloop.xcore.xdyn.vdr)={vdd-0.3}
.nodeset v(xloop.xcore.xdyn.xd)=0 v(xloop.xcore.xdyn.xdb)={vdd} v(xloop.xcore.xfvf.xs)=0 v(xloop.xcore.xfvf.pr)={vdd}
.nodeset v(xloop.xcore.xrange.shift_retain)={retention*vdd} v(xloop.xcore.xrange.shift_active)={vdd-retention*vdd}
.nodeset v(xloop.xcore.xrange.retain)={retention*vdd} v(xloop.xcore.xrange.retain_bar)={vdd-retention*vdd}
.nodeset v(xloop.xcore.xrange.join)={vdd-retention*vdd} v(xloop.xcore.xrange.join_bar)={retention*vdd}
.nodeset v(xloop.xcore.xrange.latch)={vdd-retention*vdd} v(xloop.xcore.xrange.latch_bar)={retention*vdd} v(xloop.gate_sw)={retention*vdd+(1-retention)*(vdd-0.2)}
.nodeset v(xloop.xcore.xrange.forced)=0 v(xloop.xcore.xrange.forced_bar)={vdd} v(xloop.xcore.xrange.good_bar)=0 v(xloop.xcore.good)=0.9
.nodeset v(xloop.xcore.xrange.pull)=0 v(xloop.xcore.xrange.pull_bar)={vdd} v(xloop.xcore.xrange.pull_mid)=0 v(xloop.xcore.xrange.settled)=0 v(xloop.xcore.xrange.stop_ref)={vdd}
.nodeset v(gb)={vdd-0.14-0.06*ln(1+share/3e-4)}

.control
set num_threads=1
* The fallback transient operating point runs 300 us with 1 us steps, long enough for VE and
* MD's gate to settle, because DC Newton does not always converge in retention at high load.
optran 1 0 0 1u 300u 0
set wr_singlescale
set wr_vecnames
foreach point 1 2 3 4 5
  alterparam point = $point
  reset
  op
  echo "point $point vout $&v(vout_loop) g $&v(ga)"
  alter @vpg[acmag] = 1
  ac dec 20 1 100meg
  set first = $curplot
  alter @vpg[acmag] = 0
  alter @ipg[acmag] = 1
  ac dec 20 1 100meg
  let va1 = {$first}.v(ga)
  let vb1 = {$first}.v(gb)
  let ip1 = {$first}.i(vpg)
  let va2 = v(ga)
  let vb2 = v(gb)
  let ip2 = i(vpg)
  wrdata loop_g_{$point}.txt va1 vb1 ip1 va2 vb2 ip2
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
  let va2 = v(ca)
  let vb2 = v(cb)
  let ip2 = i(vpc)
  wrdata loop_ctrl_{$point}.txt va1 vb1 ip1 va2 vb2 ip2
  alter @ipc[acmag] = 0
end
.endc
.end
