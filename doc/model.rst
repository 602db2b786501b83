Behavioural model
=================

The model in ``model/`` is a reduced-order large-signal description of the regulator in the active range,
written as its equations in ``model/equations.py``. Four states carry it: VOUT, the gate node G, MD's gate
and the detector's source node S. Every parameter comes from block simulations that the model's command
bench runs at the same corner on the cells that signoff hands it, so a change in a block moves the model.
No figure in it is typed in.

Equations
---------

The output node carries the bench's 50 pF of cap_cmim, the drains of the pass device and Cm to G. G carries
the gate of all ten segments and Cm. Solving the two node equations together gives Cm's coupling both ways.

::

    C_out dVOUT/dt + Cm (dVOUT/dt - dG/dt) = I_pass - I_load - I_MC1
    C_g (dG/dt - dVIN/dt) + Cm (dG/dt - dVOUT/dt) = I_up - I_down - I_boost - I_pull

The currents are the following.

- The pass device follows an EKV law in VSG and VSD, fitted on ten segments over 1 nA to tens of mA.
- The adaptive replica carries I_pass over the replica ratio read from segment 0's replica units. A share of
  it adds to the fold's sink (a_F) and to G's load (a_G).
- MC1 at a fixed VCTRL is exponential in VOUT, since the EA is far too slow to move within a step. Its
  idle current is where the fold's sink and G's load balance, which is what the EA settles for. The
  transistors' VCTRL does fall with a droop, which the model leaves out (see below).
- The fold passes the sink's current less MC1's, up to the most that MC2 can carry at the corner's VBC2.
  At ff_hot that is 1.4 uA, against 26 uA at tt, which is why VOUT slides at the end of the ramp there.
- The release pull-up is ten times MC1's copy above its threshold.
- MD's gate follows a droop by k_c and returns with R x Cc. MD follows an EKV law. Its excess over the
  subtractor reaches the fold with gain k_X and turns MBST on along a logistic in the log of the excess.
  MBST's strength is an EKV law in G, since its source is G itself.
- The detector's first stage is a common-gate device whose current grows exponentially as S is coupled
  down. The detector fires when that current passes the trip current, a fixed delay later, and pulls G
  down by I_P (1 - exp(-G / V_P)). The pulse holds until the current falls below a release current, the
  stage's load and the share of the pull that lifts D1 while firing.
- G's load and the pull-ups lose their drain headroom as G nears VIN, and the pulls on G as G nears ground.

Block simulations
-----------------

