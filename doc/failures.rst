Design failures
===============

Each entry is a failure met while bringing up the first whole regulator at
the typical corner, with its cause and the fix that went in. All of them were
seen in schematic simulations with the kit's models.

Reference cascode that did not fit
----------------------------------
The first bias reference tied the mirror gate to the top of a cascode. At
10 nA the lv NMOS needs only about 0.15 V of VGS, so there was no room for a
cascode below that gate. We went to a plain stacked-diode reference, with the
IBIAS pin as the cascode gate line, and cascode only the sinks whose drains
sit high.

Error amplifier inputs swapped
------------------------------
VOUT was on the mirror's diode side, so VE rose with VOUT. Since VOUT follows
VE through the FVF, that closed a positive feedback loop, and VOUT ran up to
VIN. VOUT now drives the output-side input device.

NMOS leakage at zero gate voltage
---------------------------------
The lv NMOS leaks about 2.3 nA per square at VGS = 0 (tt, 27 C). A 20:1
mirror from MD's excess current leaked about 200 nA into the fold at idle.
MC1 was then forced to 22 nA, which switched on the release pull-up as well.
Every mirror whose gate idles at zero now has a W/L of a half or less. The
strong boost onto G goes through a PMOS switch, and the release pull-up's
mirror has a fixed 2 nA source that absorbs the idle leakage before any
current reaches G.

VCTRL shifter mismatch
----------------------
The first VCTRL shifter was a PMOS replica diode fed from VE, with a PMOS
source into VE and an NMOS sink below VCTRL. The two currents differed by
about 2 nA, which is the whole tail current of the EA, so the EA railed and
VOUT sat 30 mV low. The shifter is now an NMOS source follower whose gate is
the only thing on VE.

Adaptive gate line left open
----------------------------
The adaptive mirror's gate line had two names, ADB inside the FVF block and
NA at its port, and only ADB was connected. Every adaptive copy sat on a
floating gate. ADB is now the one adaptive gate line.

VCTRL high at enable
--------------------
While EN was low, VCTRL floated up to about 1 V. After enable only the
follower's 2.5 nA sink could pull it down, so the start-up detector tripped
late and VOUT overshot to 1.04 V. VCTRL is now held at ground while the
regulator is disabled.

MD's gate pushed above VIN at start-up
--------------------------------------
The VOUT ramp coupled through Cc and lifted MD's gate and its bias replica to
1.45 V. The 6 nA replica took over 60 us to bring them back, and MD stayed
off through the first droop after start-up. During start-up a second replica,
ten times stronger at the same current density, now holds the node. It is
switched off together with the preset, so MD's gate does not jump at the
release.

Bang-bang release pull-up
-------------------------
A release pull-up switched fully on by an inverter drove G to VIN and left it
there. The fold then had only 5 nA to bring G back, so VOUT sagged 100 mV
after start-up. The release pull-up is now proportional, twenty times MC1's
excess over three times its expected current.

Adaptive split inverted at load
-------------------------------
The fold sink was planned at 0.1 of the replica current and G's load at 0.08.
At 1 mA, drain-voltage effects made them 0.077 and 0.092. MC1 was then cut
off and VOUT collapsed above about 150 uA. The fold sink now takes about 0.15
and G's load about 0.055, so mirror errors can't starve MC1.

Undershoot limited by the fold cascode
--------------------------------------
The active-range step undershot by 411 mV. MD's boost pulled F to ground
within 100 ns, but MC2, with 0.3 V of gate drive, passed only about a
microamp onto G. MC2 is now 10/0.3 um with its gate near 0.45 V, MD is a
quarter of the area at the same W/L, and MD's excess also drives a PMOS switch
straight onto G. The undershoot fell to 269 mV.

Boost threshold too low
-----------------------
With MD's excess counted from 1.5 times its idle current, the MD path and the
loop formed a relaxation oscillator at the minimum load, with a period of
about 35 us and 80 mV of swing. The threshold is back at twice the idle
current, where the ringing dies out in two cycles.

Time step collapse at the start-up release
------------------------------------------
The full-load start-up stopped with "timestep too small" as the READY latch
regenerated, because its nodes carried no capacitance. We added the estimated
wire load of the control nodes (2 to 5 fF), and the run completes.

Time step collapse at the VE preset switch
------------------------------------------
With the fold sink trimmed to 13 nA, the full-load start-up again stopped
with "timestep too small" at node VREF, at the READY release. The preset
switch between VE and VREF was a minimum-length transmission gate driven by
the regenerating latch, and its channel charge was dumped into VREF's 1 pF.
The switch devices are now 1 um long, and the run completes.

Rail-to-rail boost oscillates
-----------------------------
We tried a second, smaller MD whose own threshold node drives the switch onto
G, so that the switch would fire earlier in a step. Driven rail to rail, the
switch kept pulling G after VOUT had recovered, and the loop oscillated after
the release with VOUT near 1.1 V. We went back to one MD whose excess node
feeds both the mirror into the fold and the switch.

