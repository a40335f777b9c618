# ZINLO50 undershoot and overshoot, attempt 3: less charge on pg and a faster pull-down mirror

The slew boosters of attempt 2 were taken out. Three changes aimed at the charge on pg and the pull-down booster's delay:
- Cm2 from 36 x 36 um to 24 x 24 um, because it is most of the charge that the boosters move on pg;
- Cmp from 32 x 32 um to 45 x 45 um, and its series resistor from 1.2 kOhm to about 300 Ohm, so that pg follows a dip on vout more closely;
- the pull-down booster's output mirror thin (0.42/0.3 um, as in the 1.2 V stage 2) under one thick cascode onto pg.

Run: the scratch deck of attempt 1, schematic, stand-in bias, ss_hot at 3.0 V; the loop on a reduced grid (loads 100 to 300 uA, 50 and 100 pF) at tt.

| change | undershoot | overshoot | least margin, tt |
|---|---|---|---|
| attempt 1 | 331.9 mV | 454.0 mV | 53.2 deg |
| Cm2 24 x 24 um | 350.9 mV | 246.9 mV | 39.1 deg |
| and Cmp 45 x 45 um | 339.3 mV | 237.8 mV | |
| and 300 Ohm in series with Cmp | output not settled before the edge | | |
| thin output mirror, Cm2 24 x 24 um | 313.4 mV | 287.3 mV | |

Cm2 decides the overshoot and the light-load margin together: at 24 x 24 um the output break at 200 uA and 100 pF keeps 39 degrees. A smaller series resistor with Cmp leaves the local loop through the pass device unsettled. The thin output mirror takes about 18 mV off the undershoot at the same idle current.

Result: the thin output mirror is kept, Cmp and its resistor stay as in the 1.2 V core, and Cm2 is 33 x 33 um, which keeps 47 to 49 degrees at ff_cold on the reduced grid. With the real bias block, Cm2 at 33 x 33 um and the pull-up booster's fixes for ss_cold (see doc/failures.md), the scratch deck reads 310.8 mV of undershoot and 413.6 mV of overshoot at ss_hot, 3.0 V. The rows stay unmet; the figures of the configuration's own runs are in the README.

What analysis leaves: the first 10 ns of the edge set the dip, and in them the pass device must move from its idle (about 0.15 mA) to several milliamperes, which takes about 0.45 V on pg and some 5 pF of charge there. A booster that idles at a few microamperes and follows the dip exponentially (one e-fold per 45 mV at 85 C) gives under 100 uA at a 100 mV dip, so the dip passes 250 mV before pg has moved. Meeting the row at 100 pF and 0.5 mA/ns needs either a booster with voltage gain ahead of its exponential, a pass device idling near a milliampere, or a quiescent budget well above 120 uA.
