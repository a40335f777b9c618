# ZINLO

ZINLO is an output-capacitor-less LDO for a power-management chip on SKY130. It regulates 1.2 V at 0 to 20 mA from a 1.6 to 1.95 V rail over -40 to 85 C, and stays stable with 0 to 100 pF on its output. The pin lpm selects a fast mode (low) or a low-power mode (high) that drops the bias to 1/8 and limits the load to 2 mA. The full 20 mA may be drawn 2 us after lpm falls.

The loop has three stages and uses active-feedback and current-reuse feedforward compensation (AFCFC), after "Output capacitor-less low-dropout regulator using active-feedback and current-reuse feedforward compensation", sections 2 and 3. Every block is hand-written SPICE on the kit's devices, simulated in ngspice. All three leaf blocks (the core, the bias block and the pass block) are drawn by klayout.db scripts, a top cell joins them into one macro with a LEF abstract, and every row of the specification simulates the three extracted netlists.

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

| subcircuit | file | ports | contents | drawn by |
|---|---|---|---|---|
| zinlo | ip/zinlo.spice | vin vss vref lpm vout | top level, joins fb to fbi | layout/zinlo.py |
| zinlo_bias | ip/bias.spice | vin vss lpm nb nc pb pc ffon | beta multiplier on res_high_po_1p41 units, start-up, legs of eight units with seven diode units switched in for low-power mode, mode inverters | layout/bias.py |
| zinlo_stage1 | ip/stage1.spice | vin vss vref fbi n1 fb1 fb2 nm nb nc pb pc | folded cascode, nfet_01v8_lvt pair, tail 8 uA, fold sources 2 x 12 uA | in the core |
| zinlo_stage2 | ip/stage2.spice | vin vss n1 nm pg vout nb nc pb pc ffon | positive-gain stage, gmff1 on nm, pull-down and pull-up boosters on pg | in the core |
| zinlo_divider | ip/divider.spice | vout fb vss | 12 res_high_po units of 21 kOhm, 4 over 8, dummies at both ends | in the core |
| zinlo_core | ip/core.spice | vin vss vref fb fbi vout n1 pg ffon nb nc pb pc | stage 1, stage 2, divider, Cm1a, Cm1b, Cm2, Cmp with its series resistor | layout/core.py |
| zinlo_pass | ip/pass.spice | vin vss pg n1 vout ffon | pfet_01v8 pass device 800/0.18 um, M21 in two parts, the macro's supply lanes | layout/pass.py |

## Pins

| pin | layer | size (um) | use |
|---|---|---|---|
| vin | met4, one lane over the pass device's sources | 16.0 x 8.4 | supply, 1.6 to 1.95 V, power pin |
| vss | met4, one lane over M21 | 11.9 x 23.2 | ground pin |
| vout | met4, two lanes over the pass device's drains | 13.3 x 13.6 each | regulated 1.2 V, power pin |
| vref | met4, at the left edge | 89.7 x 0.6 | 0.8 V reference, signal |
| lpm | met3, at the bottom edge | 0.4 x 52.6 | mode input, high for low-power mode, signal |

The supply pins sit at the macro's right, just below the channel under the core, and run vertically, so a chip's horizontal met5 drops onto them by via4. The macro has no met5, and the LEF obstructs neither met4 nor met5 over these pins.

The steps that the four scripts share (placing a Magic device, rows of fingers with their tracks and spines, a tap ring, a via stack, a label) live in `layout/common.py`. Magic's generators draw each device size once, from the list that each script writes.

## The drawn macro

| cell | size (um) | area (um2) | extracted wiring | LVS |
|---|---|---|---|---|
| zinlo_core | 209.8 x 140.6 | 29501 | 1714 fF | 69 devices, 13 ports |
| zinlo_bias | 146.6 x 116.8 | 17125 | 1001 fF | 63 devices, 8 ports |
| zinlo_pass | 23.3 x 56.6 | 1318 | 434 fF | 4 devices, 6 ports |
| zinlo | 209.8 x 276.7 | 58039 | 3268 fF | 136 devices, 5 ports |

The core sits on top. The bias block sits below it at its left edge, and the pass block, turned so that its pins face up, at its right. Every net between blocks crosses the channel between them on one met4 track, with met3 drops from the blocks' pins. The core's pins are its met3 spines, which drop straight down out of it. pg and n1 run from the core's spines to the pass block's edge on two of these tracks. With the pass cell's own wiring that is 62.4 fF on pg and 29.1 fF on n1 beyond the core, inside the budgets of 150 and 30 fF (C lines summed per net, the macro's netlist of `signoff run signoff/zinlo_macro.toml` less the core's of `signoff extract signoff/zinlo_core.toml zinlo_core`, on the tree of commit 44bc3fa). The divider senses vout at the pass block's vout lane, so the drop of the straps inside the pass block sits inside the loop. The rows of `signoff/zinlo.toml` join the three extractions by `ip/zinlo.spice` without the top cell's tracks, and the macro's own load-step row simulates them. The macro's pins are labelled on metal. vin, vss and vout are the pass block's met4 lanes, each carried into the top cell with its pin shape, so that Magic writes each lane whole as a port. vref is on its track at the macro's left edge, and lpm is on the bias block's bottom edge. `make layout` has Magic write the LEF abstract `build/layout/zinlo.lef`, with vin and vout as power pins and vss as a ground pin. The MIM totals 5534 um2, 5434 um2 of it in the core. `doc/zinlo_layout.png` shows the macro and `doc/supply_lanes.png` the pass block's corner, with the pins outlined in red.