False operating points from the transient fallback
--------------------------------------------------
Benches that started from an operating point sometimes began far from
regulation (VOUT at 0.67 V at ss_cold, 1.24 V in retention), and a load step
then read as a 839 mV undershoot. DC Newton had failed, and ngspice's
transient fallback stops after 10 us, long before VE or MD's gate settles.
With gmin lowered to 1e-15 the DC solution converges in most benches. Every
bench that starts enabled now gives hints for the latches, the boost nodes
and the range state. The load-regulation bench climbs through its points in
one transient instead of resetting at each point, and the mismatch bench
powers up before it draws 5 mA. The loop bench, which needs a true operating
point for its .ac runs, lets the fallback run for 300 us. At ss_cold in the
active range it still fails at the two highest loads, and that row stays on
the pending list.

Time step collapse at the start-up release
------------------------------------------
At some corners and mismatch samples the transient stops with "timestep too
small" at node VREF, just as the READY latch regenerates. More wire load on
the latch and the control lines fixed the cases at tt. Making the VE preset
switch weaker, isolating VREF from it, switching the EA's tail off until
READY, trapezoidal integration and a looser reltol did not fix the rest. The
runs that hit it are listed on the pending list.

Range block, retention entry
----------------------------
Switching the gates of the retention pull-up stack kicked GATE_SW down by
47 mV on entering retention. The pull-up is now an always-on stack with a
short switch in series.

Range block, fold stand-in in the unit bench
--------------------------------------------
A plain 100 MOhm source on G, with the 4 pF Miller capacitor, let the VOUT
ramps of the unit bench push G far above VIN for hundreds of microseconds.
The unit bench now drives G from a current-limited stand-in of the fold.

VE preset tied the EA's output to its own input
-----------------------------------------------
The first preset joined VE to VREF through a switch until READY. VREF also
drives the EA's non-inverting input, so while the switch was half open the
EA's output fed its own input with gain. With a slower READY edge VE was
dragged by 80 mV and the slow EA took 200 us to recover. Until READY the
EA's inverting input is now VE itself, which makes it a unity follower, and
VE is joined to VREF only while the regulator is disabled.

MD above its threshold at ff
----------------------------
With MD's excess counted from twice its idle current, MD already passed that
threshold at ff and 27 C. The mirror into the fold then carried 15 nA at the
minimum load, MC1 ran at 17 nA, and the loop read a negative phase margin
there. The threshold is now three times the idle current.

Start-up read from a drifting VOUT
----------------------------------
The start-up bench ran 360 us and took VOUT's mean over the last 2% of the
run as its final value. At ss and 0 C VOUT was still 1.005 V there and
falling, so the row read 260 us and was called met, while VOUT reached 2% of
its settled 0.906 V only 1035 us after enable. The bench now runs 1.5 ms, and
the measurement refuses a run whose VOUT still moves by more than 3 mV over
its last 100 us or settles outside the VOUT window. Start-up is then judged
against the settled value. The same run gives 799 us at ss and 70 C and
312 us at tt.

Droop detector firing at idle
-----------------------------
The first detector's load was a quarter of the intended current, so MCG's
sink beat it and D1 sat low. DROOP pulled G at idle and VOUT sat at 1.1 V.
The load is now sized from its diode's current density, not its width alone.

Droop detector latched in a mismatch sample
-------------------------------------------
With the load only 15% above the sink, one of three ss_cold samples fired as
VOUT came down from the release overshoot and stayed on, pulling 28 uA from
G until the end of the run. The load is now half again the sink. That costs
about 10 mV of retention undershoot.

Detector reset that cut the pulse short
---------------------------------------
A PMOS from VIN to D1, switched on by the pulse, shortened the overshoot
that follows firing, but it ended the pulse while VOUT was still low, and S
had already been restored, so the detector did not fire again. Retention
undershoot rose from 140 to 155 mV and more. We left it out.

Wake join that closed at once
-----------------------------
The first fast join set its latch the moment the pull started. The settled
detector was released together with the pull, while the pull device's gate
still had to fall from VIN before it conducted, so the detector read the
empty pull node as settled and the switch closed with GATE_SW 260 mV above G.
The detector's pull-up now goes through a PMOS on the pull device's gate
line, so it opens only with the pull device.


Start-up preset at VREF missed the corners
------------------------------------------
With VE preset at VREF and the EA a unity follower until READY, the NMOS
follower's VGS and MC1's VSG differed by about 100 mV at ss. After READY the
1 to 2 nA tail moved VE at a fraction of a mV/us, and VOUT reached 2% of its
settled value 1029 us after enable at ss_cold. Until READY the EA now closes
through a replica of the follower and MC1, with a 25 nA boost on its tail.
VE lands within a few mV of its settled value at READY, and the same case
takes 319 us.

Time step collapse at the READY latch, still open
-------------------------------------------------
With the replica preset, 25 of the 30 mismatch samples at ss_cold stop with
"timestep too small" at node VREF, against 10 before. In sample 1 it happens
while RB falls and READY is still low, so neither the boost tail nor the
input switch has moved yet. More capacitance on the EA's inverting input,
on its tail, on VE and on the replica nodes did not move it, and driving the
input switches from a local inverter of READY instead of RB only moved it to
the READY edge. A stiff VREF, as a diagnostic, stopped at the enable edge
instead. An RC of 1 MOhm and 100 fF between VREF and the input gate let
sample 1 pass the RB edge but not the READY edge, and 26 of 30 samples still
stopped. With the input gate behind that RC and the VE preset switch removed,
so that nothing but the filter resistor touched VREF, the run still stopped
at the enable edge naming VREF. So VREF is only the node ngspice names, and
the stiff event lies elsewhere, on the latch and enable edges. We have not
found the cause, and the filter is not kept.

