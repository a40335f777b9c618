# Pass block layout

`layout/pass.py` draws `zinlo_pass` from the sizes and nets of `ip/pass.spice` and stops if the two disagree. `make build/layout/zinlo_pass.gds` runs it with Magic's device generators. The figures below come from that build and from `signoff run signoff/zinlo_pass.toml` on the working tree over commit 2e26e0a, where Magic and KLayout DRC are clean and LVS matches 4 devices and 6 ports.

## Floorplan

The cell is 24.9 x 53.1 um (1320.7 um2). All six pins sit on the left edge, which faces the core.

- The 80 pass fingers (pfet_01v8, w=10 l=0.18) form two rows of 40, turned on their side so that the strips run away from the core. One row sits above the pg spine and one below, in one n-well inside a vin n-tap ring that is tied to the vin strap by ten li-to-met3 stacks on its left side.
- Each source and drain strip carries met1 (widened to 0.26 um) and met2 (0.28 um), joined by via1 along its whole length. The source strips rise by via2 to met3 over the half of the rows nearer the core, and the drain strips over the far half. The vin strap is that met3, running from the left edge. The vout met3 over the far half rises by via3 to one met4 plate, which covers the block and reaches the left edge. met5 is left free.
- At l=0.18 the generator alternates the gate contacts between the two ends of the fingers, so a met1 bar down each side of the rows picks them up. A met1 spine between the two rows joins both bars and runs out to the left edge, where it climbs to a met3 pin set in a notch of the vin strap.
- The switch, M21b (4 units) and M21a (18 units) form one row under the array, in that order from the left edge, inside a vss p-tap ring. met2 bands run across the row, with vss at the bottom of the strips, s21 in the middle and the vout stacks up to the met4 plate at the top. n1 runs on a met1 bar over the gate contacts and leaves for the left edge on met2. ffon leaves on met1.
- Pins: vin on met3 (the strap's whole edge), vout on met4 (the plate's edge), and pg, n1, ffon and vss on 0.8 um met3 pads.

## Wiring capacitance

These come from the C lines of `signoff extract signoff/zinlo_pass.toml zinlo_pass`, summed over every line that touches the net. Device capacitance is not in them.

| net | wiring | budget | largest parts |
|---|---|---|---|
| pg | 55.3 fF | 150 fF | vin 33.5 fF, vout 19.5 fF, vss 2.3 fF |
| n1 | 14.5 fF | 30 fF | vss 7.9 fF, vout 5.3 fF, s21 0.8 fF |

## Strap resistance

The count runs from the pin to the device's li strips, at the high values of the kit's tech LEF (`sky130_fd_sc_hd__max.tlef`). Per cut, mcon is 23 ohm, via1 15 ohm, and via2 and via3 8 ohm. Per square, met1 and met2 are 0.145 ohm, and met3 and met4 0.056 ohm. The LEF gives licon no resistance, so licon and li count as part of the device. The method is as follows:

- A strap counts its squares from the pin to the diffusion. Over the diffusion it sinks its current evenly into the strips, and that run counts for a third of its squares. The pin is taken as the strap's whole edge.
- Within one strip the cuts of each level are in parallel. met1 and met2 together (0.269 ohm/um) carry the current along the strip from the via2 run a out to the whole length L, which adds 0.269 (L - a)^2 / (3 L) ohm.
- The fingers set each strip's share of the current. Each row's end strips feed one finger and the others feed two, so the array is the sum of (f/80)^2 times each strip's resistance.