The pass block's budgets are counted in `doc/pass_layout.md` (wiring from the block's extraction, straps by hand at the high values of the kit's tech LEF, and `python layout/pass.py` prints the same count on every build). Each lane is a pin on which a chip's met5 may land anywhere, so the count starts at the lane's far end.

| item | budget | drawn |
|---|---|---|
| pg wiring | at most 150 fF | 55.0 fF in the block, 62.4 fF with the top cell's track |
| n1 wiring | at most 30 fF | 13.8 fF in the block, 29.1 fF with the top cell's track |
| vin, lane's far end to device | at most 0.1 ohm | 90.1 mohm: 1134 mcon, 1302 via1, 504 via2 and 640 via3 cuts, a met4 lane 16.0 um wide |
| vout, lanes' far end to device | at most 0.1 ohm | 91.6 mohm: 1080 mcon, 1240 via1, 480 via2 and 696 via3 cuts, two met4 lanes of 13.3 um |
| current at 40 mA | the tech LEF's per cut and per um | every cut of the pass device's path at least five times under its limit, strips at 0.96 of 2.8 mA/um, lanes at 2.5 and 1.5 of 6.8 mA/um |

vss is counted too, at 0.177 ohm from its lane's far end to M21's band, with its cuts and lane within their limits at 40 mA. It is not held to the 0.1 ohm of the pass device's two sides, because it carries only the block's ground current, under 0.5 mA. The extraction holds capacitance only, so no row sees these resistances. At 20 mA the two sides drop 3.6 mV at most, which the pass block's drop row allows for with its 4 mV. The top cell's own tracks carry only the bias and sense currents. The bias block's figures before and after its resistors were rewritten, and its floorplan, are in `doc/bias_layout.md`.

### Pins a chip can reach

The bench `pins` in `signoff/zinlo_macro.toml` tries the LEF as a chip would, with OpenROAD and the kit's sky130hd platform files (tech LEF, the standard-cell LEF for the site, the platform's tracks). `benches/pins.tcl` places the macro in a 400 x 420 um die. pdngen lays one met5 strap for each supply net across that net's pins, read from the database, and hooks vin, vss and vout (a power net of its own) through a macro grid. place_pins puts vref and lpm on the die's edge, and the global and detailed routers take them there. `benches/pins.py` first checks the LEF's pins against the ports of the extracted macro. From the routed DEF it then finds the pins that no wiring of their net reaches and counts the via4 cuts and met5 width that join each supply net to its pins.

| figure | row | figure today |
|---|---|---|
| detailed routing violations | at most 0 | 0 |
| pins left unconnected | at most 0 | 0 |
| vin, via4 and met5 | at least 40 mA each | 30 cuts (74.7 mA), 6.0 um (61.0 mA) |
| vss, via4 and met5 | at least 40 mA each | 21 cuts (52.3 mA), 6.0 um (61.0 mA) |
| vout, via4 and met5 | at least 40 mA each | 48 cuts (119.5 mA), 6.0 um (61.0 mA) |

The figures come from `signoff run signoff/zinlo_macro.toml` in the clean-clone CI run of commit 44bc3fa, where the bench takes about a second. At the platform's own grid of 1.6 um met5 a crossing holds three via4 cuts (7.5 mA), so the bench lays straps as wide as the pins allow. The planted fault `vss_pin_buried` labels vss on the met3 over its buried met2 band, as the pin was drawn before the lanes. DRC and LVS stay clean, the LEF buries vss under the met4 obstruction, and the bench reads vss unconnected with no via4, which both pins_unconnected and vss_via4 catch.

## Results

The figures come from `signoff run signoff/zinlo.toml` in the clean-clone CI run of commit 8b49546, with all three blocks extracted (capacitance only). An earlier clean-clone run of commit acdf4b1, before the loop and load-step decks took KLU, gave the same figures to the last printed digit. The clean-clone CI run of commit 44bc3fa, with the supply lanes drawn in the pass block, gave the same figures again. The clean-clone CI run of commit 09bd6a6, after the benches became shared with ZINLO50, gave the same figures but for the load step, whose finer steps only around the edges read the undershoot at 234.5 mV (was 234.8) and the overshoot at 211.9 mV (was 212.0). The corners are those of the lock: tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, res and cap high), ff_cold and ff_hot (1.95 V, res and cap low). The rows that move with the supply also run at 1.6 and 1.95 V at every corner. The aim column holds the 5% margin that we aim at on the whole macro, which gates nothing. `doc/attempts/` records the changes that reached it.

