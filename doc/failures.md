# Design failures

## Inner loop unstable with Cm1 on the fold node

The first cut had all of Cm1 (3.5 pF) from vout to fb1. The regulator oscillated at 19 MHz from 0.5 mA up, at every load capacitance, while the loop broken at fb showed 76 to 84 degrees of margin. The return ratio at n1, with the main loop opened, crossed unity at 25 to 110 MHz with 160 to 260 degrees of lag. Above gmfb1/Cm1 (7 MHz) the fold node follows vout, so the Cm1 path becomes a plain transconductance into n1 and the inner loop through stage 2 and the pass device gains one integrator too many. Fix: Cm1 split into Cm1a on fb1 and Cm1b (3.9 pF) straight onto n1, and Cm2 raised to 2.6 pF. Cm1a was 1 pF in that fix and is 1.8 pF now. A fixed-load transient kick decayed at every load and capacitance.

## Booster loop rang at 50 MHz

The pg booster senses vout and pulls pg through a mirror, so with the pass device it closes a loop of two integrators (pg and vout). On the load step it rang at about 50 MHz and a stronger booster made the undershoot worse. Fix: a 2 pF Miller capacitor between pg and vout. Without the booster the output collapsed, since gmff1 alone slews pg at about 1 V/us.

## Offset from the fold sources

With unit-sized fold sources (w=4 l=2, 8 each) the mismatch samples gave 0.82 % sigma at the output and 2.88 % at the worst of 30. Enlarging one group at a time showed the fold sources as nearly the whole of it. Fix then: fold sources of w=10 l=4, 8 each, and the worst of 30 fell to 1.42 %.

That figure was wrong. Multi-finger devices carried m= without mult=, and the kit scales its mismatch by 1/sqrt(l*w*mult), so each m=8 device drew one finger's sigma for all eight. Fix: mult equal to m on every kit transistor that has an m. The fold sources went back to bias units (now six of w=4 l=2), and the worst of 30 is 0.75 % on the extracted core.

## Fold current lost with longer fold sources

Fold sources of w=8 l=4 on the unit's gate voltage gave 12.6 uA instead of 16 uA, so each cascode branch carried 8.6 uA. Fix: w=10 l=4.

## Quiescent current over the budget

M21 at 10 copies of the stage-2 input device drew about 70 uA and the quiescent current reached 131 uA. Fix then: 5 copies always on and 2 switched by ffon, 110 uA at tt. M21 has since become six copies of a w=4 l=0.5 device always on and one w=2 l=0.5 device switched by ffon, with the stage-2 input device at the same length.

## A loop that neither break could see

Cmp sat in the pass block, so the loop it closes around the pass device stayed whole at both loop breaks. With 8 kOhm in series with Cmp, the regulator oscillated at 20 mA and 1.95 V at ss_hot and ss_cold, while both breaks showed more than 50 degrees. Fix: Cmp and its resistor moved into the core, between the core's pg and vout ports, so the output break opens that loop. The output break then showed 32 degrees with 6 kOhm, and the resistor came down to about 1 kOhm (49.6 degrees).

## Output break sweep ended below its crossing

With Cmp in the core, the output break at 20 mA and no load capacitance crosses unity near 1 GHz, where the sweep ended, and the bench reported no crossing. Fix: both loop benches sweep to 10 GHz. That crossing has 75 to 110 degrees of margin.

## Booster sense gate off its replica

The triode chain that ties the booster's sense gate gb to its replica gbr is nfets with their gates on vin. Their sources sit near 0.85 V, so body effect left them in weak inversion at ss_hot, and gb rested 87 mV above gbr 30 us after power-up. The booster then idled at a few percent of its design current and the undershoot reached 342 mV. Fix: the chain is nfet_01v8_lvt. gb rests within 0.2 mV of gbr.

## Booster replica moved with the mode

The first fix for R11 switched seven extra replica units in for low-power mode through a pfet with its gate on ffon. At ss_hot its source sits near 0.9 V, so it barely conducted, and gbr still moved 90 mV between the modes. Fix: the switch is an nfet in the sources of the extra units, gated by the inverse of ffon. gbr now holds across the change.

## Pull-up booster held the output at 0.6 V

The first pull-up booster had a pfet triode chain with its gates at 0 V. Its channel sat near 0.55 V, in weak inversion, so gu floated above its replica and the pull-up idled high. pg could not come down, and at ss_cold and 1.6 V the output crept up from 0.6 V for 40 us. Fix: an nfet_01v8_lvt chain with its gates on vin, and the pull-up idle cut to a quarter of the pull-down idle.

## Booster idle starved M21

