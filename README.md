# ZINLO

ZINLO is an output-capacitor-less LDO for a power-management chip on SKY130. It regulates 1.2 V at 0 to 20 mA from a 1.6 to 1.95 V rail over -40 to 85 C, and stays stable with 0 to 100 pF on its output. The pin lpm selects a fast mode (low) or a low-power mode (high) that drops the bias to 1/8 and limits the load to 2 mA. The full 20 mA may be drawn 2 us after lpm falls.

The loop has three stages and uses active-feedback and current-reuse feedforward compensation (AFCFC), after "Output capacitor-less low-dropout regulator using active-feedback and current-reuse feedforward compensation", sections 2 and 3. Every block is hand-written SPICE on the kit's devices, simulated in ngspice. The core (both stages, the divider and the compensation capacitors) is drawn by a klayout.db script, and the regulator's runs simulate its extracted netlist.

```
                     +--------------- Cm1b (direct) -----------------+
                     |  +------------ Cm1a via gmfb1 ----------------+
                     |  |      +------ Cm2 via gmfb2 ----+           |
  vref ---+          v  v      v                         |  Cmp+Rz   |
          | stage 1: folded cascode      n1  stage 2      pg ---+     |  vout
  fbi ----+ lvt pair, cascode mirror ----+--> (+gain) ---+--> pfet -+--> load
  ^                              nm -----|--> gmff1      |          |  0-100 pF
  |                                      |   pull-down and pull-up  |
  |                                      |   boosters on pg <-------+
  |                                      +--> gmff2 (M21, n1 to vout)
  fb <-------------------- divider, res_high_po, 2/3 ----------------+
  bias: constant-gm core with start-up, 8:1 legs always driven, mode inverters (ffon)
```

## Blocks

| subcircuit | file | ports | contents |
|---|---|---|---|
| zinlo | ip/zinlo.spice | vin vss vref lpm vout | top level, joins fb to fbi |
| zinlo_bias | ip/bias.spice | vin vss lpm nb nc pb pc ffon | beta multiplier on res_high_po, start-up, legs of eight units with seven diode units switched in for low-power mode, mode inverters |
| zinlo_stage1 | ip/stage1.spice | vin vss vref fbi n1 fb1 fb2 nm nb nc pb pc | folded cascode, nfet_01v8_lvt pair, tail 8 uA, fold sources 2 x 12 uA |
| zinlo_stage2 | ip/stage2.spice | vin vss n1 nm pg vout nb nc pb pc ffon | positive-gain stage, gmff1 on nm, pull-down and pull-up boosters on pg |
| zinlo_divider | ip/divider.spice | vout fb vss | 12 res_high_po units of 20 kOhm, 4 over 8, dummies at both ends |
| zinlo_core | ip/core.spice | vin vss vref fb fbi vout n1 pg ffon nb nc pb pc | stage 1, stage 2, divider, Cm1a, Cm1b, Cm2, Cmp with its series resistor: the drawn cell |
| zinlo_pass | ip/pass.spice | vin vss pg n1 vout ffon | pfet_01v8 pass device 800/0.18 um, M21 in two parts, gate-route wire load |

The drawn core is 209.8 x 136.6 um (28662 um2) with 5434 um2 of MIM and 1713 fF of extracted wiring capacitance (commit 710d21f). `doc/core_layout.png` shows it. The pass device and its gate route stay schematic with an estimated wire load.

## Results

The figures come from `signoff run signoff/zinlo.toml` at commit 710d21f, with the core extracted (capacitance only) and the bias block and pass block from their schematics. The corners are those of the lock: tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, res and cap high), ff_cold and ff_hot (1.95 V, res and cap low). The rows that move with the supply also run at 1.6 and 1.95 V at every corner.

