# Bias block layout

`layout/bias.py` draws `zinlo_bias` from the sizes and nets of `ip/bias.spice` and stops if the two disagree. `make build/layout/zinlo_bias.gds` runs it with Magic's device generators. `signoff run signoff/zinlo_bias.toml` on the working tree over commit 2e26e0a ends SIGNOFF PASS: Magic and KLayout DRC are clean, LVS matches 63 devices and 8 ports, and the block's eight rows are met at tt, ss_cold and ff_hot on the extraction.

## Resistors before drawing

The four bias resistors were w=1 generic res_high_po (two units of l=335 in the core, one of l=405 each for nc and pc). Magic's generator draws no 1 um resistor, and the extraction names the drawn width's own model, so they are rewritten as the series units that the layout holds, one element a unit, in the 1.41 um model:

| resistor | before | now | at tt |
|---|---|---|---|
| core (degen to vss) | 2 x l=335, w=1 | 10 x l=93.62, res_high_po_1p41 | 218.39 kOhm, was 218.39 |
| nc_r1 (nc_source to vss) | l=405, w=1 | 6 x l=94.27, res_high_po_1p41 | 131.93 kOhm, was 131.93 |
| pc_r1 (vin to pc_source) | l=405, w=1 | 6 x l=94.27, res_high_po_1p41 | 131.93 kOhm, was 131.93 |

Four dummy units, shorted to vss, stand beside and between the three resistors, so that each resistor has a dummy at both ends. The lengths come from an operating point in ngspice of one unit of each length, with the model lines that `signoff sim` writes for tt. Each unit carries its own head, about 280 ohm at tt, which its length allows for.

In the kit's deck that signoff loads (`libs.tech/combined`), `sky130_fd_pr__res_high_po_1p41` and the other fixed widths are the generic res_high_po called at that width. The 230.05 ohm per um model of `libs.ref` is not the one simulated here. The width therefore moves the corners only through the poly bias in the body's effective width and through the heads, which carry no temperature coefficient. One unit of about 21.8 kOhm in each width, with the same model lines for each corner, read as follows relative to tt:

| width | ss_hot | ss_cold | ff_hot | against the former 1 um pair |
|---|---|---|---|---|
| 1 um, l=335 (before) | 1.1637 | 1.0940 | 0.8907 | |
| 0.69 um, l=45.7 | 1.1573 | 1.0890 | 0.8950 | -0.55%, -0.46%, +0.49% |
| 1.41 um, l=93.62 | 1.1670 | 1.0976 | 0.8878 | +0.29%, +0.33%, -0.33% |
| 2.85 um, l=189 | 1.1719 | 1.1018 | 0.8843 | +0.70%, +0.72%, -0.72% |
| 5.73 um, l=380 | 1.1743 | 1.1039 | 0.8826 | +0.91%, +0.91%, -0.91% |

1.41 um keeps closest to the former spread, within 0.33% at every corner, and it is the divider's width. Ten and six units keep the row of resistors about as tall as the transistor groups beside it.

## Bias bench

The bench no longer probes the start-up pull-up, whose name the extraction drops. The start-up is read from the branch currents of the measured stage units as before, and `startup_worst_us` gives the longest of the four start-up cases for the block's row.

The bench now integrates with Gear. With trapezoidal steps the unit currents rang from one step to the next after the low-power start-up at ss_cold (0.144 and 0.193 uA around 0.169 uA), so the 5% settling never came and `startup_lp_us` was empty. Both methods give the same averaged currents to five digits.

Runs, all from the schematic:
- before: `signoff sim signoff/zinlo.toml bias --corner C` at commit 2e26e0a (trapezoidal)
- before, Gear: the bench as it is now on the bias netlist of commit 2e26e0a, through a scratch configuration that differs from `signoff/zinlo.toml` only in that netlist
- after: the bench as it is now on the rewritten resistors with the wire loads still in, through the same kind of scratch configuration

| corner | run | iu_fast (uA) | iu_lp (uA) | iup_fast (uA) | iup_lp (uA) | ibias fast / lp (uA) | start-up fast / lp (us) |
|---|---|---|---|---|---|---|---|
| tt | before | 1.9357 | 0.24262 | 1.9460 | 0.24608 | 8.2945 / 8.3461 | 1.80 / 1.81 |
| tt | before, Gear | 1.9357 | 0.24262 | 1.9460 | 0.24608 | 8.2945 / 8.3461 | 1.81 / 1.99 |
| tt | after | 1.9358 | 0.24263 | 1.9461 | 0.24609 | 8.2945 / 8.3461 | 1.80 / 1.99 |
| ss_hot | before | 1.9042 | 0.23880 | 1.9001 | 0.24038 | 8.0626 / 8.1235 | 2.35 / 2.24 |
| ss_hot | after | 1.8984 | 0.23806 | 1.8943 | 0.23965 | 8.0381 / 8.0988 | 2.33 / 2.44 |
| ss_cold | before | 1.3746 | 0.17228 | 1.3362 | 0.16922 | 5.7343 / 5.7774 | 2.55 / 3.13 |
| ss_cold | after | 1.3696 | 0.17166 | 1.3314 | 0.16861 | 5.7136 / 5.7565 | 2.43 / 2.21 |
| ff_hot | before | 2.6327 | 0.33006 | 2.6860 | 0.33944 | 11.596 / 11.856 | 1.46 / 1.85 |
| ff_hot | after | 2.6422 | 0.33126 | 2.6956 | 0.34065 | 11.637 / 11.896 | 1.45 / 1.55 |