The stage-2 current, and with it M21's bleed, is whatever the pull-down idle on pg leaves over after the pull-up idle. With both boosters idling at 0.4 uA a finger and only one finger of each on in low-power mode, M21 fell from 5.3 to 1.4 uA there and pm_lp fell to 22 degrees at no load. Fix: two pull-down fingers stay on in low-power mode, and the pull-up sense device is a quarter of the pull-down one.

## Device probes on the extracted core

load_step read the booster's and the stage-1 cascodes' currents by device name. The extracted core keeps no device names, so every run of the regulator with the drawn core reported a missing probe and withheld undershoot and overshoot. Fix: the bench probes only M21, which stays in the schematic pass block.

## Loop grid missed the least margin

The loop benches swept 0, 0.1, 1 and 20 mA with 0, 10 and 100 pF. The least margin at the output break sits between those points, at 100 pF and 150 to 500 uA, and a second valley sits at 2 to 5 pF and a few mA, where 0 and 10 pF read 2 to 6 degrees high. At the crossing ss_rclow_cold the true least was 44.4 degrees while the grid read 45.0. Fix: ten fast-mode loads and eight low-power loads, each with 0, 2, 5, 10, 30, 50 and 100 pF, checked against a denser grid outside CI (`make loop-dense`).

## Input device and M21 drawn at different widths

The stage-2 input device was drawn as three w=4 fingers while M21 was one w=12 device. The kit's models are binned by width, so the extracted bleed ratio moved and iq_fast read 125.3 uA extracted against 114.2 uA on the schematic. Fix: both are built from the same w=4 l=0.5 unit, and iq_fast is 116.4 uA extracted.

## Cmp's resistor at l=4 broke the layout

Lengthening Cmp's series resistor to l=4 made the stage-2 column 2 um taller, and Cm2's straps landed 570 nm from the straps of the booster's coupling capacitor. Fix: l=3 (about 1.2 kOhm).

## Light-load margin costs quiescent current

Every microampere that pulls down on pg at rest is copied about seven times into M21's bleed. Doubling gmff1 gave 6.5 degrees at the output break but cost 23 uA. Widening the stage-2 input device and M21 threefold gave about 2.5 degrees for under 2 uA, and that is the fix we kept. A series resistor above about 1.5 kOhm costs low-power margin at 2 mA with small capacitance.

## Load step read on a coarse time step

The load_step bench ran with a 10 ns step. The deepest part of the undershoot is a dip about 20 ns wide, about 18 ns into the rising edge, so a 10 ns step read it 17 mV low at ss_hot and 1.6 V (232.5 against 249.7 mV with a 1 ns step and 250.0 mV with 0.5 ns). The row looked met with 17 mV to spare while it sat on its limit. Fix: the bench runs at 1 ns, which is within 0.6 mV of 0.5 ns, and the datasheet's deck does the same. Since ZINLO50 joined CI the bench holds its step at 0.25 to 1 ns over the first microsecond after each edge, where two pulse sources put a breakpoint every 2.5 ns, and at up to 10 ns elsewhere; the undershoot moved by 0.33 mV at ss_hot, 1.6 V and the run is five to six times shorter.

## Pull-down booster mirror too slow for the edge

With 100 pF and the load rising at 0.2 mA/ns, the output falls by about t squared millivolts (t in ns) until the pass device answers, so the regulator has about 15 ns before 250 mV is spent. The booster mirror's gate node db idles at a third of a uA and, with w=1 l=0.5 copies, lagged the edge by about 12 ns. Undershoot at ss_hot and 1.6 V was 246.1 mV with the core extracted. Minimum-length copies (w=0.42 l=0.15) gave 219.6 mV but their drain conductance cut the margin at ff_hot to 45.4 degrees. Fix: w=0.42 l=0.3 copies, 217.2 mV and 48.8 degrees at ff_hot, 1.95 V.

## Low-power load step deeper than the fast-mode limit

The datasheet's low-power transient steps the load from 0.1 to 2 mA in 100 ns with 100 pF. At ss_hot and 1.6 V its undershoot is 269.0 mV, 19 mV over the 250 mV that the specification allows the fast-mode step (`signoff sim benches/datasheet.toml ds_load_step_lp`, all three blocks extracted, commit 8b49546). No row of the specification judges this step. In low-power mode the loop crosses at 0.17 to 0.29 MHz and 14 of the pull-down booster's 16 output fingers are off. Two more fingers would double its low-power idle of about 0.7 uA, and M21 copies what the pull-down takes from pg about six times over, so by that ratio iq_lp would rise by about 5 uA to near 33 uA, over its limit of 30 uA. This is an estimate from the currents of the quiescent runs, not a simulation. Not fixed. The figure stands in the datasheet.