| row | limit | worst | where | status |
|---|---|---|---|---|
| undershoot | at most 250 mV | 238.3 mV | ss_hot, 1.6 V | met (extracted) |
| overshoot | at most 250 mV | 211.4 mV | ss_hot, 1.6 V | met (extracted) |
| pm_fast | at least 45 deg | 48.9 deg | ss_cold, 1.95 V | met (extracted) |
| pm_lp | at least 45 deg | 47.6 deg | ss_cold, 1.95 V, 2 mA, 2 pF | met (extracted) |
| iq_fast | at most 120 uA | 118.3 uA | tt | met (core extracted) |
| iq_lp | at most 30 uA | 28.6 uA | tt | met (core extracted) |
| dropout | at most 300 mV | 243.5 mV | ss_cold | met (core extracted) |
| psr | at least 40 dB | 48.1 dB | ss_hot, 1.6 V | met (core extracted) |
| static_error | at most 2 % | 0.003 % | ff_hot, 1.6 V | met (core extracted) |
| static_error_mismatch | at most 2 % | 0.84 % | tt, 1.95 V, sample 6 | met (core extracted) |
| function_tt | at most 2 % | 0.003 % | tt | met (core extracted) |
| function | at most 2 % | 0.013 % | ss_hot, 1.6 V | met (core extracted) |
| startup | at most 2 % | 0.003 % | ff_hot, 1.6 V | met (core extracted) |
| model_ugf | at most 20 % | 0.11 % | ff_cold | met (model against the extracted core) |
| undershoot_150 (stretch) | at most 150 mV | 238.3 mV | ss_hot, 1.6 V | missed, gates nothing |
| noise (stretch) | at most 100 uV | 59.2 uV | ss_hot | met (core extracted) |

The load step runs with a 1 ns time step. Its deepest point is a dip about 20 ns wide, and the 10 ns step that the bench used before read it 17 mV low (see `doc/failures.md`). The same run also prints these figures, which no row judges:

| figure | range over corners and supplies |
|---|---|
| loop crossover at 20 mA and 100 pF, fast mode (ugf_mhz) | 0.63 to 1.03 MHz |
| loop crossover at 2 mA and 100 pF, low-power mode | 0.17 to 0.28 MHz |
| pg slew on the rising load edge / falling load edge | 4.3 to 6.4 / 4.3 to 5.8 V/us |
| undershoot 2 us after low-power mode ends | 134.5 to 234.4 mV |
| peak output deviation at a mode change (mode_kick_mv) | 31.8 to 61.6 mV |
| settling within 1 % after a load edge | 0.36 to 0.68 us |
| peak M21 current after the falling edge | 230 to 331 uA |

The loop benches break the loop at the divider tap and at the output and sweep ten loads in fast mode (0 to 20 mA, close together from 30 to 500 uA) and eight in low-power mode (0 to 2 mA), each with 0, 2, 5, 10, 30, 50 and 100 pF. pm_deg is the least margin over both breaks and every point, and ugf_mhz is the tap break's crossing at the last load with 100 pF. The output break has two valleys. One is at 100 pF and 200 to 500 uA, and the other at 2 to 5 pF and a few mA, sharp enough that 0 and 10 pF alone read 2 to 6 degrees high. `make loop-dense` reruns both benches on 22 fast-mode or 18 low-power loads by 11 capacitances (1 pF apart up to 3 pF). At commit 4801ffc, with the core extracted, at ss_cold and 1.95 V where both least margins sit, the dense grid read 48.51 degrees in fast mode (5 mA, 5 pF) against the benches' 48.84 (10 mA, 10 pF), and 47.70 degrees in low-power mode at the benches' own point (2 mA, 2 pF). An earlier dense run at commit 22d7bd1 found the light-load valley within 0.15 degrees of the grid at ss_rclow_cold and ff_cold. The dense grid was not rerun after the booster change of commit b0f97cc.

`signoff run signoff/zinlo_core.toml` judges the drawn core alone. Magic DRC and the kit's KLayout deck are clean, netgen LVS matches 70 devices and 13 ports, and the open-loop gain from fbi to pg is at least 90 dB at every corner. `doc/crossings.md` has the runs with the passives crossed against the transistors, and `signoff run signoff/zinlo_crossings.toml` holds pm_fast and pm_lp at ss_rclow_cold, once the thinnest of them, to the specification's 45 degrees.

## Model

The Python model in `model/` writes the small-signal loop as built, one current equation a node, and solves it over frequency. Its nodes are fbi, fb, fb1, fb2, nm, n1, pg, pgz and vout, with the sense gate and mirror node of each booster. Its parameters are named after the circuit: gm1 (half into each fold node), the fold conductances, gmfb1 and gmfb2 with the cascodes' output conductance, the mirror, gm2 with the pole of its mirror gate, gmff1, Rz, each booster's sense gm, mirror node and output gm, the pass device's gm, gds and gate capacitances, M21's gmff2 and gds, the divider's ratio and resistance, the load, and Cm1a, Cm1b, Cm2, Cmp, Cb and Cu.

