# ZINLO50 undershoot and overshoot, attempt 2: slew boosters with a threshold

A second pair of boosters was added on pg, off in small signal: a sense copy on gb (and on gu) idling at about a quarter of a current sink, so its drain sits at a rail until vout moves some 60 mV, and then drives a 10/0.5 um thick output device onto pg with milliamperes.

Run: the scratch deck of attempt 1, schematic, stand-in bias, ss_hot at 3.0 V, then the five corners.

| figure | attempt 1 | attempt 2 |
|---|---|---|
| undershoot, ss_hot 3.0 V | 331.9 mV | 351.5 mV |
| overshoot, ss_hot 3.0 V | 454.0 mV | 348.6 mV |
| ff_hot, 3.6 V | regulates | both slew boosters latched on, 3 mA each, n1 at 3.2 V |

The sense copy's drain node charges from a few microamperes, so the pull-down slew booster came in after the dip had turned, while the pull-up one helped the falling edge. At ff_hot, 3.6 V, both sense copies idled above their sinks and the two output devices fought each other with 3 mA each, which also put 3.2 V on n1.

Result: not kept. A threshold that holds at ff_hot, 3.6 V sits too far out to act in the first 10 ns at ss_hot.