``model/blocks.py`` holds one deck a block, each built from the netlist that signoff gives the bench. Where
a block is cut out of a larger one (MC2, the fold's sink, the devices from XD onwards), the device lines are
copied from the netlist with a check of their wiring, so a renamed or rewired device stops the bench.

.. list-table::
   :header-rows: 1

   * - Block
     - Stimulus
     - Parameters
   * - capacitors
     - 1 V/us ramps on Cm, MD's Cc and the detector's coupling capacitor
     - Cm, Cc, the detector's coupling
   * - pass device
     - DC sweeps of G at six VSD, then a gate ramp and an output ramp
     - EKV law, replica ratio, C_g, C_out
   * - fold
     - VCTRL swept to the balance at VREF, then VOUT swept at the minimum and full load's replica current
     - MC1's slope, the sink and G's load with their adaptive shares, the release pull-up
   * - dynamic bias
     - a 20 mV step of VOUT held 80 us, then a 500 mV droop
     - R x Cc, k_c, MD's law
   * - excess path
     - a current ramp to 20 uA in place of MD's excess, then G swept down
     - the subtractor, k_X, MC2's limit, MBST's turn-on and its law against G
   * - droop detector
     - droops of 2 and 5 mV/ns, then 5 mV/ns with G at 0.15 V
     - the stage's law, the trip current, the delay, the pull

The delay and the trip current are taken together as the pair that makes both droops fire at one stage
current, and the release current is the stage's current one delay before the fast droop's pulse ends.

The command bench
-----------------

``python3 -m model.bench`` is the ``model`` bench in ``signoff/ldo.toml``. At each corner it runs the
blocks, writes ``parameters.json`` in its run folder, runs the model's step from the minimum load to 5 mA
in 1 us, and runs the transistors' step with the deck of the step bench on the same cells. It prints
``undershoot_error_pct``, both undershoots, the time of each minimum, the model's firing time, R x Cc and
the detector's delay. The transistors' undershoot is read the way the step post reads it, over the whole
time at full load, and the model's over its 4 us run.

Agreement
---------

From ``signoff run signoff/ldo.toml`` inside ``bash .ci/run`` on a fresh clone of commit 904cf67
(schematic, kit models, with abstol 1e-15 and chgtol 1e-17):

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Error
     - Minimum, transistors and model
   * - tt
     - 210.6 mV
     - 223.5 mV
     - 6.1 %
     - 70 and 72 ns
   * - ss_cold
     - 220.0 mV
     - 213.6 mV
     - 2.9 %
     - 78 and 76 ns
   * - ss_hot
     - 189.8 mV
     - 199.6 mV
     - 5.2 %
     - 77 and 80 ns
   * - ff_room
     - 197.9 mV
     - 213.7 mV
     - 8.0 %
     - 62 and 65 ns
   * - ff_hot
     - 245.7 mV
     - 206.3 mV
     - 16.0 %
     - 1000 and 1000 ns

With the looser default tolerances of the earlier runs the errors were 1.6 to 13.6 %, and the largest
change is at ff_hot, where the model's own undershoot fell from 212.2 to 206.3 mV.

We read both waveforms at tt, ss_hot and ff_hot, in the model bench's runs of commit aa47507, whose model
differs from fa5cf7f only in its integration step and the pass fit's first grid. The first 60 ns agree within a few millivolts at each of
them, up to the detector's firing. The detector's pulse runs from 52 to 108 ns in the model and from 49 to
108 ns in the transistors at tt. The model's first dip is deeper by about 30 mV at tt (206 against
176 mV at 80 ns, where the transistors already turn), and the model comes back more slowly: 61 mV low at
150 ns, where the transistors are back at their starting level. Later in the ramp both sit 110 to 125 mV
low. At ff_hot the minimum is the slide at the end of the ramp in both, with the detector quiet after its
first pulse and the fold held at MC2's limit, and the transistors slide further (246 against 212 mV in those runs, and against 206 mV in the run of 904cf67).

Where the model and the transistors part
----------------------------------------

The planted fault that draws MD ten times too long moves the model's undershoot from 225 to 230 mV at tt,
from 214 to 242 mV at ss_cold and from 200 to 262 mV at ss_hot, with its minimum at the end of the ramp at
the slow corners. The transistors' undershoot stays at 207, 217 and 187 mV, with the minimum in the first
dip (``signoff sim`` of the model bench on a copy with the patch, commit aa47507). So the model gives MD
more weight late in the ramp at the slow corners than the transistors do, and the comparison row catches
the fault at ss_hot (38.8 % in the run of 904cf67, 40.4 % in the earlier run of fa5cf7f) through that gap rather than through a deeper transistor dip. ``make
compare-md`` shows the same gap with MD's boost cut outright (``doc/datasheet.rst``, "Undershoot with and
without the dynamic bias"), and it stands in ``signoff/pending`` as model_shares.

After the ramp the two part again. In the transistors VCTRL falls by about 140 mV with the droop and stays
there for microseconds (tt, read from a rerun of the step bench's run with VCTRL saved), so VOUT comes back
to 0.9 V within 3 us. The model holds VCTRL where the EA left it, so once the load is steady its VOUT
climbs toward 1.05 V, where the FVF alone balances 5 mA at the idle VCTRL (the frozen column of ``make
model``'s load table), and is at 1.02 V 3.5 us after the ramp starts (``doc/plots/model_step.png``). So
the model is fit for the droop and not for the settling that follows. The minimum comes before this part
at every corner, at the end of the ramp at the latest. This stands in ``signoff/pending`` as
model_settling.

Other figures
-------------

``make model`` runs the bench at every corner and prints the model's tables at tt from
``model/report.py``: undershoot against step size and edge, settled VOUT against load with the EA and with
VCTRL frozen, and the line steps. ``model/compare.py`` gives the model's side of ``make compare-md``. The
model has no noise of its own. The output noise in the datasheet is the transistors' .noise, and says so.

The retention range is the same model with a tenth of the pass device and of its gate capacitance. That is
an estimate, not fitted: the model bench fits and compares only the active range.