Enabled operating point lost with the new join latch
----------------------------------------------------
Once the range block's join latch and pull went in, DC Newton no longer
found the enabled operating point at ss and 0 C in the active range, and
ngspice's transient fallback started VOUT at 0.29 V. The step bench then read
no figure and the load-regulation bench read 220 mV. Hints for the latch, the
pull nodes and the detector's stages did not help, and neither did a 200 us
fallback transient with 1 us steps. The step and load-regulation benches now
start from EN, with a resistor as the minimum load, and settle for 400 us
before their first event, so they no longer depend on a DC solution of the
enabled regulator. The loop bench still needs one.

Time step collapse at node VREF after the merge
-----------------------------------------------
With the replica preset, the droop detector and the new range block
together, the collapse named at node VREF stops start-up runs at ss and 0 C
at both loads, the full-load start-up at ss and 70 C, and the start-up with
RANGE pulled up at three corners. Removing the switches that hold VE at VREF
while disabled let three of four such runs at ss finish, but not the
minimum-load start-up at ss and 0 C, so VREF, now joined only to the EA's
input gate, is just the node ngspice names. The stiff event sits on the READY
latch, the EA's tail boost or the enable edges. It is not fixed yet.


Time step collapse: VREF was only the first node in the list
--------------------------------------------------------------
ngspice names the first node of the netlist that has not converged, and in
our benches that is VREF. With the fixture's lines moved below the
regulator, the same run named ibias_pin instead. The failures came at fast
events, and any small change moved them (a device removed, gmin, KLU, the
integration method), which is what hid the cause. We first put them down to
ngspice restarting the kit's OSDI transistors from a failed iterate, capped
the time step of the long benches and gave the local nodes 5 fF of estimated
wire load. That let most runs finish, but four mismatch samples, the start-up
with RANGE pulled up at ff_hot and two load-regulation runs at the mixed
corners still stopped. The restart was not the cause (see the next note).

Time step collapse: tolerances too loose for nanoamp currents
-------------------------------------------------------------
ngspice's default absolute tolerances are 1 pA and 10 fC. Our control nodes
carry 5 to 30 fF and their currents are a few nA, so 10 fC is a volt on such
a node, and Newton could accept a step whose charge was still wrong by that
much. The next step then failed and the step size collapsed. With
abstol=1e-15 and chgtol=1e-17 in the configuration's options all 30
mismatch samples and the ff_hot start-up with RANGE pulled up finish. Runs
that finished before keep their figures within about 2 % (the idle current
at tt and 1.32 V is 118.5 nA either way, and the transistors' active
undershoot at tt is 210.6 against 208.2 mV; doc/design.rst, Simulation
notes). The block simulations of the model
keep ngspice's default abstol in their DC sweeps, since with the new value
the pass device's sweeps ran past the deck's time limit and the fold's sweep
stopped at a point that did not converge. The step caps stay in the long
benches, because the recorded figures were made with them.

Retention taken again after a droop
-----------------------------------
With DROOP clearing the level shifter only for its pulse, a 500 uA step in
retention at ss_cold woke the regulator, VOUT overshot to 1.03 V, the
shifter returned to retention, and VOUT sagged until the detector fired
again, about once a microsecond. A latch set by DROOP or a low VOUT now holds
the active range until RANGE is released.

VOUT good from a second replica on VCTRL
----------------------------------------
Our first low-VOUT detector was its own copy of MC1, 20 um wide, on VCTRL.
Its gate capacitance to VOUT made VCTRL follow a droop, and the active
undershoot at ss_cold went from 217 to 382 mV. The detector now reads the
start-up detector's existing copy, with a weak sink added on DET.


Start-up overshoot from the ramp's momentum
-------------------------------------------
The start-up pull-down on G ran at full strength until READY. G rides up
with VOUT through Cm, so the ramp went on after the pull-down stopped until
G had moved by the pass device's VSG step from the ramp current to the load,
some 60 mV at the minimum load. With the detector's own lag, VOUT passed the
target by 65 to 115 mV. The release pull-up then took G to VIN, G came back
on a few nA of fold current, VOUT sagged 60 to 80 mV below the target, and
the EA integrated the sag into a slow ring (456 us at tt). Cutting the strong
part early with a second comparator did not help, because a comparator at
half a nanoamp lags some 70 to 90 mV on a 10 mV/us ramp. The pull-down is now
steered away by an NMOS pair that compares VOUT with VREF, so the ramp slows
over its last 100 mV.

Steered pull-down with no headroom
----------------------------------
The first steering pair was PMOS, with its tail from VIN. At ss and 1.08 V
the tail ran out of headroom once VOUT passed about 0.75 V, so the ramp
slowed far too early. The NMOS pair that replaced it first pulled G straight
from the VREF side, whose tail node sits near 0.55 V. At ss and full load G
must reach about 0.2 V, so VOUT stopped at 0.61 to 0.64 V. The VREF side's
current now reaches G through two mirrors.

Wide PMOS in one finger
-----------------------
A 40 um and an 80 um copy of MC1 on the replica follower, meant to cut the
pull-down early, never tripped. The kit's PMOS model does not scale one
finger past about 10 um (a 40 um finger carries less than a tenth of a 10 um
one at the same bias). Wide devices are now drawn with ng. The 80 um copy in
fingers then worked, but its gate capacitance to VOUT dragged the replica
follower up by 0.25 V and spoiled the EA's preset, so we dropped the approach.