The command bench `model` fits these parameters at each corner from port measurements on the extracted core. It holds every model node at the closed loop's operating point, drives one node at a time and reads the currents into the others at 10 Hz and 1 MHz. The compensation capacitors are the MIM units and wiring that the extracted netlist places between the same nets, and each MIM unit is valued by a small AC run at the corner. The schematic pass block is measured at its own ports, and device probes go only to it. What the named terms leave out stays in the model as leftover conductances and capacitances, mostly through the cascode bias net pc, which the fold nodes stir. The bench then breaks the transistor loop at the divider tap by double injection, as loop_fast does, and compares the two crossings with 100 pF at 0.1, 2 and 20 mA in fast mode and at 2 mA in low-power mode. `ugf_error_pct` is the worst of the four. Because the fit reads the same operating points that the transistor loop runs at, agreement near 0.1 % is expected. The bench also prints `ugf_*_named_mhz`, the model's crossing with the leftover couplings between nodes dropped, which stays within 0.6 % of the transistors, so the named terms alone carry the loop.

Model against transistors, from the run above (crossing in MHz, phase margin in degrees, 100 pF, loop broken at the tap):

| corner | fast, 0.1 mA | fast, 2 mA | fast, 20 mA | low-power, 2 mA | ugf_error_pct |
|---|---|---|---|---|---|
| tt | 0.940 / 0.940, 74.0 / 73.9 | 0.842 / 0.843, 77.7 / 77.5 | 0.818 / 0.818, 77.7 / 77.5 | 0.220 / 0.220, 75.1 / 75.1 | 0.096 |
| ss_cold | 0.713 / 0.714, 74.1 / 74.0 | 0.661 / 0.661, 75.9 / 75.8 | 0.632 / 0.632, 75.6 / 75.5 | 0.169 / 0.169, 73.5 / 73.5 | 0.096 |
| ss_hot | 0.761 / 0.761, 75.3 / 75.2 | 0.683 / 0.683, 79.6 / 79.5 | 0.640 / 0.641, 79.4 / 79.2 | 0.170 / 0.170, 74.4 / 74.4 | 0.100 |
| ff_cold | 1.167 / 1.168, 71.7 / 71.6 | 1.055 / 1.056, 73.7 / 73.6 | 1.025 / 1.026, 73.5 / 73.4 | 0.285 / 0.285, 76.4 / 76.4 | 0.109 |
| ff_hot | 1.204 / 1.204, 73.6 / 73.4 | 1.049 / 1.050, 78.9 / 78.6 | 1.019 / 1.020, 79.1 / 78.8 | 0.285 / 0.285, 75.8 / 75.8 | 0.088 |

Each cell gives the model and then the transistors. The same bench gives the static errors and the noise from the model, beside the transistor benches of the same run:

| corner | model noise (uV) | noise bench (uV) | model load and line error (%) | static_error (%) | model offset sigma (mV) | model mismatch error, 3 sigma (%) |
|---|---|---|---|---|---|---|
| tt | 53.4 | 53.6 | 0.0006 | 0.0018 / 0.0014 | 2.83 | 1.07 |
| ss_cold | 50.1 | 50.5 | 0.0006 | 0.0011 / 0.0010 | 2.91 | 1.10 |
| ss_hot | 58.9 | 59.2 | 0.0009 | 0.0018 / 0.0019 | 2.82 | 1.06 |
| ff_cold | 47.7 | 47.8 | 0.0005 | 0.0014 / 0.0012 | 2.85 | 1.08 |
| ff_hot | 55.7 | 55.8 | 0.0009 | 0.0030 / 0.0026 | 2.78 | 1.05 |

static_error is given at 1.6 and 1.95 V. It reads in steps of 0.0004 %, the resolution of its printed levels, so it says only that the regulation error is far below the limit. The mismatch run's worst of 30 samples is 0.84 % at tt, inside the model's 3-sigma 1.07 %. The model's offset counts threshold mismatch only, from the kit's coefficients and the drawn gate areas of the pair, the fold sources and the mirror, and the divider's ratio sigma is 0.04 %. Its noise leaves out the pass device and stage 2, which the loop gain suppresses.

## Commands

