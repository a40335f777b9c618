# Attempts

Each attempt at a figure that misses its limit or its aim is recorded here, one file an attempt, named after the row and the attempt's number. No binding row of the specification is unmet. The files below record attempts at the 5% margin aims on the whole macro extracted, which gate nothing.

| file | row | change | kept |
|---|---|---|---|
| undershoot_1.md | undershoot | pass device 720 um | no |
| iq_fast_1.md | iq_fast | fast-mode part of M21 halved | yes |
| iq_lp_1.md | iq_lp | divider units 21 kOhm | yes |
