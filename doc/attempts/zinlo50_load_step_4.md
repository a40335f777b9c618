# ZINLO50 undershoot and overshoot, attempt 4: a common-gate dip detector in place of Cb

The three earlier attempts changed sizes inside the boosters of the first cut. This one changes the structure of the pull-down side. vout is coupled through a capacitor into the source of a common-gate g5v0d10v5 nfet on nch, which idles at 1 uA from an nb sink. Its drain, dipout, is loaded by a long pfet diode, so a dip discharges it at several times the dip's own swing. dipout then reaches the pull-down booster's sense gate gb through a small capacitor, in place of Cb's direct coupling from vout.

Run: a scratch load-step deck (the configuration's deck with both runs and the waveforms written out), schematic, ss_hot at 3.0 V, the bias block of the commit before (3575994).

| figure | first cut (3575994) | attempt 4 |
|---|---|---|
| first dip, vout at 12 to 15 ns | 0.885 V (315 mV) | 0.985 V (215 mV) |
| undershoot | 317.6 mV | 370.7 mV |
| overshoot | 450.8 mV | 451.6 mV |

What the waveforms show: the first dip shrinks by 100 mV, because gb now falls about twice as far as vout in the first 10 ns. Then vout sags through the rest of the ramp to 0.88 V at 100 ns. A common gate with its source on a capacitor passes the slope of vout, not its level: its source returns to its bias within a few tens of ns (the capacitor over 1/gm), so nothing holds pg's drive while the load keeps ramping. Cb held gb for about a microsecond and carried pg at 10 to 11 V/us through the ramp.

Result: not kept as it stands. The detector answers the first 10 ns and Cb is needed for the ramp, which attempt 5 combines.
