# farthing-rail

farthing-rail is an output-capacitor-free, nanoamp-quiescent LDO hard macro on IHP SG13G2. It supplies a microcontroller's always-on domain at 0.9 V from a 1.08 to 1.32 V rail over 0 to 70 C, and its main figure is the ground current at idle, at most 300 nA. The domain's 50 pF of cap_cmim decoupling is the only output capacitance. RANGE selects the active range (5 mA, all ten pass segments) or the retention range (500 uA, one segment).

The core is a flipped-voltage follower with hybrid biasing. A 1:1000 replica of the pass device raises the FVF's bias in proportion to load, and a dynamic-bias PMOS (MD), whose gate is coupled to VOUT through cap_cmim, turns an output droop into extra pull-down on the pass gate. A slow five-transistor error amplifier trims the DC level through a source follower that sets MC1's gate. A droop detector (ldo_droop) couples VOUT onto a common-gate stage that idles at a 20 nA share of the bias, and its pulse pulls G down and wakes the nine switched segments within tens of nanoseconds. Until READY the error amplifier closes its loop through a replica of the VCTRL path with a boosted tail, so VE is preset where VOUT will sit at every corner. On a wake, GATE_SW is pulled to G by about 10 uA and stopped at its level.

```
            VIN ────────────┬───────────────┬──────────────────────────┐
                            │               │                          │
   IBIAS ─► ldo_bias ──► bias lines    G load, release pull-up    pass segments
                            │               │                     0..9 + replica
   VREF ──► ldo_ea ── VE ─► follower ─► VCTRL                          │
             ▲                              │ MC1 (source on VOUT)     │
             │                              ▼                          │
             │                      F ─ fold ─ MC2 ──► G ──────────────┤ (segment 0)
             │                      ▲                  │    ldo_range  │
             │              ldo_dynbias (MD, Cc)       └─ TG ─ GATE_SW ┘ (segments 1..9)
             │                      ▲                            ▲
   VOUT ◄────┴──────────────────────┴─── Cm ──── G        EN, RANGE
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.08 to 1.32 V | input rail |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 0.9 V | regulated always-on domain |
| VREF | input | 0.9 V | reference, gate load only after start-up |
| IBIAS | input | 10 nA into the pin | bias current from the chip's reference |
| EN | input | VIN logic, raised after VIN is up | 1 regulates, 0 parks the pass device at VIN |
| RANGE | input | VOUT logic | 0 active range (5 mA), 1 retention range (500 uA) |

## Results

The core is drawn (`make layout`, 295.3 by 193.1 um, 57,033 um2) and signed off by its own configuration, `signoff run signoff/ldo_core.toml`, which ends `SIGNOFF PASS`: the kit's DRC finds no error, LVS matches the schematic, the extraction holds, the regulator built on the extracted core draws 89 to 225 nA at idle over every corner (ff_hot at the top), and the planted layout fault is caught by our rule script. Every bench of `signoff/ldo.toml` then simulates that extracted core, with capacitance only and the schematic's names kept (`make pex`, doc/design.rst, Layout), and pass segments 1 to 9 as schematic with the wire load that segment 0 extracts to. signoff's report says "on the schematic" for these rows, although each run's cells file holds the extracted core (its header reads "ldo_core, extracted by the project"), and segments 1 to 9 are the only schematic cells in it. The model's figures say so. All come from the run `signoff run signoff/ldo.toml` inside `bash .ci/run` on a fresh clone of commit 0223a5e, which ends `SIGNOFF OPEN` with both planted circuit faults caught. Where a row is not met, `signoff/pending` gives the reason.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Quiescent current, 100 nA load (iq_idle) | at most 300 nA | 118.5 nA | tt, 1.32 V | extracted core | met |
| VOUT window, minimum to full load (vout_window) | at most 35 mV | 10.6 mV (3.3 to 10.6) | ff_hot, active | extracted core | met |
| Undershoot, 5 mA in 1 us, active (undershoot_active) | at most 300 mV | 247.0 mV (204.9 to 247.0) | ff_hot | extracted core | met |
| Undershoot, 500 uA in 1 us, retention (undershoot_retention) | at most 150 mV | 148.3 mV (139.4 to 148.3) | ff_room | extracted core | met |
| Loop phase margin (phase_margin) | at least 45 deg | 48.3 deg | ff_hot, active | extracted core | met |
| Mismatch, VOUT at 5 mA, 30 samples (mismatch_vout) | at least 0.85 V | 0.888 V over all 30 samples | ss_cold, sample 15 | extracted core | met |
| Start-up to 2% of the settled VOUT (startup) | at most 300 us | 217.3 us (88.5 to 217.3) | ss_cold, minimum load | extracted core | met |
| Whole regulator, typical (function_typ) | at most 35 mV | 23.5 mV | tt | extracted core | met |
| Whole regulator, every corner (function) | at most 35 mV | 62.0 mV | ff_hot, the end of a release | extracted core | missed, pending |
| Model against transistors, active undershoot (model_undershoot) | at most 20 % | 18.4 % (0.7 to 18.4) | ff_hot | model and extracted core | met |
| Supply rejection at 1 MHz (psr_1mhz, stretch) | at most -20 dB | +0.44 dB | tt, 5 mA | extracted core | missed, gates nothing |
| Quiescent current, stretch (iq_stretch) | at most 150 nA | 118.5 nA | tt | extracted core | met |

Rows of our own, from the same run:

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| VOUT and state at the idle current's operating point (idle_vout, idle_state) | 0.865 to 0.935 V, READY and the range asked | 0.899 to 0.909 V, all four in state | met |
| Droop detector firing, retention (droop_fire_retention) | at most 100 ns | 178.3 ns at ss_hot (147 to 178) | missed, pending |
| Droop detector firing, active (droop_fire_active) | at most 40 ns | 65.8 ns at ss_hot (55 to 66) | missed, pending |
| Detector output while VIN steps (droop_quiet_on_supply_steps) | at most 0.3 V | 95 uV | met |
| Start-up at 5 mA with RANGE pulled up (range_startup) | at most 300 us | 325.1 us at ss_hot | missed, pending |
| Wake during a ramp from 500 uA to 5 mA, join (wake_join) | at most 300 ns | 91.5 ns at ss_hot | met |
| Wake during a ramp from 500 uA to 5 mA, dip and settled error (wake_ramp_dip, wake_ramp_settled) | 300 mV, 35 mV | 113.5 mV at ff_hot, 9.1 mV at ss_hot | met |
| Wake at a constant 500 uA, dip and settled error (wake_constant_dip, wake_constant_settled) | 150 mV, 35 mV | 44.1 mV at ss_hot, 8.2 mV at ff_hot | met |
| Wakes at 500 uA in the regulator sequence (dip_wake, dip_wake_again) | at most 150 mV | 43.0 mV at ss_hot | met |
| Dip of a 500 uA load in retention, regulator sequence (dip_retention_load) | at most 150 mV | 150.4 mV at tt | missed, pending |
| Idle current of each mismatch sample (mc_idle) | at most 300 nA | 103.2 nA, ss_cold sample 2, every sample settled in the window (0.889 to 0.916 V) | met |
| Fast step to 100 uA, 250 uA, 500 uA or 1 mA, active, error over the last 20 us of a 100 us hold (partial_step_held) | at most 35 mV | 11.4 mV at ff_hot, 100 uA (the settled level) | met |
| Retention entered at the minimum load, held and regulating 300 us later (retention_entry_held, retention_entry_held_fast_low) | held | held at every corner and at ff, 1.08 V and 0 C, after a sag of 41.7 to 81.4 mV | met |
| The model's own active undershoot (model_undershoot_active) | at most 300 mV | 225.2 mV at tt (201.5 to 225.2), from the model | met |

The regulator sequence's other rows are listed in `signoff/ldo.toml`, and those not met stand in `signoff/pending` with their figures. On the schematic, before the core was drawn, the range start-up and 500 uA load rows were met. The extracted core's wiring slows the droop detector's first stages, and doc/design.rst (Layout) and doc/failures.rst say how far the layout has been changed for it. The core is nearly five times the architecture's area budget, which `signoff/pending` lists.

A droop or a low VOUT holds the active range until RANGE is released. So a 500 uA step or a loaded retention entry leaves the regulator active, and the posts withhold the figures of a wake that starts in the active range rather than report a wake that did not happen. The regulator sequence and the wake bench therefore release RANGE after such an event, ask for retention again and reach 500 uA on a staircase, and every wake in them starts from retention at every corner.

The planted fault that drives the detector's pull from its second stage is caught by iq_idle on the extracted core, and the one that draws MD ten times too long by model_undershoot. The planted layout fault, substrate ties drawn with the n+ select, is caught by our rule script (LU.b).

The crossings of the specification's ranges beyond the locked corners (`make -k crossings`, `doc/design.rst`, schematic, before the core was drawn) show two failures that no locked corner shows, listed in `signoff/pending`: at ff, 1.08 V and 70 C the regulator does not hold 5 mA, and at fs, 1.08 V and 70 C the active undershoot is 313 mV. The datasheet (`doc/datasheet.rst`) still shows the schematic run of commit 904cf67.

## Using it

The project needs `signoff` (the sign-off command installed on the machine, see `signoff help`), ngspice 45, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with KLayout's module in `$PYTHON_EXE` for the kit's DRC deck, and Python 3 with numpy, pytest and klayout. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then a run ends `SIGNOFF OPEN` and prints what is still pending from `signoff/pending`.

On a fresh machine, these two commands, in this order, do the set-up and run the work:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs numpy, pytest and klayout into a venv under `build/`, then runs `make test`: the measurement, netlist and layout-rule tests, the drawn core built from its scripts and extracted (`make pex rules`), `signoff run signoff/ldo_core.toml` (DRC, LVS, extraction, the core's idle current at every corner and the planted layout fault) and `signoff run signoff/ldo.toml` over every corner on the extracted core, and prints `signoff/pending` (17 to 23 minutes on 8 cores in the last runs) |
| `make typ` | the whole regulator at the typical corner: start-up, load steps, .ac loop gain (Tian's double injection at G and VCTRL), .noise and the whole-regulator sequence |

`make typ` and the other simulation targets exit non-zero while a row they run is missed. Other targets are `make corners RANGE=active` (or `RANGE=retention`), `make mc VIN=1.08` (the fixed-seed 30-sample mismatch set at ss, 0 C), `make pass-sweep` (the pass device's leakage and drive sweep), `make model` (the model's command bench at every corner and its tables at tt), `make datasheet` (the plots and tables of `doc/datasheet.rst`, from the whole run in `build/signoff/ldo` or another named by `RUN=`, and its own runs for the curves, the line transient, noise, supply rejection and the hot idle current), `make compare-md` (the load step at every corner without MD's boost and without the detector's pull, on the transistors and on the model, recorded in `doc/datasheet.rst`) and `make -k crossings` (each block's shortest bench at the crossings of the specification's ranges beyond the locked corners, from `benches/crossings.toml`, outside CI, recorded in `doc/design.rst`).

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, `ldo_core` (everything but pass segments 1 to 9) and the top level `ldo` |
| `layout/` | the Magic scripts that draw the seven blocks, one a block, and assemble them into `ldo_core`, with the scripts that extract and match them, run by `make layout`, `make drc`, `make lvs` and `make pex` |
| `benches/` | plain ngspice decks, one a bench, with their Python post scripts in `benches/post/`, `settled.py` for the benches that take their operating point from a settling run, and the crossings' configuration |
| `measure/` | the measurement code: waveform reader, undershoot, overshoot, settling, phase margin from Tian's injections, and the checks of a settled operating point |
| `model/` | the behavioural model written as its equations, its block simulations and fits, and its command bench |
| `scripts/` | the datasheet generator, the comparison without MD, the pass-device sweep, the droop detector's unit bench at the crossings, our own layout-rule script (LU.b and wide-metal spacing), the writer of the extracted netlist and the layout picture |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the model on cases with a known answer, netlist rules, and the planted faults |
| `doc/` | the datasheet with its plots, design notes, the model, the design review table and the design failures met |

The datasheet is `doc/datasheet.rst`. The design is described in `doc/design.rst`, the model in `doc/model.rst`, the review findings and their coverage in `doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`.
