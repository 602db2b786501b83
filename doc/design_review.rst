Design review
=============

The architecture was reviewed before any circuit was designed. The review
had only the requirements and the architecture, and each finding below came
with a failing case worked by hand. A second reading of the architecture
added cases S1 to S5. The
table keeps each finding, how bad it was, what we changed, and the bench
figure or run that now covers it. Figures quoted here come from schematic
simulations with the kit's models. The run that made each one is named in the
README's results table or beside the figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first Miller capacitor rule gave a Cm about twenty times too small.
       At 100 nA the output pole sits near 10 kHz and the FVF rang with about
       8 degrees of margin.
     - fatal
     - Cm sized from Cm squared at least C_L x (I(MC1)/I(pass)) x (Cm + C_G).
       With MC1 near 7 nA that asks for 5.4 pF, and 6 pF is used.
     - ``loop.pm_g_deg`` at the minimum load, every corner (row phase_margin)
   * - R2
     - The EA crossed over above the FVF, and its path through MC1's source
       bypasses G, so a probe at G alone would miss it.
     - fatal
     - EA tail near 1 nA with 5 pF on VE keeps its crossover a decade below
       the FVF's. A second Tian probe breaks the loop at VCTRL.
     - ``loop.pm_ctrl_deg`` and ``loop.pm_g_deg``, the lesser is the row
   * - R3
     - Start-up could not finish in 300 us. VOUT slews at the pull-down
       current over Cm, and the EA alone took 780 us to charge VCTRL.
     - fatal
     - Until READY the EA follows VREF as a unity buffer, and VCTRL is set
       from VE by the follower. A 30 nA start-up pull-down on G until READY,
       which a replica of MC1 raises about 100 mV below the target.
     - ``startup.settle_us`` at both loads, every corner (row startup)
   * - R4
     - MC1's VSG grows with the adaptive current, VCTRL falls below the EA's
       tail node, the EA rails and VOUT sits high.
     - fatal
     - The EA drives VE near 0.9 V and an NMOS follower drops it to VCTRL.
       The follower carries a share of the replica current like MC1, so its
       shift grows with load as MC1's VSG does.
     - ``load_reg.ea_headroom_mv`` (VE minus the tail node), every corner
   * - R5
     - G's pull-up stayed at 10 nA at every load, so a release from 5 mA left
       VOUT high for 0.35 ms, and the fold's pole left little margin at 5 mA.
     - serious
     - G's load carries part of the replica current, and a replica of MC1
       mirrors ten times its excess over three times its expected current
       onto G.
     - ``step.overshoot_mv`` and ``step.settle_us`` on release, ``loop`` at
       full load
   * - R6
     - On the wake step the nine segment gates, at VIN, share their charge
       with G and turn every segment off at 500 uA.
     - serious
     - GATE_SW rejoins G through a current-limited path, and the transmission
       gate closes on a timer after the two have met.
     - ``regulator.wake_dip_mv`` (function rows)
   * - R7
     - A zero-bias pseudo-resistor for MD's gate gave an R x Cc of
       milliseconds that moved 600 times over process and temperature.
     - serious
     - A MOS resistor biased from IBIAS, about 20 MOhm with 1 pF of Cc, and
       MD's gate preset at enable by a replica that is ten times stronger
       during start-up.
     - ``step.md_peak_ua`` at every corner
   * - R8
     - MD idling at 5 nA gave too little pull-down for the retention step.
     - serious
     - MD idles at 15 nA. Only its excess over three times that reaches the fold,
       through a mirror of ten, and the same excess switches a PMOS that
       pulls G down directly.
     - ``step.undershoot_mv`` in retention, every corner
   * - R9
     - After a brown-out below about 0.5 V the level shifter could stay in
       retention.
     - minor
     - A weak pull toward active that only a powered RANGE = 1 overcomes.
     - brown-out case of ``benches/range.sp``, run once (see below)
   * - R10
     - A current-sink load in the start-up bench pulls VOUT negative while EN
       is low.
     - minor
     - The start-up bench loads VOUT with a resistor.
     - ``benches/startup.sp``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - MC1's VSG falls back by up to 140 mV after a release from 5 mA, and
       with VCTRL held by the slow EA, VOUT would stay low for hundreds of
       microseconds.
     - serious
     - The follower that sets VCTRL carries a share of the replica current at
       MC1's current density, so VCTRL moves with MC1's VSG and VE stays
       put.
     - ``step.settle_us`` after the release, and the release phase of the
       regulator bench
   * - S2
     - Entering retention at 500 uA turns nine segments off at once.
     - serious
     - GATE_SW is pulled up slowly, near 0.03 V/us, so that G can follow.
     - entry500 phase of the regulator bench (``regulator.dip_entry500_mv``)
   * - S3
     - RANGE driven to 1 by an unreset domain during start-up leaves one
       segment for the full load.
     - serious
     - The range block uses retention only once READY has risen.
     - ``benches/range.sp``
   * - S4
     - MD's charge was budgeted over 1 us, but the retention undershoot is
       used up in about 170 ns.
     - serious
     - Current gain after MD and the direct switch onto G.
     - ``step.undershoot_mv`` (rows undershoot_active and
       undershoot_retention)
   * - S5
     - Rows that bind extracted transistors are held only on the schematic.
     - serious
     - Not built yet. The drawn core gets its own configuration of kind
       analog with the idle, load_reg and step benches.
     - pending list (``layout``, ``extracted_rows``)