VOUT-good inverter powered from VOUT
------------------------------------
We first powered the inverter on DET from VOUT, so that a good level drew
nothing. In the start-up with RANGE pulled up at ss_hot and 5 mA, VOUT
collapsed to 0.345 V in retention, good_bar could rise only to that level,
and the latch was never set, so VOUT stayed there until RANGE fell. The
inverter now runs from VIN with two long PMOS in series, and the same run
settles in 205 us.

Droop detector load ratio spread over the corners
-------------------------------------------------
The detector's load gate PL took its 2.5 nA from a 0.25 um wide NMOS on NB.
Narrow lv NMOS carry more than their share at ff, so the load ran 1.43 times
the stage's sink at ss_cold and 2.9 times at ff_hot. The stage then needed
about 30 mV more droop at ff before D1 moved, and the detector fired 25 ns
later there than at ss. PL now comes from a whole 1 um NB unit at 10 nA, and
the load sits at 1.55 to 1.9 times a 15 nA sink over the corners (unit
bench, benches/droop_unit.sp).

Droop detector pulse that outlasted the droop
---------------------------------------------
To fire earlier we replaced the first inverter's NMOS by a 20 nA sink from
NB, so that D1 only had to fall a subthreshold VSG below VIN, and doubled
the coupling capacitor. It fired 25 to 40 ns earlier on the unit bench, but
in the step bench at ss_hot in retention the regulator oscillated, with
200 fF as with 400 fF, at about 2.3 MHz between 0.80 and 1.07 V, the
detector firing once a cycle. D1 fell
all the way to S, and it came back only on the load's 25 nA, then D2 on the
sink's 20 nA, so the pull on G outlasted the droop by some 250 ns. S was not
restored either, since MCG can only restore it with current that D1
supplies. The second stage is an inverter again, its NMOS weakened by a long
series device rather than a long gate on D1, and an NMOS follower from PL
now holds D1 a little below the trip point, so MCG restores S with
microamps and the pulse ends 33 to 112 ns after VOUT turns. The coupling
capacitor is back at 200 fF, since 400 fF halved the droop rate that fires
the detector.

MD's boost switched by the detector's pulse
-------------------------------------------
Our first try also let DROOP pull XDB low, which switches MD's boost onto G.
Together with the long pulse above it took VOUT from 0.81 to 1.07 V within
150 ns of firing at ss_hot in retention, and the detector then fired on
every fall. The same oscillation came without the boost, so the long pulse
was the cause, but the boost only adds to it. We took the boost switch out
again while we fixed the pulse.

Time step collapse on a small source node
-----------------------------------------
The series NMOS under the first inverter left a node with 0.5 fF on it, and
the tt step run in retention stopped with a collapsed time step 98 ns into
the ramp, before the detector had fired. With the usual 5 fF of wire load on
that node the same run finished.

Phase margin lost to the EA at ff
---------------------------------
At ff_room the loop bench gave 35.9 degrees in retention and 42.1 in the
active range, both at the minimum load. The EA's fixed tail was one
0.15/10 um NMOS on NB, and narrow, long lv NMOS do not follow W/L against
the 1/4 um reference. That device carried 2.3 nA at tt, 5.2 nA at ff and
1 nA at ss, so at ff the EA crossed over at 2.9 kHz, next to the FVF's
5 kHz, and its pole-zero doublet took about 30 degrees. The tail is now four
1/4 um bias units in series, 2.3 to 2.9 nA at all five corners. Eight in
series, 1.2 nA, gave 53 degrees, but the EA then had not finished trimming
VOUT after start-up when the step bench stepped the load, and the retention
undershoot at ff_room grew from 134 to 153 mV.

Fold collapse at ff and 70 C at full load
-----------------------------------------
At ff_hot and 5 mA the margin was 41.2 degrees. VBC2 falls to 0.10 V
there, and MC2 needs 66 mV of VGS for its 400 nA, so F sits at 37 mV and
the fold sinks leave saturation. MC1 then carries 44 nA instead of about
500 nA, and the FVF crosses over at 35 kHz, next to the EA's 27 kHz, since
the EA's adaptive tail still follows the load. MC2 at 40 um held F near
0.11 V and MC1 near 480 nA, but it raised F at idle by 70 mV, and the
retention step at ff_room then went from 134 to 153 mV. We kept MC2 at
10 um and made the adaptive tail two of its old devices in series, about
half its old current, which gives 51.7 degrees there. Four in series gave
62 degrees, but the EA then helped less during a step, and the retention
undershoot at ff_room rose from 134 to 142 mV.
The low VBC2 itself comes from the bias block's diode stack and is still
there.

Forced latch metastable in the operating point
----------------------------------------------
The first full run with the forced latch read 9.8 uA of idle current at tt
in retention at 1.32 V. Gmin stepping had found the latch's metastable
point, both sides at 0.52 V, and a transient from there stays put. Nodesets
did not move it. Benches that start enabled now hold forced low through the
operating point with .ic, which ngspice releases when the transient starts.