## Drawing the bias block

- The bias bench's low-power start-up at ss_cold read no settling time once the resistors were rewritten. With trapezoidal steps the unit currents alternated between 0.144 and 0.193 uA from one step to the next around 0.169 uA, so they never held within 5%. Fix: the bench integrates with Gear, which gives the same averaged currents to five digits.
- Rings of three and five transistor rows left diffusion more than 15 um from a tap, and Magic's latch-up rules (LU.2, LU.3) flagged them. Fix: at most two rows a ring.
- At l=0.15 a two-finger device gets one gate contact at the top and one at the bottom, which the row builder cannot join. Fix: the mode inverters are drawn as single fingers.
- The first floorplan was 292 um wide, with resistor units of about 46 um. Fix: units of about 94 um and one column of transistor rings, 146.6 x 116.8 um.
- A load step run while the pass block's wire loads were being removed read 231.47 mV, because the shared tree had changed under it. Fix: runs that compare two netlists of one block take the other blocks from a fixed copy.

## Drawing the pass block

- The first drop bench held the supply at the corner's voltage and read 141.9 mV at ss_cold, a figure that says little about dropout, because the specification counts dropout where the output has fallen 1% at about 1.43 V, where the device has less drive. Fix: the bench raises the supply with 20 mA drawn until the output reaches 1.188 V. It reads 243.6 mV with pg at 12 mV, against the regulator's 243.5 mV.

## Layout fault lost with the shared module

The layout fault patched the row builder in layout/core.py. Once that code moved to layout/common.py, the patch no longer applied, and a fault that does not apply catches nothing. Fix: the patch now targets layout/common.py, where the same slip also reaches the bias block's rows, and lvs still fails on it.

## Bias block

- A pfet of w=0.42 l=20 stopped every ss run with "Pclm is not positive". The start-up pull-up uses l=16.
- An lvt nfet switch in the nc leg lost its drive at ss_cold with nc near 0.92 V. The fix then was transmission gates in the nb and nc legs. Since the legs became always driven, each low-power switch is one nfet_01v8_lvt at the drains of the low-power diode units, and its gate swings to the full supply.
- An l=0.15 pfet mode switch leaked 30 nA into the 0.25 uA leg at ff_hot, and the 8:1 ratio fell to 7.2. The leg switches of the bias block are l=0.5. The switches in stage 2 and the pass block are l=0.15, in the sources of finger groups, away from the bias legs.
- A plain diode reference read the unit current 5 % low against sinks at 0.25 V. The nb and pb references are unit devices under a cascode unit.

## Benches

- A control variable named `method` set ngspice's integration method in loop_break. It was renamed.
- `.noise` aborts when its input source has no ac value. The reference source has `ac 1` in the noise bench.

## Supply pins a chip can reach

- The first lanes joined M21's drains on a met3 bar that ended at the outer strips' metal, 0.1 um short of the via2 enclosure, and both DRC decks flagged it (m3.4). Fix: the bar ends 0.165 um past the middle of each outer strip, as the pads it replaced did.
- Labelled on plain met4, a lane came out of Magic's LEF as the one tile under its label, and a lane over a via3 field came out as the via field alone on met3 and met4. Fix: every lane carries a met4 pin shape under its label, and the top cell copies each block's pin shapes, so that each pin is the whole lane. A net with two lanes gets two ports.
- A vss lane of 10.9 um took 18 via4 cuts from a 6 um met5 strap, one over the 17 that 40 mA needs. Fix: 5 um between M21's ring and the array's ring, for a lane of 11.9 um and 21 cuts.
- In the pins bench, straps from separate pdngen stripe groups closer than 3.2 um were dropped without an error, and vout lost its strap. Fix: one stripe group lays the three nets, one strap each.
- pdngen stops (PDN-0006) on a supply pin buried under the obstruction, as the planted fault has it, so the bench gave no figures. Fix: a pin with no met4 is held off its net while pdngen runs and reconnected afterwards, so it is reported unconnected with no via4.
- After a violation that it could not clear, the detailed router spent about 20 s on each later iteration, past the bench's time-out. Fix: the router stops after iteration 3; a violation left then is counted and fails the row.

## ZINLO50 in schematic

