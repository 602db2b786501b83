farthing-rail datasheet
=======================

farthing-rail is a linear regulator hard macro on IHP SG13G2 for a
microcontroller's always-on domain. It makes 0.9 V from a 1.08 to 1.32 V
rail over 0 to 70 C, and at idle (tt, 100 nA load) it draws 109 to 118 nA
of ground current. It needs no capacitor of its own. The domain's 50 pF of cap_cmim
decoupling is the only output capacitance, and every figure here is taken
with it. RANGE selects the active range (up to 5 mA, all ten pass segments)
or the retention range (up to 500 uA, one segment).

The core is a flipped-voltage follower with hybrid biasing. An adaptive
replica raises its bias in proportion to the load, a dynamic-bias device
turns an output droop into extra drive on the pass gate, and a droop
detector pulls the pass gate down within tens of nanoseconds of a fast load
step. A slow error amplifier trims the DC level. The design is described in
``doc/design.rst``.

Every figure in this datasheet comes from the schematic (hand-written
netlists with the kit's models, junction areas and estimated wire loads),
except those of the behavioural model and of the extracted core, which say
so, and the drawn area.
The core is now drawn, and the rows of ``signoff/ldo.toml`` run on its
extraction (README, Results), but these tables and plots are not yet made
again from it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 60

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.08 to 1.32 V
     - input rail
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 0.9 V
     - regulated always-on domain
   * - VREF
     - input
     - 0.9 V
     - reference, a gate load only after start-up
   * - IBIAS
     - input
     - 10 nA into the pin
     - bias current from the chip's reference
   * - EN
     - input
     - VIN logic, raised after VIN is up
     - 1 regulates, 0 parks the pass device at VIN
   * - RANGE
     - input
     - VOUT logic
     - 0 selects the active range (5 mA), 1 the retention range (500 uA)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Quantity
     - Min
     - Typ
     - Max
     - Note
   * - VIN
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Load current, active range
     - minimum load
     -
     - 5
     - mA
   * - Load current, retention range
     - minimum load
     -
     - 500
     - uA
   * - Minimum load
     - 0.1
     -
     - 2
     - uA, 100 nA at 0 and 27 C, 2 uA at 70 C (the domain's own leakage)
   * - Output capacitance
     -
     - 50
     -
     - pF of cap_cmim, the domain's decoupling
   * - VREF
     -
     - 0.9
     -
     - V, characterised through 100 kOhm and 1 pF
   * - IBIAS
     -
     - 10
     -
     - nA into the pin, characterised through 10 GOhm and 1 pF
   * - EN and RANGE drive
     -
     -
     -
     - characterised through 10 kOhm with real edges

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V,
70 C), ff_room (1.32 V, 27 C) and ff_hot (1.32 V, 70 C), with slow and
fast resistors and capacitors at the slow and fast corners.

Operation
---------

EN must rise after VIN is within 1.08 to 1.32 V. RANGE may be left to the
unpowered domain during start-up, since the retention range is taken only
after READY. When EN rises, the bias comes up, a pull-down on the pass gate ramps
VOUT through the compensation capacitor, and the error amplifier is preset
through a replica so that VOUT lands at VREF. READY then hands the loop
over to VOUT. On the schematic VOUT is within 2 % of its settled value in
89 to 140 us at 5 mA (characteristics below). On the extracted core it
takes 88.5 to 217.3 us over every corner and both loads, the longest at
ss_cold and the minimum load (``signoff run signoff/ldo.toml`` on commit
29c40ff). With EN tied to a rising VIN the
start-up misses 300 us at most corners, tt included, and VOUT can overshoot
the window.

EN low parks the pass device but does not turn every bias off. While VREF
is present, the disabled regulator draws more from VIN than it does at
idle, and a VOUT held up from elsewhere sinks current into it.

In the active range all ten pass segments follow the pass gate G, and a
load step from the minimum load to 5 mA in 1 us dips VOUT by at most about
250 mV. In the retention range nine segments are parked at VIN and the
replica switches with them, and a 500 uA step dips VOUT by at most
148.5 mV on the extracted core (ff_room, the same run of commit 367446b).
Releasing the load overshoots by about 170 to 270 mV, and VOUT is back in
the window within about 90 us.

Raising RANGE enters retention only once READY is set and VOUT is good.
Lowering it wakes all ten segments within tens of nanoseconds, so the domain
may begin to ramp its load as soon as it lowers RANGE. A droop that fires
the detector forces the active range, and so does a VOUT that stays below
the level the loop holds. The low-VOUT latch compares a copy of MC1 with a
0.35 nA sink, so it has no fixed threshold. With a load that grows by a
factor of e every 40 us in retention it tripped at ff_room once VOUT had
sagged 40 mV, at 150 uA and inside the window, while at the other corners
VOUT held its level until the one segment ran out of drive between 2 and
5 mA (``signoff sim signoff/ldo.toml low_vout``, extracted core, the tree of
commit a297057). Entering retention at the minimum load sags VOUT by 42 to
81 mV (ss_hot the deepest) and leaves it below the window for up to 66 us,
and retention holds at every corner and at fast transistors, 1.08 V and
0 C (range_entry bench, extracted core, signoff run of the same tree).
When the latch does trip, the regulator stays active until the domain
lowers RANGE and raises it again. The domain should therefore read
retention as a request and not assume it is in force after a disturbance.
Load climbs in retention must be slow. At tt a climb from the minimum load
to 500 uA in 50 us already leaves VOUT low enough to force the active range
(``doc/design.rst``, "Range and enable").

Characteristics
---------------

Each row gives the least, the typical (tt) and the largest figure over the
runs named in its Run column, from the schematic. Runs counts the runs that
gave a figure. A run gives none when ngspice stopped (the time step
collapse in ``doc/failures.rst``), when its operating point has VOUT
outside the window, or when the post refused a run that does not show what
the row asks for. The list below the table names each such run. The tables
are written by ``make datasheet``.

.. begin generated characteristics

.. list-table:: Characteristics
   :header-rows: 1
   :widths: 28 20 7 7 7 6 9 4 7

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
     - Runs
   * - Ground current, 100 nA load
     - tt, VIN 1.08 and 1.32 V, both ranges
     - 109
     -
     - 118
     - nA
     - schematic
     - S
     - 4 of 4
   * - Ground current, 2 uA load
     - ss_hot and ff_hot, VIN 1.08 and 1.32 V, both ranges
     - 93.7
     -
     - 223
     - nA
     - schematic
     - D
     - 8 of 8
   * - VOUT error from 0.9 V, minimum to full load
     - active
     - 4.35
     - 4.35
     - 10.7
     - mV
     - schematic
     - S
     - 5 of 5
   * - VOUT error from 0.9 V, minimum to full load
     - retention
     - 3.68
     - 4.5
     - 10.5
     - mV
     - schematic
     - S
     - 5 of 5
   * - Undershoot, minimum load to 5 mA in 1 us
     - active
     - 190
     - 211
     - 246
     - mV
     - schematic
     - S
     - 5 of 5
   * - Undershoot, minimum load to 500 uA in 1 us
     - retention
     - 120
     - 122
     - 131
     - mV
     - schematic
     - S
     - 5 of 5
   * - Overshoot on release, 5 mA to minimum load in 1 us
     - active
     - 178
     - 186
     - 266
     - mV
     - schematic
     - S
     - 5 of 5
   * - Overshoot on release, 500 uA to minimum load in 1 us
     - retention
     - 170
     - 208
     - 208
     - mV
     - schematic
     - S
     - 5 of 5
   * - Release to VOUT within 0.9 V +- 35 mV
     - active
     - 23.2
     - 65
     - 86.1
     - us
     - schematic
     - S
     - 5 of 5
   * - Release to VOUT within 0.9 V +- 35 mV
     - retention
     - 6.87
     - 31
     - 81
     - us
     - schematic
     - S
     - 5 of 5
   * - Droop detector firing after the ramp starts
     - active, 5 mA in 1 us
     - 48.4
     - 50.1
     - 55.8
     - ns
     - schematic
     - S
     - 5 of 5
   * - Droop detector firing after the ramp starts
     - retention, 500 uA in 1 us
     - 131
     - 135
     - 154
     - ns
     - schematic
     - S
     - 5 of 5
   * - Phase margin, least of five loads and two probes
     - active
     - 51.5
     - 51.9
     - 73.9
     - deg
     - schematic
     - S
     - 5 of 5
   * - Phase margin, least of five loads and two probes
     - retention
     - 48.8
     - 52.1
     - 73.9
     - deg
     - schematic
     - S
     - 5 of 5
   * - Start-up, EN to VOUT within 2 %
     - minimum load
     - 84.8
     - 117
     - 201
     - us
     - schematic
     - S
     - 5 of 5
   * - Start-up, EN to VOUT within 2 %
     - 5 mA
     - 89.1
     - 113
     - 140
     - us
     - schematic
     - S
     - 5 of 5
   * - Supply rejection at 1 kHz
     - 5 mA, active
     - -28.4
     - -27
     - -13.1
     - dB
     - schematic
     - D
     - 5 of 5
   * - Supply rejection at 1 MHz
     - 5 mA, active
     - 0.187
     - 0.303
     - 0.303
     - dB
     - schematic
     - D
     - 5 of 5
   * - Output noise, 10 Hz to 100 kHz
     - minimum load, active
     - 103
     - 118
     - 148
     - uVrms
     - schematic
     - D
     - 5 of 5
   * - Output noise, 10 Hz to 100 kHz
     - minimum load, retention
     - 105
     - 121
     - 140
     - uVrms
     - schematic
     - D
     - 5 of 5
   * - RANGE falling to all ten segments on G
     - wake during a ramp from 500 uA to 5 mA
     - 18.3
     - 27.6
     - 45
     - ns
     - schematic
     - S
     - 5 of 5
   * - VOUT dip on a wake
     - wake during a ramp from 500 uA to 5 mA
     - 65.7
     - 72.2
     - 134
     - mV
     - schematic
     - S
     - 5 of 5
   * - VOUT peak on VIN 1.08 to 1.32 V in 1 us
     - minimum load, active
     - 213
     - 279
     - 279
     - mV
     - schematic
     - D
     - 5 of 5
   * - VOUT peak on VIN 1.08 to 1.32 V in 1 us
     - minimum load, retention
     - 226
     - 292
     - 298
     - mV
     - schematic
     - D
     - 5 of 5
   * - VOUT peak on VIN 1.32 to 1.08 V in 1 us
     - minimum load, active
     - -233
     - -117
     - -66.1
     - mV
     - schematic
     - D
     - 5 of 5
   * - VOUT peak on VIN 1.32 to 1.08 V in 1 us
     - minimum load, retention
     - -229
     - -156
     - -93
     - mV
     - schematic
     - D
     - 5 of 5
   * - VIN rise to VOUT back within 35 mV
     - minimum load, active
     - 32.7
     - 170
     - 293
     - us
     - schematic
     - D
     - 5 of 5
   * - VIN rise to VOUT back within 35 mV
     - minimum load, retention
     - 37.5
     - 201
     - 201
     - us
     - schematic
     - D
     - 4 of 5
   * - VIN fall to VOUT back within 35 mV
     - minimum load, active
     - 88.4
     - 398
     - 470
     - us
     - schematic
     - D
     - 5 of 5
   * - VIN fall to VOUT back within 35 mV
     - minimum load, retention
     - 68
     - 148
     - 213
     - us
     - schematic
     - D
     - 5 of 5
   * - Undershoot, minimum load to 5 mA in 1 us
     - active, behavioural model
     - 200
     - 223
     - 223
     - mV
     - model
     - S
     - 5 of 5
   * - Model against transistors, that undershoot
     - active
     - 2.89
     - 6.1
     - 16
     - %
     - model
     - S
     - 5 of 5
   * - Largest settled error, whole-regulator sequence
     - enable, ranges, load steps
     - 23.8
     - 23.8
     - 58.3
     - mV
     - schematic
     - S
     - 5 of 5
   * - VOUT at 5 mA, 30 mismatch samples
     - ss_cold, VIN 1.08 V
     - 0.887
     -
     - 0.898
     - V
     - schematic
     - S
     - 30 of 30

S is ``signoff run signoff/ldo.toml`` on commit 904cf67. D is ``make datasheet`` (``python3 scripts/datasheet.py``), its runs on commit 904cf67 with uncommitted changes. These runs gave no figure:

- VIN rise to VOUT back within 35 mV (minimum load, retention): ss_cold_retention_1.0: VOUT is not back within 35 mV by the next edge

.. end generated characteristics

Curves
------

The curves are schematic runs at tt, made by ``make datasheet`` (``python3
scripts/datasheet.py``), which writes them to ``doc/plots/``. The runs keep
their waveforms under ``build/datasheet/``.

Load transient
~~~~~~~~~~~~~~

Minimum load to full load of the range in 1 us at 420 us, and back at
520 us (``step`` bench).

.. image:: plots/load_transient.png

Loop gain
~~~~~~~~~

Return ratio by Tian's double injection at G and at VCTRL, active range, at
the minimum load and at 5 mA (``loop`` bench). The row figure is the lesser
of the two probes' margins.

.. image:: plots/loop_gain.png

Supply rejection
~~~~~~~~~~~~~~~~

VOUT over VIN, from .ac at the operating point (``psr_sweep`` bench).
Both loads reject about 27 dB up to some hundreds of Hz. At the minimum
load VOUT follows VIN with a peak of about +1 dB near 6 kHz, where the loop
runs out of gain, and the 50 pF takes over above 100 kHz. At 5 mA the
rejection holds to about 10 kHz and is gone above 300 kHz. The retention
range at 500 uA is left out, because that run's operating point has VOUT
at 0.773 V, so it does not show a regulating state.

.. image:: plots/psr.png

Output noise
~~~~~~~~~~~~

Noise density at VOUT at the minimum load in the active range, from .noise
(``noise_density`` bench). The retention range gives the same curve to
within the line width. The density is about 1.5 uV/rtHz from 300 Hz to
4 kHz, with flicker noise below and the loop's roll-off above.

.. image:: plots/noise.png

Start-up
~~~~~~~~

EN rises at 10 us with a resistive load drawing the minimum load or 5 mA at
0.9 V (``startup`` bench).

.. image:: plots/startup.png

Wake
~~~~

A wake during a ramp from 500 uA to 5 mA, RANGE falling at 470 us as the
load steps to 5 mA (``wake`` bench). This curve is from ss_hot. At tt the
climb to 500 uA in retention leaves VOUT low enough to force the active
range before RANGE falls, so the tt run shows no wake.

.. image:: plots/wake.png

Line transient
~~~~~~~~~~~~~~

VIN steps from 1.08 to 1.32 V in 1 us at 120 us and back at 420 us, at the
minimum load (``line`` bench). The run starts from the operating point,
which the post checks is flat to 3 mV over the 100 us before the step. We
did not start it from EN as the step bench does, because 400 us after EN
VOUT still creeps by about 3 mV in each 100 us while the error amplifier
trims VE at its 1 nA. The retention curve ends at 511 us, where ngspice
stops with the time step collapse.

.. image:: plots/line_transient.png

The regulator does not hold VOUT through these supply steps. On the rising
edge G stays where it was while VIN rises, so the pass device's VSG grows by
the whole 240 mV and it charges the 50 pF within the edge. G reaches VIN
only about 4 us later, and from then on only the minimum load and the loop
take the charge away again. VOUT rises by 213 to 299 mV and is back within
35 mV of its level before the steps after 33 to 294 us. At ss_cold in
retention it is not back by the falling edge 300 us later. Meanwhile the
error amplifier has wound VE down.

On the falling edge G is left above the new VIN, so the pass device is off,
and G comes back down at a few mV/us on the fold's nanoamps while the load
discharges the 50 pF (about 2 mV/us at 100 nA, 40 mV/us at 2 uA). VOUT
falls by 66 to 233 mV, 8 to 108 us after the edge, and is back within 35 mV
after 88 to 470 us. The droop is too slow to fire the droop detector. At tt
in retention ngspice stops 90 us after VIN falls, with VOUT at 0.743 V and
still falling. At ss_hot, ff_room and ff_hot in retention the low VOUT
forces the active range.

An earlier circuit went from 0.90 to 0.75 V within 250 us of VIN falling.
The dip is still there, 118 mV at tt in the active range (VOUT at 0.781 V
about 70 us after the edge), but every run that completes now comes back to
its settled level. These figures are from ``signoff sim signoff/ldo.toml
line --corner tt,ss_cold,ss_hot,ff_room,ff_hot --at retention=0,1`` on
commit c11c314 (schematic), and the table above gives them by range. No row
of the specification covers a line transient.

Behavioural model
-----------------

The model (``doc/model.rst``) is a reduced-order description of the active
range whose parameters come from block simulations at each corner. Its
command bench compares its step from the minimum load to 5 mA in 1 us with
the transistors' step at every corner, and the characteristics table gives
both undershoots and their difference. The model matches the droop up to
the detector's firing, and the pulse's length, closely. Its first dip is
about 30 mV deeper at tt and it comes back more slowly, and at ff_hot the
transistors slide further by the end of the ramp. After the ramp the model's VOUT climbs
above 1 V, while the transistors' comes back to 0.9 V, because the model
holds VCTRL where the EA left it and the transistors' VCTRL falls with the
droop. So the model is fit for the droop and not for the settling. The
model's curves below are predictions of the model alone, not checked
against the transistors beyond that one step.

.. image:: plots/model_step.png
   :alt: VOUT of the model and of the transistors through the 5 mA step at tt

.. begin generated model

Undershoot from the minimum load, against the step and its edge:

.. list-table::
   :header-rows: 1

   * - step
     - 0.1 us edge
     - 0.3 us edge
     - 1 us edge
     - 3 us edge
   * - 0.5 mA
     - 224 mV
     - 174 mV
     - 144 mV
     - 141 mV
   * - 1 mA
     - 260 mV
     - 203 mV
     - 158 mV
     - 140 mV
   * - 2 mA
     - 303 mV
     - 238 mV
     - 181 mV
     - 149 mV
   * - 5 mA
     - 372 mV
     - 290 mV
     - 223 mV
     - 174 mV


Settled VOUT against load, with the EA and with VCTRL frozen at its idle level:

.. list-table::
   :header-rows: 1

   * - load
     - VOUT with the EA
     - VOUT with VCTRL frozen
   * - 0.1 uA
     - 900.0 mV
     - 899.7 mV
   * - 1 uA
     - 900.0 mV
     - 900.4 mV
   * - 10 uA
     - 900.0 mV
     - 906.7 mV
   * - 100 uA
     - 900.0 mV
     - 939.4 mV
   * - 500 uA
     - 900.0 mV
     - 982.4 mV
   * - 1000 uA
     - 900.0 mV
     - 1003.3 mV
   * - 5000 uA
     - 900.0 mV
     - 1053.7 mV


VIN 1.08 to 1.32 V in 1 us lifts the model's VOUT by 166 mV, and 1.32 to 1.08 V lowers it by 11 mV, at the minimum load. The model runs only 3 us past each edge, so it leaves out the slow fall that the transistors show tens of microseconds after VIN falls.


From the parameters that ``signoff run signoff/ldo.toml`` on commit 904cf67 fitted at tt.

.. end generated model

Rows not met
------------

These rows of the specification are not met by the whole run named in the
characteristics (S). The reasons are those of ``signoff/pending``. The
rows that bind extracted transistors (quiescent current, VOUT window and
both undershoots) are judged on the schematic until the layout exists.

.. begin generated misses

.. list-table:: Rows of the specification not met, schematic
   :header-rows: 1
   :widths: 18 12 25 45

   * - Row
     - Limit
     - Result
     - Reason
   * - function
     - at most 35 mV
     - 58.2615 mV (at most 35) at ff_hot
     - 58.3 mV at ff_hot against 35 mV, in a release phase. The other corners give 23.8 to 27.5 mV.

.. end generated misses

On the extracted core (``signoff run signoff/ldo.toml`` on commit
29c40ff) the function row is missed at ff_hot alone, with 62.0 mV against
35 mV, and every other binding row is met at the five corners. At ff,
1.08 V and 70 C, a crossing of the supply and temperature ranges, the
regulator does not hold 5 mA in the active range (VOUT slides to 0.630 V at
the end of the step bench's hold, extracted core of commit 6e84417).
``signoff/pending`` lists this, and the circuit is not mended yet. Of the
stretch rows, PSR at 1 MHz is missed (+0.44 dB against -20 dB) and the
150 nA quiescent current is met (118.5 nA).

The rows below are our own, beyond the specification's.

.. begin generated own misses

.. list-table:: Rows of our own not met, schematic
   :header-rows: 1
   :widths: 18 12 25 45

   * - Row
     - Limit
     - Result
     - Reason
   * - dip_step_after_release
     - at most 300 mV
     - 341.075 mV (at most 300) at ss_cold
     - 341 mV at ss_cold against 300 mV. The other corners give 190 to 247 mV.
   * - dip_entry_loaded
     - at most 150 mV
     - 152.663 mV (at most 150) at ff_hot
     - 152.7 mV at ff_hot against 150 mV. The other corners give 78 to 90 mV.
   * - sag_after_release_retention
     - at most 35 mV
     - 126.385 mV (at most 35) at ss_hot
     - 126 mV at ss_hot against 35 mV, and 31 to 84 mV at the other corners. After the overshoot of a release, F sits high and comes down at the fold's few nA.
   * - sag_after_release
     - at most 35 mV
     - 126.409 mV (at most 35) at ss_hot
     - 126 mV at ss_hot against 35 mV. The other corners give 0 to 24 mV.
   * - sag_after_second_release
     - at most 35 mV
     - 129.59 mV (at most 35) at ss_hot
     - 130 mV at ss_hot against 35 mV. The other corners give 0 to 77 mV.
   * - droop_fire_retention
     - at most 100 ns
     - 153.646 ns (at most 100) at ff_hot retention=1
     - the detector fires 131 to 154 ns after a 500 uA ramp starts, against 100 ns, latest at ff_hot. Its first stage moves only after about 15 mV of droop and builds up from a few nA.
   * - droop_fire_active
     - at most 40 ns
     - 55.775 ns (at most 40) at ss_hot retention=0
     - 48 to 56 ns after a 5 mA ramp starts, against 40 ns, latest at ss_hot.

.. end generated own misses

Supply rejection is a stretch row of the specification (at most -20 dB at
1 MHz and 5 mA) and gates nothing. It is missed at every corner, with VOUT
following VIN at 1 MHz. At ss_cold the ``psr`` bench's operating point has
VOUT at 0.09 V, so that corner's figure in the whole run (+0.24 dB) is not
of a regulating state. The ``psr_sweep`` bench prints VOUT at its operating
point, and the characteristics leave out any run whose VOUT is outside the
window there.

Layout and area
---------------

The drawn core holds the control blocks, the droop detector, the
dynamic-bias device with its capacitor, the compensation and error-amplifier
capacitors, and pass segment 0 with the ten replica units in common
centroid. It is 295.3 by 193.1 um, 57,033 um2 (``ldo_core.area_um2`` of
``signoff run signoff/ldo_core.toml`` on commit a297057),
against a budget of 0.012 mm2 for the core and 0.015 mm2 for the macro.
Pass segments 1 to 9 are not drawn. The blocks stand in two columns either
side of a channel of buses (``doc/design.rst``, Layout).

.. image:: layout_core.png
   :width: 100%

.. begin generated area

The schematic holds 8230 um2 of cap_cmim plate and 520 um2 of MOS gate (W x L). This is the sum of device areas from ``ip/``, not a drawn area.

.. end generated area

Undershoot with and without the dynamic bias
--------------------------------------------

Besides the FVF loop, two paths pull G down during a load step. MD's current
above three times its idle drives XMXK into the fold and switches XMBST onto
G, which we call MD's boost. The droop detector's pulse drives XMPULL on G,
which we call the detector's pull. To see what each of them buys, ``make
compare-md`` runs the step bench on the product and on two copies of its
schematic. In the first copy the drains of XMXK and XMBST are moved from F
and G onto nets of their own, so MD still follows VOUT but its excess reaches
neither node. The second copy moves XMPULL's drain off G as well. The
devices stay in place, so XD, XDB and DROOP carry the same gate loads as in
the product. The detector still fires in both copies, and its pulse still
forces the active range and joins the nine switched segments to G. The step
is the bench's own, from the minimum load to the full load of the range
(5 mA active, 500 uA retention) in 1 us. The limits are 300 mV in the active
range and 150 mV in retention.

All figures in this section come from the schematic (kit models, junction
areas and estimated wire loads), from one run of ``make compare-md`` on
commit d59bb74. For each of the three netlists it runs::

   signoff sim build/compare_md/ldo.toml step -D variant=NAME -j 2 \
       --corner tt,ss_cold,ss_hot,ff_room,ff_hot --at retention=0,1

where NAME is product, without_md_boost or without_md_boost_or_detector.
Each figure's run is in ``build/compare_md/runs/NAME/spec/step/``, and the
table is also written to ``build/compare_md/undershoot.csv``. The boost's
share is the undershoot without the boost minus the product's. The pull's
share is the undershoot without both minus the undershoot without the boost.
A figure marked (w) was read from the run's step.txt with the step post's
own functions (measure.transient), because the post refused the run: VOUT
was not back within 0.9 V ± 35 mV when the run, or its 100 us at full load,
ended. The behavioural model's figures for the same steps are not in these
tables yet.

.. table:: Undershoot, and each path's share of it

   =======  =========  ============  =======================  ===========================  ================  ===============
   Corner   Range      Product (mV)  Without MD's boost (mV)  Without boost and pull (mV)  Boost share (mV)  Pull share (mV)
   =======  =========  ============  =======================  ===========================  ================  ===============
   tt       active     208.2         207.4                    549.8                        -0.8              +342.4
   tt       retention  121.9         stops at 420.1 us        274.1                        no figure         no figure
   ss_cold  active     217.6         216.9 (w)                519.5 (w)                    -0.7 (w)          +302.6 (w)
   ss_cold  retention  99.8          118.3 (w)                249.8 (w)                    +18.5 (w)         +131.5 (w)
   ss_hot   active     187.8         187.4 (w)                502.5 (w)                    -0.4 (w)          +315.1 (w)
   ss_hot   retention  120.9         120.9 (w)                184.6 (w)                    +0.0 (w)          +63.7 (w)
   ff_room  active     194.2         197.8                    567.8                        +3.6              +370.0
   ff_room  retention  108.0         121.7                    356.6 (w)                    +13.7             +234.9 (w)
   ff_hot   active     245.7         355.1 (w)                565.5 (w)                    +109.4 (w)        +210.4 (w)
   ff_hot   retention  134.5         125.2                    272.8 (w)                    -9.3              +147.6 (w)
   =======  =========  ============  =======================  ===========================  ================  ===============

The run without the boost at tt in retention stopped with "timestep too
small" at node vref at 420.1 us, right at the start of the ramp, so it has no
figure. This is the time step collapse listed in signoff/pending
(collapse_vref).

The detector's pull carries the step. Without it the active undershoot is
503 to 568 mV at every corner, against 188 to 246 mV in the product and the
300 mV limit. The retention undershoot is 185 to 357 mV, against 100 to
135 mV in the product and the 150 mV limit. In the product the lowest point
of an active step comes 60 to 80 ns into the ramp, just after the detector
fires, at every corner but ff_hot. Without the pull VOUT keeps falling until
the ramp ends.

MD's boost adds little to the step itself wherever the detector does its
work. It moves the active undershoot by less than 4 mV at four corners, and
the retention undershoot by 0 to 18.5 mV at ss_cold, ss_hot and ff_room. It
matters at ff_hot. In the active range the detector fires once, for a short
pulse, and without the boost VOUT then slides to 0.554 V about 4 us into the
step. That is an undershoot of 355 mV, over the limit, against 246 mV with
the boost. In retention at ff_hot the product's detector does not fire at
all, because the boost already slows the droop from about 100 ns into the
ramp (VOUT at 150 ns is 0.843 V, against 0.802 V without the boost). Without
the boost the detector fires at 157 ns, and the undershoot comes out 9.3 mV
smaller.

The boost also catches the sag that follows a release. After the overshoot
of a release F sits high, and in the product MD's boost brings VOUT back.
Without it, at ss_cold in the active range VOUT falls to 0.763 V 132 us after
the release, against 0.81 V in the product, and is still at 0.800 V when
the run ends 180 us after the release. At ss_hot it falls to 0.685 V against
0.761 V. This is why the step post gives no figure for the runs without the
boost at ss_cold and ss_hot. In the other runs marked (w), VOUT comes back
late from the step and overshoots, so it is still above the window when the
load is released (at ff_hot in the active range, and without both paths at
ff_room and ff_hot in retention). Without both paths at ff_hot in the active
range the release overshoots to 1.31 V, and VOUT is still at 0.977 V when the
run ends.

.. table:: Detector firing after the start of the ramp

   =======  =========  ============  =======================  ===========================
   Corner   Range      Product (ns)  Without MD's boost (ns)  Without boost and pull (ns)
   =======  =========  ============  =======================  ===========================
   tt       active     49.2          49.1                     49.2
   tt       retention  134.9         stops at 420.1 us        137.2
   ss_cold  active     49.3          49.3 (w)                 49.3 (w)
   ss_cold  retention  135.3         133.6 (w)                135.3 (w)
   ss_hot   active     54.8          54.8 (w)                 54.8 (w)
   ss_hot   retention  152.7         152.7 (w)                176.4 (w)
   ff_room  active     47.5          47.4                     47.5
   ff_room  retention  132.5         130.6                    130.7 (w)
   ff_hot   active     52.6          52.6 (w)                 52.6 (w)
   ff_hot   retention  not fired     156.6                    156.7 (w)
   =======  =========  ============  =======================  ===========================

The firing times move by 2.3 ns or less, since the cut devices act only
once the droop is under way. Two runs differ. At ff_hot in retention the
product's detector does not fire, as described above. At ss_hot in retention
without both paths, the range block leaves retention and joins the nine
segments to G about 120 ns into the ramp, before the detector fires, and the
slower droop that follows delays the firing to 176 ns. In the product the
detector's pulse forces the active range at 153 ns. We saw this by running
the two decks of ss_hot in retention again with G, GATE_SW and the range
block's retain node saved, up to 430 us.

The three netlists start the step from the same state. VOUT over the
microsecond before the step agrees within 2 mV at every corner and range,
except ff_room in retention, where the copy without the boost starts 6.8 mV
higher (0.9166 V against 0.9098 V).

The behavioural model's side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make compare-md`` ends with ``python3 -m model.compare build/model``, which
runs the same three cases on the model with the parameters that ``make
model`` fitted at each corner. Cutting MD's boost in the model removes MD's
share of the fold and MBST together, and cutting the detector removes its
pull, as in the copies of the schematic. The model fits and compares only
the active range. Its retention figures use a tenth of the pass device and
of its gate capacitance, an estimate that no comparison backs.

The figures below come from the model, with parameters from ``signoff sim
signoff/ldo.toml model`` at each corner on commit aa47507, whose model and
blocks are those of this datasheet's commit.

.. table:: The model's undershoot without MD's boost and without the detector's pull

   =======  =========  ============  =======================  ===========================
   Corner   Range      Product (mV)  Without MD's boost (mV)  Without boost and pull (mV)
   =======  =========  ============  =======================  ===========================
   tt       active     225           234                      542
   tt       retention  154           155                      468
   ss_cold  active     214           255                      504
   ss_cold  retention  150           152                      438
   ss_hot   active     200           263                      488
   ss_hot   retention  144           151                      400
   ff_room  active     214           220                      540
   ff_room  retention  149           151                      468
   ff_hot   active     210           289                      535
   ff_hot   retention  143           155                      397
   =======  =========  ============  =======================  ===========================

Without both paths the model lands within 11 % of the transistors in the
active range (488 to 542 mV against 503 to 568 mV), so the detector's share
is about right in the model. MD's share is right at tt and ff_room (9 and
6 mV against the transistors' -1 and 4 mV) and about right at ff_hot (79
against 109 mV), but the model gives MD 41 mV at ss_cold and 63 mV at
ss_hot, where the transistors give it nothing. Without MD the model's
lowest point at those two corners moves to the end of the ramp, while the
transistors' stays in the first dip. So the model leans on MD late in the
ramp at the slow corners more than the transistors do. This stands in
``signoff/pending`` as model_shares.