Model release pull-up fitted against the clamped MC1
----------------------------------------------------
With G held by a source in the fold's block simulation, MC1's current
cannot pass the fold's sink, so it flattens near 20 nA above 0.95 V while
the release pull-up keeps growing. A straight line of the pull-up against
that current gave a gain of 1135 instead of about ten. The pull-up is
driven by MC1's copy XMSR, which is not clamped, so the fit now takes
MC1's exponential from below half the sink and extrapolates it.

Model fold without MC2's limit
------------------------------
The first model read the fold's share with F held at 0.4 V, so it passed
tens of microamps at every corner. At ff_hot the model's VOUT recovered to
0.78 V after the first pulse while the transistors slid to 0.665 V by the
end of the ramp, an error of 22.8 %. MC2 can pass only about 1 uA there,
since VBC2 is 0.10 V (see "Fold collapse at ff and 70 C at full load").
A copy of MC2 on F now carries the fold's share in the block simulation,
and the model limits the fold to what it carried. The error at ff_hot
fell to about 14 %.

Model boost read at one level of G
----------------------------------
MBST's source is G itself, so its current falls as G falls. Read with G
held 0.35 V below VIN it gave 29 uA, where the step has G near 0.7 V and
MBST gives about 1 uA at ff_hot. The block simulation now sweeps G down
with the boost on and fits MBST's law against G.

Model detector trip read from D1's middle
-----------------------------------------
The model first took the trip current where D1 crossed the middle of its
swing and the delay from there to DROOP. In the ff_hot step D1 sat near
its middle for hundreds of nanoseconds during the slow part of the droop
without firing. The trip current and the delay are now the pair that
makes droops of 2 and 5 mV/ns fire at the same stage current.

Model excess path read only through MD
--------------------------------------
With MD drawn ten times too long (the planted fault) MD's excess never
reached the boost's turn-on in the block simulation, and the fit stopped
with no points to read. The devices from XD onwards are now copied into a
deck of their own and driven by a current ramp to 20 uA, so their laws are
read whatever MD gives.

Model line step drove G above VIN
---------------------------------
A VIN step of 240 mV in 1 us first lifted the model's VOUT by 3 V, since
the release pull-up went on pushing G past VIN. G's load and the pull-ups
are PMOS from VIN, and in weak inversion their current stops as the drain
reaches the source. The model now scales them by 1 - exp(-(VIN - G) / Vt),
and the pulls on G by the same factor of G.

Model detector release read from a held droop
---------------------------------------------
The model's pulse ends when the first stage's current falls back through
the trip. At tt the transistors' pulse lasts 59 ns against the model's
45 ns, so the model recovers from the first dip more slowly. A release
delay read from the detector block, where VOUT is held low after the
droop, came out at 318 ns at tt and 16 ns at ff_hot, since a held droop
keeps D1 near its trip. It lengthened the model's pulse to 350 ns at tt
and moved the error at ff_hot from 14.4 to 17 %, so we took it out. The
pulse's end depends on how fast VOUT comes back, which the model's first
stage alone does not carry.

Model detector pulse ended at its trip current
----------------------------------------------
Reading D1 in the detector block showed why the transistors' pulse is the
longer one. Once the first stage beats its load, D1 falls onto the clamp
and rides on it as a source follower, so it comes back past the second
stage's threshold only when the stage's current has fallen nearly to the
load's, about 25 nA at tt against a trip of 119 nA. The model now keeps
the pulse on until the stage's current falls below that release current,
read from the end of the fast droop's pulse in the block. At tt its pulse
runs from 52 to 108 ns against the transistors' 49 to 108 ns, and with
MD's boost cut the model's undershoot at tt is 234 mV, against 293 mV
before and the transistors' 207 mV.

False operating points in the loop bench
----------------------------------------
The loop bench took each .ac's operating point from DC Newton with hints,
then gmin and source stepping, then a 300 us transient from whatever iterate
those left. At ss_cold it landed with VOUT at 0.50 V at the minimum load in
both ranges, and every .ac ran its own fallback, so the two runs of one
probe could linearise two different states. A longer transient operating
point (ngspice's optran, 1.5 ms) carried from one load point to the next did
not work either. An op or .ac run leaves the simulator's state overwritten
with its own small-signal solution, so the next transient started from
nonsense (VOUT at -0.9 V after one .ac). A transient from every node at zero
stopped with a collapsed step at both loads we tried (the minimum load and
1.5 mA), and ran only at the full 5 mA that a mistyped load drew (next
note). The bench now settles each point in a transient of its own
from EN, writes the node voltages, and sets every node of the .ac deck to
them with .nodeset, with DC Newton alone allowed to find the point. Each
.ac's operating point is copied into its results and checked against the
settling run. Every corner and load point then has a regulating operating
point, and the margin at ss_cold is 51.5 degrees.

Loop bench load that ignored its share
--------------------------------------
The loop bench's load was written I={full - iload_min}*v(share)*v(ramp).
ngspice puts each parameter of a braced expression in parentheses on its
own, so the line became 5m - 100n*v(share)*v(ramp), and every point drew
the full 5 mA. It is now ({full}-{iload_min})*v(share)*v(ramp). No other
deck combines a braced expression with more terms in a B source.

Load climbs that forced the active range in the loop bench
-----------------------------------------------------------
The first settling runs ramped the load linearly from the minimum to the
point's share in 50 us. In retention at tt the climb to 500 uA (10 uA/us
from 100 nA) dipped VOUT to 0.81 V and the low-VOUT latch forced the active
range, so that point was refused. A load growing by a factor of e every
40 us held retention at tt and ss_cold, but at ff_room the climb to 15 uA
kept VOUT sinking for 250 us, and the latch forced the active range at
0.874 V, 26 mV low and still inside the window. The settling runs now climb
on the load-regulation bench's staircase, each level reached in 20 us and
held for 60 us, which the retention range survives at every corner. That a
steady climb from the minimum load leaves the retention range is the
weakness listed as retention_slew, and the latch's threshold inside the
window is listed as good_threshold.