| row | limit | aim | worst | where | status |
|---|---|---|---|---|---|
| undershoot | at most 250 mV | 237.5 mV | 234.5 mV | ss_hot, 1.6 V | met (extracted) |
| overshoot | at most 250 mV | 237.5 mV | 211.9 mV | ss_hot, 1.6 V | met (extracted) |
| pm_fast | at least 45 deg | 47.3 deg | 49.9 deg | ff_hot, 1.95 V, output break, 500 uA, 100 pF | met (extracted) |
| pm_lp | at least 45 deg | 47.3 deg | 50.4 deg | ss_cold, 1.95 V, output break, 2 mA, 2 pF | met (extracted) |
| iq_fast | at most 120 uA | 114 uA | 112.9 uA | tt | met (extracted) |
| iq_lp | at most 30 uA | 28.5 uA | 28.4 uA | tt | met (extracted) |
| dropout | at most 300 mV | | 243.5 mV | ss_cold | met (extracted) |
| psr | at least 40 dB | | 48.1 dB | ss_hot, 1.6 V | met (extracted) |
| static_error | at most 2 % | | 0.003 % | ff_hot, 1.6 V | met (extracted) |
| static_error_mismatch | at most 2 % | | 1.02 % | tt, 1.95 V, sample 6 | met (extracted) |
| function_tt | at most 2 % | | 0.003 % | tt | met (extracted) |
| function | at most 2 % | | 0.013 % | ss_hot, 1.6 V | met (extracted) |
| startup | at most 2 % | | 0.003 % | ff_hot, 1.6 V | met (extracted) |
| model_ugf | at most 20 % | | 0.11 % | ff_cold | met (model against the extracted blocks) |
| undershoot_150 (stretch) | at most 150 mV | | 234.5 mV | ss_hot, 1.6 V | missed, gates nothing |
| noise (stretch) | at most 100 uV | | 59.3 uV | ss_hot | met (extracted) |

The specification judges iq, dropout, psr and static error on the schematic. They run here on the extracted blocks, and the extraction holds capacitance only, so their DC figures equal the schematic's.

The load step holds its time step at 0.25 to 1 ns over the first microsecond after each edge and at up to 10 ns elsewhere, which moved the undershoot by 0.33 mV at ss_hot, 1.6 V against a 1 ns step throughout and made the run five to six times shorter. Its deepest point is a dip about 20 ns wide, and the 10 ns step that the bench used before read it 17 mV low (see `doc/failures.md`). With the pass block drawn the undershoot fell from 238.3 to 233.6 mV at ss_hot, 1.6 V (`signoff sim signoff/zinlo.toml load_step`, commit dc82ae5), because the drawn gate route carries 55 fF where the schematic held an estimate of 150 fF. The same run also prints these figures, which no row judges:

| figure | range over corners and supplies |
|---|---|
| loop crossover at 20 mA and 100 pF, fast mode (ugf_mhz) | 0.63 to 1.03 MHz |
| loop crossover at 2 mA and 100 pF, low-power mode | 0.17 to 0.29 MHz |
| pg slew on the rising load edge / falling load edge | 4.3 to 6.5 / 4.3 to 5.8 V/us |
| undershoot 2 us after low-power mode ends | 132.2 to 230.5 mV |
| peak output deviation at a mode change (mode_kick_mv) | 32.1 to 63.2 mV |
| settling within 1 % after a load edge | 0.36 to 0.68 us |
| peak M21 current after the falling edge, read at the pass block's vss port | 252 to 361 uA |

The loop benches take five ac sweeps at each load, the four injections with no load capacitance and a test current at the output, and add each capacitance to them by exact linear algebra, since the capacitance does not move the operating point; every figure equals that of a separate run at each point. They break the loop at the divider tap and at the output and sweep ten loads in fast mode (0 to 20 mA, close together from 30 to 500 uA) and eight in low-power mode (0 to 2 mA), each with 0, 2, 5, 10, 30, 50 and 100 pF. pm_deg is the least margin over both breaks and every point, and ugf_mhz is the tap break's crossing at the last load with 100 pF. The output break has two valleys. One is at 100 pF and 200 to 500 uA, and the other at 2 to 5 pF and a few mA, sharp enough that 0 and 10 pF alone read 2 to 6 degrees high. `make loop-dense` reruns both benches on 22 fast-mode or 18 low-power loads by 11 capacitances (1 pF apart up to 3 pF). With all three blocks extracted (capacitance only), `make loop-dense` at ss_cold (commit 8b49546) read 54.19 degrees in fast mode at 1.6 V (3 mA, 3 pF) against loop_fast's 54.25 (3 mA, 5 pF), and 51.19 at 1.95 V (5 mA, 5 pF) against 51.48 (10 mA, 10 pF). In low-power mode it found the benches' own point and figure at both supplies, 51.84 and 50.43 degrees at 2 mA and 2 pF. At ff_hot and 1.95 V, where the least pm_fast sits, `signoff sim benches/loop_dense.toml loop_fast_dense --corner ff_hot --at vdd=1.95` (commit 0bf20a9) read 49.86 degrees at 500 uA and 100 pF, the bench's own point and figure, with 700 uA 0.001 degrees above it. A parabola through those points puts the floor near 49.7 degrees at about 590 uA, an estimate that no run checks. The benches' figures are those of `signoff run signoff/zinlo.toml` at commit acdf4b1, whose extracted netlists are the same.