Third review: the first circuit at the corners
----------------------------------------------

The first whole regulator was simulated at every corner before this round.
M1 to M6 are the faults it showed, and R11 to R14 are the findings of a
reviewer who read the specification, the revised architecture and those
figures, and worked the cases by hand. Figures are schematic, from the run
named in the README's results table unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Start-up took 1035 us at ss and 0 C and 799 us at ss and 70 C to
       reach 2% of the settled VOUT. The old bench took a VOUT that was still
       drifting as final and called the row met.
     - serious
     - The start-up bench runs 1.5 ms and refuses a VOUT that still moves.
       Until READY the EA closes its loop through a replica of the VCTRL
       path with a 25 nA tail boost (see R13).
     - ``startup.settle_us`` (row startup), tests of the measurement on a
       drifting and an overshooting start-up
   * - M2
     - Retention undershoot 235 to 247 mV, active 297 mV at tt. MD gives
       microamps only after 150 mV of droop.
     - serious
     - Droop detector ldo_droop pulling G directly, and waking the range
       block.
     - ``step.undershoot_mv`` (rows undershoot_active and
       undershoot_retention), ``step.fire_ns``
   * - M3
     - A wake during a 500 uA to 5 mA ramp dropped VOUT to 0.36 V at ss, and
       the level shifter could fall back to retention.
     - serious
     - GATE_SW is pulled to G by about 10 uA and stopped at its level. RANGE
       falling and DROOP both start the join, and DROOP clears the shifter.
     - wake bench (rows wake_join, wake_ramp_dip, wake_ramp_settled)
   * - M4
     - Phase margin 39.1 degrees at ff_room in retention at the minimum load
       and 40.1 degrees at ff_hot in the active range at full load. No
       operating point at ss_cold active and ss_hot retention at high load.
     - serious
     - Not fixed yet.
     - ``loop.pm_deg`` (row phase_margin), pending list
   * - M5
     - Timestep collapse named at node VREF at the start-up release stopped
       10 to 12 of 30 mismatch samples.
     - serious
     - Not fixed yet. The stiff event sits on the READY latch and the enable
       edges, and VREF is only the node ngspice names.
     - mc bench (rows mismatch_vout and mc_idle), pending list
   * - M6
     - After a 5 mA release VOUT overshoots 155 to 287 mV and sags below the
       window some 60 us later. A second step 50 us after the release dips
       more than the first.
     - serious
     - Not fixed yet. Gated as rows of our own.
     - regulator bench (rows dip_step_after_release and the sag rows)
   * - R11
     - The detector's first budget (fire 50 ns after a 60 mV droop) misses
       the retention row, since the unhelped droop is 5e12 t^2 V.
     - serious
     - Budget counted from the ramp's start: pull by 100 ns in retention and
       40 ns in the active range.
     - ``step.fire_ns`` at every corner (rows droop_fire_retention and
       droop_fire_active)
   * - R12
     - An inverter held at its trip point draws several hundred nA at tt and
       1.32 V.
     - serious
     - A common-gate first stage whose idle current is a 20 nA sink from
       NB, a fixed share of IBIAS. Its firing current comes from the coupled
       droop.
     - idle bench at 1.08 and 1.32 V (row iq_idle), each mismatch sample's
       idle current (row mc_idle), the supply-step bench (row
       droop_quiet_on_supply_steps)
   * - R13
     - The replica preset alone leaves VE moving at the 1 to 2 nA tail, 250
       to 570 us for 100 mV.
     - serious
     - A 25 nA boost on the EA tail until READY, switched off by SU.
     - start-up bench against the settled value, both loads, every corner
       (row startup)
   * - R14
     - A wake that joins in 1 us is about three times too slow.
     - serious
     - Join by a 10 uA pull, started by RANGE and by DROOP.
     - wake bench at every corner (row wake_join)

Faults found on the drawn core
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 1 us steps to 100 or 250 uA at ss_cold oscillate, since the detector's pull outlasts VOUT's turn by 160 ns.
     - serious
     - A mirror of the pull lifts D1, ending the pulse as VOUT turns.
     - row partial_step_held
   * - L2
     - Entering retention at ff, 1.08 V, 0 C, the 50 mV sag trips the low-VOUT latch.
     - minor
     - DET's second sink is a third weaker, so DET rides out the slew of G.
     - rows retention_entry_held and retention_entry_held_fast_low

Brown-out case (R9)
-------------------

We ran the brown-out case once, on the range block's unit bench
(``benches/range.sp``). VOUT collapses to 0.3 V and recovers while RANGE's
driver collapses with it and is then released. The level shifter returned to
the active range every time. It flipped back at VOUT = 0.52 V at tt and 27 C,
0.62 V at ss and 0 C, and 0.35 V at ff and 70 C. A RANGE still driven to 1
through the brown-out keeps retention, as it should, since RANGE then asks
for it. READY stays set through this brown-out, which is the pessimistic
case for the block.