Wake bench climbs that left retention
-------------------------------------
The wake bench climbed to 500 uA in retention in 50 us, and at tt and
ss_cold VOUT sank far enough for the low-VOUT latch to force the active
range before RANGE fell, so those runs gave no wake figure. A staircase of
seven levels, each reached in 10 us and held for 30 us, starting 80 us
after retention was entered, mended ss_cold but lost tt and ff_room,
because VOUT was still 47 mV low from the entry itself when the first
level came. Retention is now asked from the start and taken at READY, the
second entry comes 260 us before its climb, and both climbs use the
load-regulation bench's staircase (20 us to each level, 60 us held). Both
wakes then start from retention at every corner.

VOUT window read while VOUT was still settling
----------------------------------------------
The load-regulation bench held each of its eight points for 60 us and took
the mean of the last tenth as the point's level. Each 20 us load ramp dips
VOUT by 40 to 110 mV, the EA winds up during the dip, and VOUT then
overshoots by 10 to 20 mV and comes back with a time constant of about
100 us. So every point was read on that tail, and at tt in retention the
150 uA point read 37.4 mV against the 35 mV window. The bench now holds
each point until VOUT moves by less than 1 mV over 100 us at the slowest
corner, and the measurement refuses a point that still moves by more than
3 mV over its last 100 us. Settled, the worst error is 10.7 mV (ff_hot,
active), and the same tt retention run gives 4.5 mV. Each point's settling
time is printed as well, up to 443 us (ss_cold, retention, first step).

Planted fault hidden by the idle bench's own check
--------------------------------------------------
Once the idle bench took its operating point from a settling run, its first
version refused any run whose VOUT left the window. The planted fault that
drives the detector's pull from its second stage holds VOUT at 1.04 V and
draws tens of microamps, so iq_idle gave no value instead of failing, and
the fault check could not count it as caught. A bench's own figure must
still be printed where a fault breaks the state it is measured in. The idle
bench now prints the operating point's VOUT and whether READY is set in the
range asked for, and the rows idle_vout and idle_state judge them beside
iq_idle.

Range bench's retention copy read in its active range
-----------------------------------------------------
The range bench took its static currents from a plain operating point.
Nothing drives the forced latch of its retention copy there, and gmin
stepping found the latch's metastable point, 0.38 to 0.54 V on both sides,
at tt, ss_cold, ss_hot, ff_hot and nine crossings. The copy then drew
microamps and sat in the active range. The bench now holds every latch of
its stepped and steady copies with .ic, reads the static currents from the
transient, and refuses a run whose latches leave their rails. The retention
copy draws 3.2 nA at tt and 55.6 nA at ff_hot.

Regulator sequence whose wakes started from the active range
------------------------------------------------------------
In the whole-regulator sequence each wake at 500 uA came after a 500 uA
step in retention or a retention entry at 500 uA. Both fire the droop
detector at most corners, and a droop holds the active range until RANGE is
released, so the wakes started from the active range and the post withheld
their figures (dip_wake at every corner, dip_wake_again at four). The
sequence now releases RANGE at the minimum load after each of those events,
asks for retention again, waits 260 us and climbs to 500 uA on the
load-regulation bench's staircase before the wake. Both wakes then start
from retention at every corner and dip by 8 to 39 mV. The steps and the
loaded entry that fire the detector are still in the sequence and keep
their own rows.

Kit generator devices that fail the kit's deck
----------------------------------------------
Magic's sg13g2 device generator draws devices that the kit's KLayout deck
refuses on their own: gate pads too close to each other and to the
diffusion contacts (M1.b), metal pads under the minimum area (M1.d, M2.d),
and no well tie (LU.a). In ldo_pass_unit we join the gates with one bar,
leave out the gate vias, lengthen the metal1 on the small contacts and draw
an n-tap strip. In ldo_droop and ldo_dynbias every MOS is generated with
its gate contact moved out (gate_to_polycont 0.45), which clears M1.b on
devices of 0.3 um width or less and at 0.13 um length. In ldo_ea the same
option at 0.45 um broke the wiring of its gate taps, so its devices narrower
than 0.3 um now move the contact by 0.3 um, where the tap still lands on it,
and the kit's deck passes the cell.

Old layout outputs that stood in for new ones
---------------------------------------------
Magic paints over a .mag left in its folder, which once hid a short that the
script had already fixed, so make layout now removes the old .mag, .gds and
.ext files first. netgen exits 0 even when its script stops with an error,
and a report from an earlier run then let make lvs pass. It now removes each
cell's report and extracted netlist before the match and reads the report
afterwards. netgen also read a size written in a comment of the schematic
(at l=4u) as a second property, so the schematics are read from copies
without their comments and without the estimated wire loads.

