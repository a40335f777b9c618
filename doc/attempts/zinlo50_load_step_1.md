# ZINLO50 undershoot and overshoot, attempt 1: the 1.2 V boosters on thick devices

The variant's first cut carried the 1.2 V stage 2 over with every device that sees the rail made g5v0d10v5: the pull-up mirror, both boosters' mirrors at l=1 (at l=0.5 the thick copies ran twice their share with 2.5 V across them), and the pull-down booster's sense copy four times wider. The pass device is 1000 um at l=0.5, the compensation that of the 1.2 V core.

Run: a scratch load-step deck (fast run only, 1 ns step over the 400 ns after each edge, 20 ns elsewhere), with the bias block stood in by ideal current sources into replica diodes, schematic, ss_hot at 3.0 V.

| figure | result |
|---|---|
| undershoot | 331.9 mV |
| overshoot | 454.0 mV |

What the waveforms show: the load ramps at 0.5 mA/ns into 100 pF, so a pass device that has not moved loses 100 mV in the first 6.4 ns and 250 mV in 10 ns. The pull-down booster gives 10 uA at 8 ns and 160 uA at 13 ns, when the dip is already 320 mV, because its mirror node charges from a third of a microampere. pg must fall about 0.45 V, from the pass device's idle to a few milliamperes, before the dip turns. On the falling edge the pass current tracks the load within 0.4 to 0.8 mA, and M21 sinks only 0.4 mA because n1 stops near 0.75 V.

Result: not met. Kept as the starting point.