| path | count | ohm |
|---|---|---|
| vin strips | 42 strips, 38 of two fingers and 4 of one. Each has 27 mcon, 31 via1 and 12 via2 over a run of 4.8 of 10 um, for 0.852 + 0.484 + 0.667 + 0.242 = 2.245 ohm. In total 1134 mcon, 1302 via1 and 504 via2 | 2.245 x 156/6400 = 0.0547 |
| vin strap | met3, 3.15 um from the edge to the diffusion across 42.2 um (the ring's 43.8 um less the 1.6 um pg notch), then a third of a 4.8 um run over 43.8 um, 0.111 squares | 0.0062 |
| vin total | | 0.0609 (1.2 mV at 20 mA) |
| vout strips | 40 strips of two fingers, each the same as a vin strip. In total 1080 mcon, 1240 via1 and 480 via2 | 2.245 x 160/6400 = 0.0561 |
| vout via3 | 1212 cuts from the drain half of met3 to the plate | 0.0066 |
| vout strap | met4, 8.36 um from the edge to the drain half across 40.54 um, then a third of a 4.8 um run, 0.246 squares | 0.0138 |
| vout total | | 0.0765 (1.5 mV at 20 mA) |

The count leaves out three things. It leaves out the flow in the vout met3 between the via3 field and the drain strips' via2, which stays within one strip pitch (0.96 um). It leaves out M21's current on vout, at most a few hundred uA. It also leaves out the top cell's straps up to these pins.

Current at 40 mA, against the LEF's DCCURRENTDENSITY. Each strip of two fingers carries 1 mA.

| where | at 40 mA | limit |
|---|---|---|
| mcon, per cut | 0.037 mA | 0.36 mA |
| via1, per cut | 0.032 mA | 0.29 mA |
| via2, per cut | 0.083 mA | 0.48 mA |
| via3, per cut, shared evenly | 0.033 mA | 0.48 mA |
| met1 and met2 along a strip, 0.54 um, at the end of the via2 run | 0.96 mA/um | 2.8 mA/um |
| vin met3 strap, 42.2 um | 0.95 mA/um | 6.8 mA/um |
| vout met4 plate, 40.5 um | 0.99 mA/um | 6.8 mA/um |

The per-cut figures assume that the cuts of a level share the current evenly. Each is at least five times below its limit, which leaves room for an uneven share. `python layout/pass.py` prints these counts, ohms and currents on every build.

## Drop row

`benches/pass_drop.sp` raises the supply with 20 mA drawn from vout until vout reaches 1.188 V. That is 1% below 1.2 V, where the specification counts dropout. The gate is held at 0 V through 1 kOhm, and M21 is off with n1 at 0 V. The row's limit of 265 mV is derived from the specification's 300 mV at 20 mA as follows:

- 4 mV goes to the two straps at their 0.1 ohm budgets.
- 31 mV goes to the gate. In the regulator's dropout run (`signoff sim signoff/zinlo.toml dropout --corner ss_cold`, 1.6 V, core extracted, bias and pass blocks from their schematics), the loop held pg at 11.6 mV at the dropout point, and dropout read 243.5 mV. The limit allows for 50 mV on pg. From `signoff sim signoff/zinlo_pass.toml pass_drop --corner ss_cold --schematic --at vgate=0,0.012,0.05,0.1`, the drop is 236.9, 243.6, 266.9 and 302.0 mV. That is 0.6 mV of drop for each mV on pg near 0 V, so 50 mV on pg costs 30 mV of drop.

Drop from `signoff run signoff/zinlo_pass.toml`, on the extracted block:

| corner | drop | limit |
|---|---|---|
| tt (1.8 V, 27 C) | 188.8 mV | 265 mV |
| ss_cold (1.6 V, -40 C) | 236.9 mV | 265 mV |
| ff_hot (1.95 V, 85 C) | 159.7 mV | 265 mV |

The extraction holds capacitance only, so these drops match the schematic's 236.9 mV at ss_cold. The strap drop is counted above instead.

## Planted faults

Each fault patches `layout/pass.py` and `ip/pass.spice` together, so LVS still matches and the extraction carries the slip. Both were applied to copies of the tree and built with `make build/layout/zinlo_pass.gds`. On each copy, Magic and KLayout DRC and LVS pass (`signoff run signoff/zinlo_pass.toml --only lvs,drc`).

- `pass_finger_half_width` draws 5 um fingers. The extracted pass_drop at ss_cold is 395.3 mV, against the 265 mV limit (`signoff sim signoff/zinlo_pass.toml pass_drop --corner ss_cold` on the copy). The shorter strips hold half the cuts, so the script prints 111.8 and 134.3 mOhm, over the budget.
- `m21_bleed_on_mode_switch` puts M21a's sources on s21. The extraction holds all 22 M21 fingers between s21 and vout.