Probes lost on the flat extraction
----------------------------------
The first extracted core came from signoff's own flat extraction, which
renames inner nets (xrange/retain becomes xrange_retain) and numbers the
devices. The benches' probes of v(xdut.xcore.xrange.retain) then named a
node that no device touched, and a B source on it made the settling run's
operating point singular at every corner. The device probes of MD and the
detector's pull were void as well. We extract hierarchically instead
(layout/pex.tcl) and write each generated device back under its schematic
instance name, with the inner nets that Magic passes up as ports named by
their schematic path (scripts/extracted_netlist.py). signoff takes that
netlist through the cell's extracted key after matching it to the schematic.

Droop detector slowed by its own wiring
---------------------------------------
On the first drawn core the retention undershoot at tt was 342 mV against
122 mV on the schematic, and the detector fired 208 ns after the ramp
started instead of 135 ns. D1, the common-gate stage's output, had tracks
in all three channels of the three-channel style and a riser between them,
14 fF in all and 7.4 fF of it to D2, its own inverted copy, which the second
stage's gain multiplies. The schematic had estimated 0.5 fF. Adding 14 fF to
D1 on the schematic alone took the undershoot to 179 mV. We put D1's five
devices at the start of both rows, one above another, turned the gates of
the second stage's inputs toward the middle channel, so that D1 is a single
short track there, and left empty tracks beside it. D2, D2B and the coupled
node S then got risers left of the rows, beside the devices they join. D1
extracts to 3.6 fF, D2 to 7.1 fF and D2B to 9.6 fF, and the undershoot at tt
is 149.2 mV (the CI run on commit 616a1a6).

Cm's top plate routed back along the FVF
----------------------------------------
Cm sits at the far end of the FVF block, so its top plate GM came back to
the core's G bus along a Metal3 track that ran the whole block beside the
tracks of F and VCTRL. G carried 141 fF of wiring. GM now leaves the
capacitor on TopMetal1 under the block, and the FVF's devices on G, F and
VCTRL open their rows at the end that meets the buses. G is at 110 fF, F at
34 fF and VCTRL at 62 fF (make pex).

Planted MD fault that signoff cannot judge on the extracted core
-----------------------------------------------------------------
The fault that draws MD ten times too long was caught on the schematic by
model_undershoot (38.8 % at ss_hot). Its patch now changes the layout
script as well, so that the extracted core carries it. On the extracted
core the fault still moves the row, from 0.6 to 22.1 % at ss_hot and from
22.8 to 32.0 % at ff_hot, but the row already fails at ff_hot without the
fault, where the transistors' VOUT sags to its lowest at the end of the
ramp. signoff then judges no catch, and the fault stands in signoff/pending
until model_undershoot is met again.

Supply-step bench from a false operating point
----------------------------------------------
The droop_line bench started from the enabled operating point that DC
Newton found with hints. On the extracted core at ss_cold in the active
range that point had VOUT at VIN, 1.08 V, and VOUT was still falling 40 us
later, so the post refused the run. The bench now starts from EN, as the
others do, lets the regulator settle for 650 us and then steps VIN, and the
post still checks that VOUT has settled in the window before the first step.

Start-up slowed by the handover's wiring
----------------------------------------
On the drawn core the start-up at ss_cold and the minimum load takes
322 us against 201 us on the schematic, past the row's 300 us, and the
start-up with RANGE pulled up takes 303 us at ss_hot. The devices on READY,
SU and SUB sit at the far ends of the FVF's, the EA's and the range block's
rows, so their port tracks run the length of each block to reach the core's
buses and carry 130, 100 and 67 fF. READY is pulled up by a few nA. With
those loads added to the schematic alone the start-up took 274 us (signoff
sim startup at ss_cold, copies of the tree, not kept). Moving the
handover's logic to the start of those rows brought READY to 94 fF, and the
two start-ups on the extracted core to 269 and 299 us. But with that layout
the regulator sequence at ss_cold had not finished after 25 minutes, where
it takes about 4 minutes otherwise, in the CI run on commit 5502220 and in a
second run of the same bench. We did not find out why in this session and
went back to the earlier placement.

The waveforms at ss_cold then showed what READY's load does. Its pull-up,
a 4/4 um PMOS on PB, raised READY in 9 us (10 to 90 %). In that time the
EA's boosted tail was still on while its input already saw VOUT, which the
ramp had carried 25 mV past the target, so VE fell 13 mV. MC1's current
rose past three times its expected value, the release pull-up drove G
70 mV above its level, and VOUT dipped to 0.845 V near 280 us before the
fold's few nanoamps brought G back. The pull-up is now 8/4 um and READY
rises in 5 us. VE then moves by 2 mV, the release pull-up barely acts, and
VOUT dips only to 0.890 V. The start-up at ss_cold and the minimum load
takes 217.3 us (signoff run of the drawn core), and the start-up with
RANGE pulled up, which waits for the low-VOUT latch, is unchanged.

Oscillation after a fast step to a middle load
----------------------------------------------
On the extracted core at ss_cold in the active range, a 1 us step from the
minimum load to 100 uA or 250 uA never settled. VOUT swung between about
0.75 and 1.08 V with a period near 0.65 us, and the detector fired 159 and
198 times in the 100 us hold (partial_step bench). The detector fired as
VOUT fell, but its pulse went on for about 160 ns after VOUT had turned,
because D1 came back from its floor on the load's 25 nA alone. That pull
took G from about 0.55 to 0.34 V, far below the level such a load needs,
so VOUT ran up to VIN. The release pull-up then lifted G past its level,
VOUT fell through the detector's trip point, and the cycle began again.
Steps to 1 mA and more, and the same steps at the other corners, settled.