## ZINLO50, the 50 mA variant

ZINLO50 regulates 1.2 V at 0 to 50 mA from a 3.0 to 3.6 V rail over -40 to 85 C, with 0 to 100 pF and no external capacitor, from the same 0.8 V reference and the same mode pin, through the same three-stage AFCFC loop. lpm comes from the chip's 1.8 V logic. The variant is in schematic, with estimated wire loads (pg 200 fF, n1 30 fF), and is not drawn yet. Its rows are our own, carried over from the specification's where the figure carries over, in `signoff/zinlo50.toml`, which is not locked. The 1.2 V macro and its lock are unchanged.

Every device that can see more than 1.95 V across two terminals is a g5v0d10v5 device, and the stress row checks every transistor over start-up, the load step, low-power mode and a 3.0 to 3.6 V line step. The thin devices that set matching and copies stay thin: the nfet_01v8_lvt pair, the fold sources, the stage-1 mirror, the stage-2 input device and M21, the booster replicas' sinks and the pull-down booster's output mirror. No mirror and no cascode bias crosses oxides.

```
                 vin (3.0 to 3.6 V)
                  |
   fold sources (thin) -- fold-node clamps (thin diodes)
                  |
   fold cascodes (thick, pch) ------> n1 ---> stage 2 input (thin, under a thick cascode, nch)
   pair cascodes (thick, nch)          |        |         thick pull-up mirror --> pg --> pfet_g5v0d10v5
   lvt pair (thin) on vref / fbi       |        +-- gmff1 (thin, under a thick cascode) ^      1000/0.5 um
   mirror (thin) --> nm ---------------+        boosters: thin copies under thick cascodes    |
                                       +--> M21 (thin, gmff2, n1 to vout) <-------------------+--> vout
   bias: constant-gm core on thick units, thin nb/nc/pb legs, thick replicas for nch and pch,
         lpm read by a thick nfet against a 0.3 uA pull-up
```

| subcircuit | file | ports | contents |
|---|---|---|---|
| zinlo50 | ip/zinlo50.spice | vin vss vref lpm vout | top level, joins fb to fbi |
| zinlo50_bias | ip/zinlo50_bias.spice | vin vss lpm nb nc pb nch pch ffon | constant-gm core on g5v0d10v5 units; nb, nc and pb legs on the 1.2 V units; nch (thick nfet cascode sources 0.8 to 1.0 V above vss) and pch (thick pfet cascode sources 0.22 to 0.43 V under vin) from legs with thick replicas; lpm read by a thick nfet against a 0.3 uA pull-up, in low-power mode until the core runs |
| zinlo50_stage1 | ip/zinlo50_stage1.spice | vin vss vref fbi n1 fb1 fb2 nm nb nc pb nch pch | the 1.2 V folded cascode with g5v0d10v5 cascodes over the lvt pair's drains, thick fold cascodes and a thin pfet diode clamp on each fold node |
| zinlo50_stage2 | ip/zinlo50_stage2.spice | vin vss n1 nm pg vout nb nc pb nch pch ffon | thin input under a thick cascode, thick pull-up mirror, gmff1 under a thick cascode, pull-down booster with a thin output mirror under a thick cascode, pull-up booster on thick units |
| zinlo_divider | ip/divider.spice | vout fb vss | shared with the 1.2 V macro |
| zinlo50_core | ip/zinlo50_core.spice | vin vss vref fb fbi vout n1 pg ffon nb nc pb nch pch | the stages, the divider, Cm1a 30 x 30 um, Cm1b 42 x 42 um, Cm2 33 x 33 um, Cmp 32 x 32 um with 1.2 kOhm; 5102 um2 of MIM with the boosters' |
| zinlo50_pass | ip/zinlo50_pass.spice | vin vss pg n1 vout ffon | pfet_g5v0d10v5 pass device 1000/0.5 um, thin M21 in two parts with a thick fast-mode switch, pg and n1 wire-load estimates |

| pin | use |
|---|---|
| vin | supply, 3.0 to 3.6 V |
| vss | ground |
| vref | 0.8 V reference |
| lpm | mode input from 1.8 V logic, high (from 1.6 V) for low-power mode, low under 0.2 V |
| vout | regulated 1.2 V, 0 to 50 mA in fast mode, 0 to 2 mA in low-power mode |

The figures come from `signoff run signoff/zinlo50.toml -v` at commit 5d5fe05 (schematic), and the clean-clone CI run of commit 09bd6a6 gave the same figures. The corners are tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, res and cap high) and ff_cold and ff_hot (3.6 V, res and cap low), and the rows that move with the supply also run at 3.0 and 3.6 V at every corner. The whole configuration takes 4 min 20 s alone on 8 cores.