The leg currents at tt moved by less than 0.01%. At the slow corners they fall by 0.31% (ss_hot) and 0.36% (ss_cold), and at ff_hot they rise by 0.36%, the spread of the table above.

## Load step before drawing

`signoff sim ... load_step --corner ss_hot --at vdd=1.6`, core extracted, bias and pass blocks from their schematics:

| run | undershoot (mV) | overshoot (mV) |
|---|---|---|
| before: `signoff/zinlo.toml` at commit 2e26e0a | 238.28 | 211.44 |
| after: the rewritten resistors with their wire loads, pass block of commit 2e26e0a, scratch configuration | 238.49 | 211.57 |
| drawn: the bias block extracted, pass block of commit 2e26e0a, scratch configuration | 238.71 | 211.67 |

The rewrite costs 0.2 mV of undershoot, near the 0.5 mV that 0.31% less booster idle at 1.6 mV per percent predicts. The drawn block, with its 1.0 pF of wiring and no wire loads, comes to 238.71 mV, inside the specification's 250 mV and 1.2 mV above the 237.5 mV aim for the whole macro.

## Floorplan

The cell is 146.6 x 116.8 um (17125 um2 in signoff's figure), with 1001 fF of extracted wiring capacitance.

- The left column is one row of 26 resistor units in a p-tap ring: a dummy, the core's ten units, a dummy, then nc's six units, a dummy, pc's six and a dummy. Neighbouring units of one resistor are joined head to head on met1, and the ends reach met2 tracks above and below the row.
- The right column holds the transistors in five rings of at most two rows each, so that every diffusion lies within 15 um of a tap. From the bottom, in p-tap rings at vss: the nb leg's sink units with their seven low-power units, and a row of pb and pc copies; the core's four ratio units with the unit diode at their centre, between dummies, and a second row of pb and pc copies with the start-up pull-down; the nb leg's cascodes and the nc replicas, the four lvt leg switches side by side, the start-up kick and the nfets of the mode inverters. Then, in n-tap rings at vin: the core's diode and mirror pfets at the centre of the nb and nc copies, and the pb leg's source units with the start-up pull-up and the slow switch's pfet source; the pb leg's cascodes, the pc replicas and the pfets of the mode inverters.
- The slow-switch MIM (10 x 10 um) sits above the transistor column.
- Every strip and gate pad reaches a met2 track through a met1 stub, tracks meet met3 spines right of their column, and met4 straps join the two columns' spines.
- Pins are met3 labels on the spines. nb, nc, pb, pc, ffon, vin and vss run up to the top edge, which faces the core, and lpm runs down to the bottom edge. met5 is free.

The block's currents are a few uA, so no strap or via drop reaches a figure. The heaviest wire, vss at 12 uA at ff_hot, would need 80 ohm to drop 1 mV.

## Extracted against schematic

`signoff sim signoff/zinlo_bias.toml bias --corner tt` (extracted) and the same with `--schematic`:

| figure | schematic of commit 2e26e0a | schematic now | extracted |
|---|---|---|---|
| iu_fast (uA) | 1.9357 | 1.93575 | 1.93575 |
| iu_lp (uA) | 0.24262 | 0.242625 | 0.242625 |
| iup_fast (uA) | 1.946 | 1.94605 | 1.94605 |
| iup_lp (uA) | 0.24608 | 0.246085 | 0.246085 |
| ibias fast / lp (uA) | 8.2945 / 8.3461 | 8.2945 / 8.3461 | 8.2945 / 8.3461 |
| start-up fast / lp (us) | 1.80 / 1.81 | 1.79 / 1.99 | 2.13 / 2.33 |

The extraction holds capacitance only, so the settled currents equal the schematic's, and the wiring adds about 0.3 us to the start-up. The leg currents stay within 0.01% of those of commit 2e26e0a, inside the plan's 1%. `signoff run signoff/zinlo_bias.toml` gives the longest start-up at 2.82 us (ss_cold, extracted), against its limit of 19 us.

## Rows

Each row's limit and its derivation are in its `about` text in `signoff/zinlo_bias.toml`. The start-up row holds at all three corners. The leg and supply-current rows hold at tt only, since they come from the quiescent-current rows, which the specification states at typical. They were measured on the schematic first, with `signoff sim signoff/zinlo_bias.toml bias --corner C --schematic`.

## Not done

- `signoff/zinlo.toml` still simulates the bias block from its schematic. With the layout key added there, every row runs on the drawn block. Only load_step at ss_hot, 1.6 V has been run with the bias extracted (the scratch run above).
- The crossings were not rerun with the 1.41 um resistors.