The fix mirrors about 110 nA of the pull's current onto D1 while the
detector fires, so the pulse ends once MCG passes less than the load and
that share, which is where VOUT stops falling. Two more changes had to
follow, each found on copies of the extracted core (runs not kept). With
the floor that D1 had, the share held the detector half fired at ff_hot,
where that floor sat at the inverters' trip point, and the retention
undershoot there grew to 250 mV, so the clamp that sets the floor is now
about seven times weaker. The share's device and its riser added about
1.3 fF to D1 on the drawn core, which delayed firing at tt by about 5 ns and
left the retention step at 154 mV, over its 150 mV limit, whatever the
share's size. A pull of about 70 uA instead of 35 uA brought it back to
148 mV. Without the floor at all the retention step came to 146 mV, but the
model then missed the transistors' active undershoot by 22 to 25 % at
ss_cold and ss_hot, so the weaker floor was kept. The step is a row of its
own, partial_step_held.

Time step collapse at the mismatch bench's load edge
----------------------------------------------------
After the detector change, 2 to 14 of the 30 mismatch samples stopped with
"timestep too small" at node vref exactly at 450 us, the corner of the
pwl load where the 5 mA ramp begins, before anything in the circuit had
moved. Which samples stopped changed with every small change of the
netlist, and so did their number, with the mirror or without it. A gmin of
1e-12 in the deck did not help. The 5 mA draw now rises on a tanh edge of
about 1 us with no corner, and all 30 samples finish.

Retention entry that forced the active range at fast transistors
----------------------------------------------------------------
At ff, 1.08 V and 0 C, RANGE raised at the minimum load sagged VOUT to
0.849 V within 45 us and held it below the window for 66 us. GATE_SW lifts
the nine switched segments' gates within a few microseconds, while the loop
lowers G at a few mV/us on the fold's nanoamps, so segment 0 carries the
load alone before G has come down. The low-VOUT latch forced the active
range about 105 us after RANGE rose (range_entry bench). DET, which the
latch reads, is a copy of MC1 against a sink. MC1 starves while the fold
pulls G down, and the EA meanwhile lifts VCTRL by about 30 mV against the
sag, so DET sank for some 100 us and reached the latch's trip point.

Four changes were left out first, each tried on a copy of the extracted
core (runs not kept). Halving DET's sink held retention, but a collapsed
VOUT was then read so late that the start-up with RANGE pulled up went from
303 to 344 us at ss_hot. A GATE_SW pull-up four times weaker held retention
with a 39 mV sag, but its stack of twelve 40 um devices would have made the
range block hundreds of micrometres longer. A second copy of MC1 that joins
DET once READY is set held retention, but the start-up at ss_cold took 357
against 324 us. A pull-up whose top device takes its gate from G, so that
GATE_SW rises only as G comes down, still sagged 44 mV and tripped at 2.5 um,
and at 1 um or less it lost regulation altogether. The switch's kick left
GATE_SW below G, G ran up to VIN and turned that device off, and the nine
segments carried the load with GATE_SW drifting down (VOUT at 1.02 V).

The fix makes the last device of DET's second sink 30 um long instead of
10 um, so the sink is about two thirds of what it was. At this crossing DET
then bottoms out near 0.44 V, where the latch sets near 0.21 V, and
retention holds with the same 49.7 mV sag. The price is that a collapsed
VOUT is read about 21 us later, so the start-up with RANGE pulled up takes
325.1 us at ss_hot instead of 303.5 us (signoff run of the drawn core).

Release error at ff_hot in the regulator sequence
-------------------------------------------------
At ff_hot the regulator sequence's release from 5 mA ends 62.0 mV high,
which is the function row's only miss. While the 5 mA load lasts, the
adaptive share on VCTRL's follower sink raises the follower's VGS to
0.27 V (0.18 V at 500 uA), and the EA lifts VE by 83 mV to hold VOUT. At the
release the share vanishes, VCTRL rises by 140 mV within about 2 us as the
follower's VGS falls to 0.11 V, and VOUT settles some 60 mV high until the
EA walks VE back down at about 1 mV/us. At this corner MC1's VSG hardly moves with load (0.155 V at
500 uA and 0.156 V at 5 mA), so the follower's adaptive share, matched to
MC1's, only moves VCTRL away from where it must be. Three changes were
tried on copies of the extracted core (runs not kept) and left out. A
capacitor of 1 or 2 pF from VCTRL to VSS barely slowed the rise and gave
67.9 and 70.6 mV. A wider and shorter follower (8/4 or 16/2 um against
4/8 um) gave 48.8 and 54.0 mV. A share a quarter as large (XMSNKA 0.3/8 um)
brought ff_hot to 27.4 mV, but at the other corners MC1's VSG does follow
the load, and the regulator sequence then ended a phase 69.1 mV off at tt,
49.4 mV at ff_room, 49.1 mV at ss_cold and 38.5 mV at ss_hot (signoff run
of the drawn core, not kept).