| row | limit | worst | where | status |
|---|---|---|---|---|
| undershoot | at most 250 mV | 317.6 mV | ss_hot, 3.0 V | unmet, pending, out of reach after three attempts (schematic) |
| overshoot | at most 250 mV | 450.8 mV | ss_hot, 3.0 V | unmet, pending, out of reach after three attempts (schematic) |
| pm_fast | at least 45 deg | 48.3 deg | ff_cold, 3.6 V, output break, 500 uA, 100 pF | met (schematic) |
| pm_lp | at least 45 deg | 61.0 deg | ss_hot, 3.0 V | met (schematic) |
| iq_fast | at most 120 uA | 117.3 uA | tt | met (schematic) |
| iq_lp | at most 30 uA | 23.4 uA | tt, lpm at 1.8 V | met (schematic) |
| headroom | at most 2.7 V | 2.32 V | ss_hot | met (schematic) |
| psr | at least 40 dB | 48.7 dB | ss_cold, 3.0 V | met (schematic) |
| static_error | at most 2 % | 0.021 % | ss_cold, 3.0 V | met (schematic) |
| static_error_mismatch | at most 2 % | 0.93 % | tt, 3.0 V, sample 4 | met (schematic) |
| function_tt | at most 2 % | 0.011 % | tt | met (schematic) |
| function | at most 2 % | 0.047 % | ss_cold, 3.0 V, lpm at 1.6 V | met (schematic) |
| startup | at most 2 % | 0.0018 % | ff_hot, 3.0 V | met (schematic) |
| stress | at most 1.95 V on thin oxide | 1.65 V | ss_hot, M21 drain to bulk on the overshoot | met (schematic) |
| stress_thick | at most 5.5 V on g5v0d10v5 | 3.77 V | ff_cold | met (schematic) |
| undershoot_150 (stretch) | at most 150 mV | 317.6 mV | ss_hot, 3.0 V | missed, gates nothing |
| noise (stretch) | at most 100 uV | 59.2 uV | ss_hot | met (schematic) |

