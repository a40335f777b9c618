# Attempts

Each attempt at a figure that misses its limit or its aim is recorded here, one file an attempt, named after the row and the attempt's number. No binding row of the specification is unmet. The files named after a row record attempts at the 5% margin aims on the whole macro extracted, which gate nothing. The files named zinlo50_load_step record the attempts at ZINLO50's undershoot and overshoot, rows of our own. The first three changed sizes inside the first cut's boosters and left both rows unmet. The next three changed the structure of the pass-gate drive, and the sixth meets both rows and their aims.

| file | row | change | kept |
|---|---|---|---|
| undershoot_1.md | undershoot | pass device 720 um | no |
| iq_fast_1.md | iq_fast | fast-mode part of M21 halved | yes |
| iq_lp_1.md | iq_lp | divider units 21 kOhm | yes |
| zinlo50_load_step_1.md | ZINLO50 undershoot, overshoot | the 1.2 V boosters on thick devices | starting point |
| zinlo50_load_step_2.md | ZINLO50 undershoot, overshoot | slew boosters with a threshold | no |
| zinlo50_load_step_3.md | ZINLO50 undershoot, overshoot | less charge on pg, thin pull-down output mirror | mirror kept, Cm2 33 x 33 um |
| zinlo50_load_step_4.md | ZINLO50 undershoot, overshoot | a common-gate dip detector in place of Cb | no |
| zinlo50_load_step_5.md | ZINLO50 undershoot, overshoot | the dip detector beside Cb, a slope-driven sink on vout | dip detector kept |
| zinlo50_load_step_6.md | ZINLO50 undershoot, overshoot | a rise amplifier on vout's level pulling pg up, arming, Cmp 40 x 40 um, M21 16 units | yes |