| command | what it does |
|---|---|
| `make` | the whole regulator at typical (bench regulate), with its results |
| `make layout` | generates the device cells with Magic and draws `build/layout/zinlo_core.gds` |
| `make picture` | renders `doc/core_layout.png` from the drawn core |
| `make test` | reads every configuration, draws the core, runs `signoff run` on each configuration in `signoff/`, then the Python tests |
| `make corners` | every bench at every corner, one at a time, for the record |
| `make crossings` | the benches at the crossings of passives against transistors, outside CI |
| `make datasheet` | runs the plot decks, writes the plots and the table of electrical characteristics for `doc/datasheet.md` from the last `signoff run signoff/zinlo.toml`, outside CI |
| `make loop-dense` | the loop benches on a dense grid of loads and capacitances where their least margins sit, outside CI |
| `bash .ci/run` | installs the Python packages and runs `make test`, as CI does |

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice, Magic, netgen, KLayout's Python module and the SKY130 kit under `$PDK_ROOT`. It judges what the project built. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest). `make test` ends with the Python tests in `tests/`, which cover the model, the model bench's reading of ngspice output and the datasheet's readers of waveforms and results.

Three planted faults check the checks, each a patch in `tests/cases/` that signoff applies to a copy. A patch to `layout/core.py` wires the cross-quad's diagonal halves to the wrong gates, and lvs catches it. A patch to `ip/pass.spice` takes M21's always-on part from the fast-mode switch node, and the pm_lp row catches it. A patch to `ip/pass.spice` draws the pass device's fingers 5 um wide instead of 10 um, and the dropout row catches it (401.7 mV at ss_cold on a copy, run with `signoff sim` at commit 791d860). It also moves the model: at tt and 20 mA the fitted pass-device gm falls from 91.1 to 56.1 mS and the model's crossing from 0.728 to 0.713 MHz (`signoff sim signoff/zinlo.toml model --corner tt` on a patched copy and on the clean tree, both at commit 791d860, core extracted).

## Changes to the plan

The plan's blocks and budgets are kept, with these changes, each found by simulation and kept in `doc/failures.md`.

- Cm1 is split. Cm1a (1.8 pF) goes from vout to fb1 through gmfb1, and Cm1b (3.5 pF) goes from vout straight onto n1. With the whole of Cm1 on fb1, the inner loop through stage 2, the pass device and Cm1 was unstable from 0.5 mA up. Cm2 with gmfb2, gmff1 and gmff2 are unchanged, so the loop stays AFCFC.
- Cm2 is 2.6 pF, not 1 pF. Smaller values lose the light-load margin at the output break.
- A 2 pF Miller capacitor Cmp with about 1.2 kOhm in series sits between pg and vout. It belongs to the core, not the pass block, so the loop break at the output also opens the local loop that Cmp closes around the pass device.
- The pull-down booster's output mirror is w=0.42 l=0.3, short so that its gate node follows the load edge within a few ns, and its sense device is 6.5 um wide, so that the short mirror's extra copy current does not raise the bleed. At l=0.5 the mirror lagged the edge and the undershoot was 246 mV.
- The pg booster has a mirror image that pulls pg up on the falling load edge. Both boosters take a replica bias that does not move with the mode, hold their sense gates on the replica in low-power mode and switch most of their output fingers off there, so they are ready the moment low-power mode ends.
- The stage-2 input device and M21 are built of w=4 l=0.5 um units in weak inversion, for the most gmff2 from a given bleed. The input device is three units, and M21 is eighteen units always on and four more in fast mode. gmff2 is what holds the margin at the output break with 100 pF and a few hundred uA of load.
- The fold sources are six bias units each (12 uA). With the kit's mismatch read correctly (mult equal to m on every kit transistor), larger ones bought no offset worth their capacitance on fb1 and fb2.
- Every bias leg always carries its eight units. Low-power mode switches seven diode units onto each leg, slowly, so mode changes do not kick the output and low-power start-up runs on fast bias.
- The pass device is 800 um wide, not 1200 um.
- The MIM total is 5434 um2, against the plan's 1300 to 2500 um2, and the loop crosses at 0.63 to 1.03 MHz at 20 mA and 100 pF (ugf_mhz over the locked corners and both supplies, extracted, commit 710d21f), not 2 to 5 MHz. Both follow from the larger compensation that the output break needs at light load. Mending the inner loop through gmff2 and Cmp's resistor took Cm1b from 44 to 42 um and gave 2 to 4 degrees at the output break with 100 pF, but cost 1.4 degrees at its other valley in low-power mode (47.7 against 49.1 degrees at 2 mA, 2 pF, ss_cold, 1.95 V, extracted). Cm2 still sets the damping of pg and keeps its 36 um.

## Documents

- `doc/datasheet.md`: the datasheet, with its plots and the generated `doc/characteristics.md`.
- `doc/design_review.rst`: the findings of the design reviews with the bench and figure that cover each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/crossings.md`: the runs at the crossings of passives against transistors.
- `doc/attempts/`: recorded attempts at rows that stay unmet.