The undershoot and overshoot stay unmet. The load ramps at 0.5 mA/ns into 100 pF, so the output loses 250 mV in the first 10 ns unless the pass device has moved several milliamperes by then, which takes about 0.45 V on pg. The boosters idle at a few microamperes and follow the dip one e-fold per 45 mV, so they give under 100 uA at a 100 mV dip. `doc/attempts/` records the three attempts and the analysis, and `signoff/pending` holds both rows with their figures. The planted fault `pair_cascodes_left_out` (the stage-1 cascodes of the design review's R27 left out) is caught by the stress row, at 3.17 to 3.73 V on the thin pair. The variant's bias bench (`benches/zinlo50/bias.sp`) is listed in the configuration for `signoff sim` and holds no row, so `signoff run` does not run it.

Changes to the plan's variant, each found by simulation and kept in `doc/failures.md` or `doc/attempts/`:
- Cm2 is 33 x 33 um, not the 1.2 V core's 36 x 36 um, because it is most of the charge on pg: 24 x 24 um took 60 mV off the overshoot and left 39 degrees at the output break at 200 uA and 100 pF.
- The pull-down booster's output mirror is thin (0.42/0.3 um) under one thick cascode onto pg, which charges its gate node within a few ns; thick copies cost 18 mV of undershoot. Every thick mirror and replica is at l=1, since at l=0.5 a thick copy with 2.5 V across it carries twice its share.
- The pull-up booster's coupling capacitor is 2 x 2 um. Larger ones let its own loop through the pass device relax at ss_cold with no load, and the function row failed there.
- Each fold node has a thin pfet diode to vin, which holds it within 1.5 V of vin while the bias starts.
- M21 bleeds about 64 uA at tt, not 55 uA, and the whole variant draws 117.3 uA in fast mode.
- The headroom deck draws its 50 mA from 30 us, after the slowest start-up (about 25 us at ss_cold, 3.0 V), because a current sink on an output that is still starting pulls it below ground.

## Configurations

Each configuration in `signoff/` is run whole by CI. The top cell is never listed in `signoff/zinlo.toml`, where it would hide its children's layouts.

| configuration | kind | what it judges | figures |
|---|---|---|---|
| zinlo.toml | models | every row of the specification on the three extracted blocks, and the half-width pass device, which dropout catches | above |
| zinlo_core.toml | analog | the core alone: Magic DRC, the kit's KLayout deck, LVS, and the open-loop gain from fbi to pg of at least 90 dB; the cross-quad fault, which lvs catches | core_gain 103.1 dB at worst |
| zinlo_bias.toml | analog | the bias block alone: DRC, LVS, its start-up (at most 19 us) and its unit and supply currents at tt (within 1% of those of commit 2e26e0a) | start-up 2.82 us at ss_cold, units 1.93575 and 1.94605 uA in fast mode |
| zinlo_pass.toml | analog | the pass block alone: DRC, LVS and its drop at 20 mA with the gate at 0 V (at most 265 mV, the specification's 300 mV less the straps' 4 mV and 31 mV for the gate) | 236.9 mV at ss_cold, 159.7 mV at ff_hot |
| zinlo_macro.toml | analog | the whole macro: DRC, LVS, the LEF against the layout, the load step's undershoot on the whole extraction with the top cell's tracks at tt, ss_hot and ff_cold, and the pins bench in OpenROAD; the buried vss pin, which the pins bench catches | 235.5 mV at ss_hot (1.6 V), 132.9 mV at ff_cold; 0 violations, 0 unconnected pins, at least 52.3 mA on each supply |
| zinlo50.toml | models | every row of ZINLO50, the 50 mA variant, in schematic, and the stage-1 cascodes left out, which the stress row catches | above |
| zinlo_crossings.toml | models | pm_fast and pm_lp at ss_rclow_cold, the thinnest crossing of passives against transistors, and the M21 fault, which pm_lp catches | pm_fast 50.7 deg at 1.6 V and pm_lp 53.9 deg at 1.95 V; the fault reads 22.2 deg |

The limits of the bias, pass and macro rows are our own, derived from the specification's budgets in each row's about text. `doc/crossings.md` has the runs with the passives crossed against the transistors.

## Model

The Python model in `model/` writes the small-signal loop as built, one current equation a node, and solves it over frequency. Its nodes are fbi, fb, fb1, fb2, nm, n1, pg, pgz and vout, with the sense gate and mirror node of each booster. Its parameters are named after the circuit: gm1 (half into each fold node), the fold conductances, gmfb1 and gmfb2 with the cascodes' output conductance, the mirror, gm2 with the pole of its mirror gate, gmff1, Rz, each booster's sense gm, mirror node and output gm, the pass device's gm, gds and gate capacitances, M21's gmff2 and gds, the divider's ratio and resistance, the load, and Cm1a, Cm1b, Cm2, Cmp, Cb and Cu.

The command bench `model` fits these parameters at each corner from port measurements on the extracted blocks. It holds every model node at the closed loop's operating point, drives one node at a time and reads the currents into the others at 10 Hz and 1 MHz. The compensation capacitors are the MIM units and wiring that the extracted netlist places between the same nets, and each MIM unit is valued by a small AC run at the corner. The pass block is measured at its own ports, with ffon held apart from the supply. Its supply column then sees the pass device alone, which splits the output's conductance between the pass device and M21, so no device of a drawn block is probed. What the named terms leave out stays in the model as leftover conductances and capacitances, mostly through the cascode bias net pc, which the fold nodes stir. The bench then breaks the transistor loop at the divider tap by double injection, as loop_fast does, and compares the two crossings with 100 pF at 0.1, 2 and 20 mA in fast mode and at 2 mA in low-power mode. `ugf_error_pct` is the worst of the four. Because the fit reads the same operating points that the transistor loop runs at, agreement near 0.1 % is expected. The bench also prints `ugf_*_named_mhz`, the model's crossing with the leftover couplings between nodes dropped, which stays within 0.6 % of the transistors (0.59 % at ff_hot), so the named terms alone carry the loop.

Model against transistors, from the run above (crossing in MHz, phase margin in degrees, 100 pF, loop broken at the tap):

| corner | fast, 0.1 mA | fast, 2 mA | fast, 20 mA | low-power, 2 mA | ugf_error_pct |
|---|---|---|---|---|---|
| tt | 0.937 / 0.937, 73.6 / 73.5 | 0.843 / 0.844, 77.5 / 77.3 | 0.820 / 0.821, 77.5 / 77.4 | 0.220 / 0.220, 75.1 / 75.1 | 0.094 |
| ss_cold | 0.710 / 0.710, 73.8 / 73.7 | 0.660 / 0.661, 75.7 / 75.6 | 0.631 / 0.632, 75.4 / 75.3 | 0.168 / 0.168, 73.5 / 73.5 | 0.093 |
| ss_hot | 0.756 / 0.757, 75.0 / 74.8 | 0.682 / 0.683, 79.4 / 79.3 | 0.640 / 0.640, 79.2 / 79.0 | 0.170 / 0.170, 74.3 / 74.3 | 0.097 |
| ff_cold | 1.167 / 1.168, 71.4 / 71.2 | 1.060 / 1.061, 73.6 / 73.5 | 1.031 / 1.032, 73.4 / 73.3 | 0.285 / 0.285, 76.3 / 76.3 | 0.107 |
| ff_hot | 1.204 / 1.204, 73.1 / 72.9 | 1.054 / 1.055, 78.7 / 78.4 | 1.025 / 1.026, 78.9 / 78.7 | 0.285 / 0.285, 75.8 / 75.8 | 0.085 |

Each cell gives the model and then the transistors. The same bench gives the static errors and the noise from the model, beside the transistor benches of the same run:

| corner | model noise (uV) | noise bench (uV) | model load and line error (%) | static_error (%) | model offset sigma (mV) | model mismatch error, 3 sigma (%) |
|---|---|---|---|---|---|---|
| tt | 53.5 | 53.7 | 0.0006 | 0.0018 / 0.0014 | 2.83 | 1.07 |
| ss_cold | 50.2 | 50.6 | 0.0006 | 0.0011 / 0.0010 | 2.91 | 1.10 |
| ss_hot | 59.0 | 59.3 | 0.0009 | 0.0018 / 0.0019 | 2.82 | 1.06 |
| ff_cold | 47.7 | 47.8 | 0.0005 | 0.0014 / 0.0012 | 2.85 | 1.07 |
| ff_hot | 55.8 | 55.9 | 0.0009 | 0.0031 / 0.0026 | 2.77 | 1.05 |

static_error is given at 1.6 and 1.95 V. It reads in steps of 0.0004 %, the resolution of its printed levels, so it says only that the regulation error is far below the limit. The mismatch run's worst of 30 samples is 1.02 % at tt, inside the model's 3-sigma 1.07 %. The model's offset counts threshold mismatch only, from the kit's coefficients and the drawn gate areas of the pair, the fold sources and the mirror, and the divider's ratio sigma is 0.04 %. Its noise leaves out the pass device and stage 2, which the loop gain suppresses.

## Commands

| command | what it does |
|---|---|
| `make` | the whole regulator at typical (bench regulate), with its results |
| `make layout` | generates the device cells with Magic, draws the core, the bias block, the pass block and the top cell in `build/layout/`, and has Magic write `build/layout/zinlo.lef` |
| `make picture` | renders `doc/zinlo_layout.png` and `doc/supply_lanes.png` from the drawn macro |
| `make test` | reads every configuration, draws the macro, runs `signoff run` on each configuration in `signoff/`, then the Python tests |
| `make corners` | every bench at every corner, one at a time, for the record |
| `make crossings` | the benches at the crossings of passives against transistors, outside CI |
| `make datasheet` | runs the plot decks, writes the plots and the table of electrical characteristics for `doc/datasheet.md` from the last `signoff run signoff/zinlo.toml`, outside CI |
| `make loop-dense` | the loop benches on a dense grid of loads and capacitances where their least margins sit, outside CI |
| `bash .ci/run` | installs the Python packages and runs `make test`, as CI does. `make test` runs the seven configurations side by side. On a clean clone of commit 09bd6a6 with an empty HOME, on an otherwise idle machine of 8 cores, it took 21 min 29 s, with ZINLO50's configuration in it, and ended SIGNOFF PASS for each configuration of the 1.2 V macro and SIGNOFF OPEN for `signoff/zinlo50.toml` (its undershoot and overshoot, both in `signoff/pending`), with 126 Python tests passed. |

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice, Magic, netgen, KLayout's Python module, the SKY130 kit under `$PDK_ROOT`, and OpenROAD with the flow's sky130hd platform under `$FLOW_HOME` for the pins bench. It judges what the project built. Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Python packages come from `requirements.txt` (numpy, scipy, matplotlib, pytest). `make test` ends with the Python tests in `tests/`, which cover the model, the model bench's reading of ngspice output, the datasheet's readers of waveforms and results, the strap count, the pins bench's readers of LEF, DEF and OpenROAD's log, and the stress measurement (`benches/stress.py`), which reads ngspice's flattened netlist and raw file and gives the largest voltage across any two terminals of each transistor.

Five planted faults check the checks, each a patch in `tests/cases/` that signoff applies to a copy. The layout fault patches the row builder in `layout/common.py` so that the gate stubs take their nets right to left, which wires the cross-quad's diagonal halves to the wrong gates, and lvs catches it in `signoff/zinlo_core.toml`. A second layout fault labels the vss pin on its buried band in `layout/pass.py`, and the pins bench catches it in `signoff/zinlo_macro.toml`. The two circuit faults are slips in the pass block, made in `layout/pass.py` and `ip/pass.spice` alike, so LVS still matches and the extraction carries them, with `make layout` as their build. One takes M21's always-on part from the fast-mode switch node, and pm_lp catches it in `signoff/zinlo_crossings.toml`, where it reruns two loop_lp runs instead of the ten of `signoff/zinlo.toml`. The other draws the pass fingers 5 um wide instead of 10 um, and dropout catches it in `signoff/zinlo.toml`. The fifth, in ZINLO50's schematic, leaves out the stage-1 pair's thick cascodes, and the stress row catches it in `signoff/zinlo50.toml`. On the drawn block, before the supply lanes, it read 395.3 mV of drop at ss_cold (`signoff sim signoff/zinlo_pass.toml pass_drop` on a patched copy). It also moves the model: at tt and 20 mA the fitted pass-device gm falls from 91.1 to 56.1 mS and the model's crossing from 0.820 to 0.798 MHz (`signoff sim signoff/zinlo.toml model --corner tt` on a patched copy and on the clean tree, both at commit 855e1f0, all three blocks extracted).

## Changes to the plan

The plan's blocks and budgets are kept, with these changes, each found by simulation and kept in `doc/failures.md`.

- Cm1 is split. Cm1a (1.8 pF) goes from vout to fb1 through gmfb1, and Cm1b (3.5 pF) goes from vout straight onto n1. With the whole of Cm1 on fb1, the inner loop through stage 2, the pass device and Cm1 was unstable from 0.5 mA up. Cm2 with gmfb2, gmff1 and gmff2 are unchanged, so the loop stays AFCFC.
- Cm2 is 2.6 pF, not 1 pF. Smaller values lose the light-load margin at the output break.
- A 2 pF Miller capacitor Cmp with about 1.2 kOhm in series sits between pg and vout. It belongs to the core, not the pass block, so the loop break at the output also opens the local loop that Cmp closes around the pass device.
- The pull-down booster's output mirror is w=0.42 l=0.3, short so that its gate node follows the load edge within a few ns, and its sense device is 6.5 um wide, so that the short mirror's extra copy current does not raise the bleed. At l=0.5 the mirror lagged the edge and the undershoot was 246 mV.
- The pg booster has a mirror image that pulls pg up on the falling load edge. Both boosters take a replica bias that does not move with the mode, hold their sense gates on the replica in low-power mode and switch most of their output fingers off there, so they are ready the moment low-power mode ends.
- The stage-2 input device and M21 are built of w=4 l=0.5 um units in weak inversion, for the most gmff2 from a given bleed. The input device is three units, and M21 is eighteen units always on and two more in fast mode. gmff2 is what holds the margin at the output break with 100 pF and a few hundred uA of load. The fast-mode part was four units until the macro was drawn. Halving it took iq_fast to 112.9 uA for 0.1 degree at the output break and 1.2 mV of undershoot (`doc/attempts/iq_fast_1.md`).
- The fold sources are six bias units each (12 uA). With the kit's mismatch read correctly (mult equal to m on every kit transistor), larger ones bought no offset worth their capacitance on fb1 and fb2.
- Every bias leg always carries its eight units. Low-power mode switches seven diode units onto each leg, slowly, so mode changes do not kick the output and low-power start-up runs on fast bias.
- The pass device is 800 um wide, not 1200 um. A 720 um device bought 1.1 mV of undershoot for 6.5 mV of overshoot and 20 mV of dropout, and was not kept (`doc/attempts/undershoot_1.md`).
- The divider's units are 21 kOhm (4.8 uA), not 20 kOhm, which took iq_lp to 28.4 uA (`doc/attempts/iq_lp_1.md`).
- The bias resistors are series units of the kit's 1.41 um width, the width that Magic's generator draws and that the extraction names, with their lengths set so that the leg currents at tt stay within 0.01% of those of the former 1 um resistors. In the kit's deck that signoff loads (`libs.tech/combined`), `sky130_fd_pr__res_high_po_1p41` is the generic res_high_po at w=1.41, not the separate model of 230 ohm per um with its own spread, so the slow corners lose about 0.3% of bias current rather than the 2 to 4% first estimated.
- The supply pins are met4 lanes over the pass block, not straps across the macro, because the core is covered in met4 and a strap over the macro's height would be 2.6 ohm. The lanes' resistance is counted from each lane's far end, so vin and vout keep 8 to 10% of their 0.1 ohm budget. vss is counted but not held to that budget, since it carries under 0.5 mA.
- The pass block's gate route is drawn. Its 55 fF replaces the 150 fF estimate, and the wire loads of the pass and bias blocks are gone.
- No bench or model probes a device. load_step reads M21 at the pass block's vss port, the bias bench reads its start-up from the stages' branch currents, and the model fits the pass block from its port admittances.
- The loop_break bench, which compared double injection with an inductor break at tt, held no row and left the project at commit d71c9fb. Its last figures are in `doc/design_review.rst` under R6.
- The MIM total is 5434 um2, against the plan's 1300 to 2500 um2, and the loop crosses at 0.63 to 1.03 MHz at 20 mA and 100 pF (ugf_mhz over the locked corners and both supplies, extracted, commit 710d21f), not 2 to 5 MHz. Both follow from the larger compensation that the output break needs at light load. Mending the inner loop through gmff2 and Cmp's resistor took Cm1b from 44 to 42 um and gave 2 to 4 degrees at the output break with 100 pF, but cost 1.4 degrees at its other valley in low-power mode (47.7 against 49.1 degrees at 2 mA, 2 pF, ss_cold, 1.95 V, extracted). Cm2 still sets the damping of pg and keeps its 36 um.

## Documents

- `doc/datasheet.md`: the datasheet, with its plots and the generated `doc/characteristics.md`.
- `doc/design_review.rst`: the findings of the design reviews with the bench and figure that cover each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/crossings.md`: the runs at the crossings of passives against transistors.
- `doc/attempts/`: recorded attempts at the margin aims, and the three attempts at ZINLO50's undershoot and overshoot. No row of the specification is unmet.
- `doc/supply_lanes.png`: the pass block's corner of the macro, with the supply pins outlined.
- `doc/pass_layout.md` and `doc/bias_layout.md`: the floorplans of the pass and bias blocks, the pass block's strap count and the bias block's figures before and after its resistors were rewritten.
