# undershoot, attempt 1: a narrower pass device

The aim is 5% inside the specification's 250 mV, at most 237.5 mV on the whole macro extracted. At commit 2e26e0a the undershoot read 238.28 mV at ss_hot, 1.6 V, with the core extracted and the pass block's gate route as a 150 fF estimate.

Change, in a scratch tree: the pass device from 80 to 72 fingers (720 um), which lightens pg within dropout's room. Core extracted, bias and pass schematic, `signoff sim signoff/zinlo.toml load_step --corner ss_hot --at vdd=1.6` and `dropout --corner ss_cold`:

| figure | 800 um | 720 um |
|---|---|---|
| undershoot | 238.28 mV | 237.21 mV |
| overshoot | 211.43 mV | 217.93 mV |
| dropout, ss_cold | 243.5 mV | 263.15 mV |

The scratch tree may have held a bias netlist in the middle of its rewrite, which moves the undershoot by about 0.2 mV.

Result: not kept. It buys 1.1 mV of undershoot for 6.5 mV of overshoot and 20 mV of dropout. The drawn pass block then met the aim without it: its pg wiring is 55 fF against the 150 fF estimate, and with all three blocks extracted the undershoot read 233.61 mV (commit dc82ae5) and 234.25 mV on the whole macro (`signoff sim signoff/zinlo_macro.toml load_step_macro --corner ss_hot`).
