# ZINLO

ZINLO is an output-capacitor-less LDO for a power-management chip on SKY130. It regulates 1.2 V at 0 to 20 mA from a 1.6 to 1.95 V rail over -40 to 85 C, and stays stable with 0 to 100 pF on its output. The pin lpm selects a fast mode (low) or a low-power mode (high) that drops the bias to 1/8 and limits the load to 2 mA.

The loop has three stages and uses active-feedback and current-reuse feedforward compensation (AFCFC), after "Output capacitor-less low-dropout regulator using active-feedback and current-reuse feedforward compensation", sections 2 and 3. Every block is hand-written SPICE on the kit's devices, simulated in ngspice.

```
                     +--------------- Cm1b (direct) ---------------+
                     |  +------------ Cm1a via gmfb1 --------------+
                     |  |      +------ Cm2 via gmfb2 ----+         |
  vref ---+          v  v      v                         |         |
          | stage 1: folded cascode      n1  stage 2      pg  pass  |  vout
  fbi ----+ lvt pair, cascode mirror ----+--> (+gain) ---+--> pfet -+--> load
  ^                              nm -----|--> gmff1      |   Cmp    |  0-100 pF
  |                                      |   pg booster <-----------+
  |                                      +--> gmff2 (M21, n1 to vout)
  fb <-------------------- divider, res_high_po, 2/3 ----------------+
  bias: constant-gm core with start-up, switched 8:1 legs, mode inverters (ffon)
```

## Blocks

| subcircuit | file | ports | contents |
|---|---|---|---|
| zinlo | ip/zinlo.spice | vin vss vref lpm vout | top level, joins fb to fbi |
| zinlo_bias | ip/bias.spice | vin vss lpm nb nc pb pc ffon | beta multiplier on res_high_po, start-up, 8:1 switched legs, cascode bias, mode inverters |
| zinlo_stage1 | ip/stage1.spice | vin vss vref fbi n1 fb1 fb2 nm nb nc pb pc | folded cascode, nfet_01v8_lvt pair, tail 8 uA, fold sources 2 x 16 uA |
| zinlo_stage2 | ip/stage2.spice | vin vss n1 nm pg vout nb nc pb pc | positive-gain stage, gmff1 on nm, pg booster |
| zinlo_divider | ip/divider.spice | vout fb vss | 12 res_high_po units of 20 kOhm, 4 over 8, dummies at both ends |
| zinlo_core | ip/core.spice | vin vss vref fb fbi vout n1 pg ffon nb nc pb pc | stage 1, stage 2, divider, Cm1a, Cm1b, Cm2 |
| zinlo_pass | ip/pass.spice | vin vss pg n1 vout ffon | pfet_01v8 pass device 800/0.18 um, Cmp, M21 in two parts, gate-route wire load |

## Results

Every figure below is from the schematic, from `signoff run signoff/zinlo.toml` on this commit (the first cut), at the corners of the lock: tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V), ff_cold and ff_hot (1.95 V). No layout is drawn yet, so no figure is extracted, and the rows that the specification judges extracted are so far met or missed on the schematic only.

| row | limit | worst | where | status |
|---|---|---|---|---|
| undershoot | at most 250 mV | 265.9 mV | ss_hot | pending (156 mV at ff_cold, 219 mV at tt) |
| overshoot | at most 250 mV | 316.1 mV | ss_hot | pending (248 mV at ss_cold) |
| pm_fast | at least 45 deg | 52.0 deg | ss_cold, no load, 100 pF | met (schematic) |
| pm_lp | at least 45 deg | 53.8 deg | ss_cold, no load, 100 pF | met (schematic) |
| iq_fast | at most 120 uA | 110.2 uA | tt | met (schematic) |
| iq_lp | at most 30 uA | 17.0 uA | tt | met (schematic) |
| dropout | at most 300 mV | 238.8 mV | ss_cold | met (schematic) |
| psr | at least 40 dB | 51.2 dB | ss_hot, 1.6 V | met (schematic) |
| static_error | at most 2 % | 0.005 % | ss_hot, 1.6 V | met (schematic) |
| static_error_mismatch | at most 2 % | 1.42 % | tt, 1.95 V, sample 17 | met (schematic) |
| function_tt | at most 2 % | 0.016 % | tt | met (schematic) |
| function | at most 2 % | 0.052 % | ss_hot | met (schematic) |
| startup | at most 2 % | 2.14 % | ss_cold, low-power mode, 1 us ramp | pending |
| model_ugf | at most 20 % | not measured | | pending, no model yet |
| undershoot_150 (stretch) | at most 150 mV | 265.9 mV | ss_hot | missed, gates nothing |
| noise (stretch) | at most 100 uV | 65.8 uV | ss_hot | met (schematic) |

The unity-gain frequency at 20 mA and 100 pF is 1.09 MHz at tt in fast mode. The load step prints the figures of the design review on the same run: the pg slew is 4.3 to 6.2 V/us, the booster peaks at 46 to 69 uA (46 uA at ff_cold), and the least current of the stage-1 cascode branches stays positive (0.14 uA at ss_cold). Each unmet row is in `signoff/pending` with its figure.

## Commands

| command | what it does |
|---|---|
| `make` | the whole regulator at typical (bench regulate), with its results |
| `make test` | reads every configuration, runs `signoff run` on each one in `signoff/`, then the Python tests |
| `make corners` | every bench at every corner, one at a time, for the record |
| `bash .ci/run` | installs the Python packages and runs `make test`, as CI does |

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice and the SKY130 kit under `$PDK_ROOT`. It judges what the project built. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest). There is no Python measurement code yet, so `make test` runs no pytest.

## Changes to the plan

The plan's blocks, ports and budgets are kept, with these changes, each found by simulation and kept in `doc/failures.md`.

- Cm1 is split. Cm1a (about 1 pF) goes from vout to fb1 through gmfb1, as the plan has it, and Cm1b (about 3.9 pF) goes from vout straight onto n1. With the whole of Cm1 on fb1, the inner loop formed by stage 2, the pass device and Cm1 back into n1 was unstable from 0.5 mA up, because the current buffer turns resistive above gmfb1/Cm1 (7 MHz), below that loop's crossover of 20 to 100 MHz. The loop broken at fb hid it (80 degrees of margin while the regulator oscillated). Cm2 with gmfb2, gmff1 and gmff2 are unchanged, so the loop stays AFCFC.
- Cm2 is 2.6 pF, not 1 pF, so that the inner loop keeps its margin.
- A 2 pF Miller capacitor Cmp sits between pg and vout in the pass block. It damps the loop that the booster closes through pg and vout, which rang at about 50 MHz.
- The pass device is 800 um wide, not 1200 um. It still gives 24 mA at ss_cold with pg at 0.1 V and 225 mV across it, with less gate capacitance for the booster to slew.
- The fold sources are 5 times the unit area, because their current matching set most of the input offset (0.82 % sigma at the output with unit-sized sources).
- M21 is 7 stage-2 input devices in fast mode (about 50 uA) and 5 in low-power mode, within the quiescent budget.
- The MIM total is about 5000 um2 with Cb and Cmp, against the plan's 1300 to 2500 um2.

## Documents

- `doc/design_review.rst`: the findings of the design review with the bench and figure that cover each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/attempts/`: recorded attempts at rows that stay unmet.