- Thick mirrors at l=0.5 copied at twice their ratio. In weak inversion a g5v0d10v5 device at l=0.5 draws about twice as much with 2.5 V across it as with 0.8 V, so the boosters idled at 18 uA and M21 bled 117 uA. Fix: l=1 on every thick mirror and replica, and cascodes where a copy's drain sits far from its diode's.
- A thick copy of another width ran off at ss_cold. The pull-up booster's 0.75 um copy of a 4 um diode idled at 7 uA at ss_cold against 1 uA at tt, and the booster's own loop through the pass device then relaxed with 1 V on pg and no regulation at no load. Fix: copies of the same 4 um unit, a tenth of the replica, under a cascode that matches their drain, and its coupling capacitor at 10 x 10 um.
- KLU stalled. The load-step deck with KLU made no progress at ss_hot on ZINLO50 (several minutes for the first microsecond), while the default solver ran the same deck in 6 s. Fix: KLU is set in the 1.2 V load-step decks only.
- Channel charge lifted a cascoded node. In the pull-down booster's replica the low-power sink units sat between gbs and their switch; when the switch closed, the units' channels drew their charge from gbs, a node of a few fF under a thick cascode, and lifted it to 2.7 V across a thin device. Fix: the switch at the units' drains, in both boosters' replicas. The stress row found it.
- The fold nodes fell with the bias. At start-up the pair can sink more than the fold sources give, and fb1 fell 3.3 V below vin across a thin fold source. Fix: a thin pfet diode from vin to each fold node, which holds it within about 1.5 V and leaks nanoamperes at rest. The stress row found it.
- Slew boosters latched. A pair of threshold boosters (doc/attempts, the second ZINLO50 load-step attempt) idled above their thresholds at ff_hot, 3.6 V, and fought each other with 3 mA each. They were taken out.

## ZINLO50's pass-gate drive

- A common gate has no memory of level. The first dip detector replaced Cb, and with its source on a capacitor it returned to its bias within a few tens of ns, so vout sagged through the rest of the 100 ns ramp to 370.7 mV of undershoot. Fix: the detector drives a sense device of its own beside Cb's, which holds vout's level for about a microsecond.
- A slope detector missed the overshoot. On the falling edge vout climbs at about 4 mV/ns through the whole ramp, and a pfet common gate on a 1 pF coupling gave a few microamperes. Fix: the rise amplifier, a common source on vout's level.
- The pull-up held pg at vin in low-power mode. Held on its replica there, it pulled harder than the low-power pull-downs, and the output never started in low-power mode at ss_cold. A switch in its source cost about 50 mV of overshoot. Fix: a transmission gate between the pull-up and pg, open outside fast mode.
- The rise amplifier read the start-up ramp as an overshoot and pulled pg up, vout fell back to 0.66 V, and the pull-down booster's mirror node reached 2.37 V on thin devices at ss_cold. Fix: the arming node, which holds the amplifier on its replica and the gate open until about a microsecond after fast mode begins.
- The inner node of a chain of three l=10 thick nfets reached 5.4 V to bulk at ff_cold about 0.3 us into the supply ramp, which is the charge-model effect of the 1.2 V booster chains. Fix: one long device for each of the drive's ties. At l=20 the dip sense device's tie put enough channel charge on its gate to cost 5 mV of undershoot, so it is l=12.
- A thin pfet source in a replica saw 2.0 to 3.5 V at start-up, while pch was still high and its cascode off. The low-power units of the rise replica floated their drains to vss. Fix: a thin pfet diode from vin across each such source, as on the fold nodes, and no low-power units in the rise replica.
- The detectors cost phase margin. With the pull-up idling at 2.2 uA, the output break read 32.9 degrees at ff_cold, 3.6 V, 1 mA and 100 pF. Both detectors join the local loop of the pass device and Cmp, which crosses near 20 MHz. Fix: the pull-up's idle at about 0.4 uA on a replica of its own and Cmp at 40 x 40 um, 49.5 degrees. Cutting the pull-up's idle raised iq_fast to 126.0 uA, because less pull-up on pg leaves more stage-2 current for M21 to copy. Fix: the pull-down sense device at four 4 um units and M21 at 16 always-on units, 111.1 uA.
- The bias block kicked its own core as low-power mode ended. The nb and pb legs' switches sat at the sources of their seven low-power copies, and each edge coupled the copies' gate capacitance into pcore and ncore, which took about 1.5 us to settle. The output moved 7.5 mV in the wake run's settling window at ss_cold with the first cut and 15 to 20 mV with the drive, which the load-step deck reads as unsettled. Fix: the switches at the copies' drains, 2.9 mV with the first cut's stage 2 and under 6 mV with the drive.
- The static-error bench reads each level 1 us after it is applied, and at ss_cold some mismatch samples start the bias as late as 24 us, so the first window read the end of start-up. The specification's mismatch row runs at tt, where every sample settles, and the figure is not a relaxation. This was seen in scratch runs at ss_cold, with the first cut (5 of 30 samples) and with the drive (9 to 16 of 30); nothing was changed.
