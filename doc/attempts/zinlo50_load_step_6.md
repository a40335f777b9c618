# ZINLO50 undershoot and overshoot, attempt 6: a rise amplifier on vout's level pulling pg up

For the falling edge, vout's level is coupled through a capacitor onto the gate of a g5v0d10v5 nfet common source, tied to its replica for microseconds, whose load is a long pfet diode. Its drain riseout falls about five times as far as vout rises, and reaches the gate of a 20/0.5 um pfet on pg through a capacitor. That pfet idles at a fraction of a microampere on a replica of its own and pulls pg up as riseout falls.

Run: the scratch deck of attempt 4 at every corner and supply end, then `signoff run signoff/zinlo50.toml` on the tree that became the design.

Each problem met on the way, with its fix:

| step | what went wrong | fix |
|---|---|---|
| pull-up held on gbr in low-power mode | it pulled pg harder than the low-power pull-downs, pg sat near vin and the output never started in low-power mode at ss_cold | a transmission gate takes the pull-up off pg outside fast mode (a source switch cost 50 mV of overshoot) |
| the wake run | the output was 15 to 20 mV off before the edge at ss_cold, because the bias block's leg switches kicked the core mirror as low-power mode ended | the switches moved to the copies' drains in the bias block (doc/failures.md) |
| start-up | the rise amplifier read the start-up ramp as an overshoot and pulled pg up, vout fell back, and db reached 2.37 V on thin devices | an arming node, charged by a pb copy about a microsecond after fast mode begins and cleared by lowpower, holds the amplifier on its replica and the gate open until then |
| chains of long devices | the inner node of a three-device chain reached 5.4 V to bulk at ff_cold | one long device for each new tie |
| phase margin | 32.9 deg at the output break, ff_cold, 3.6 V, 1 mA, 100 pF: both detectors join the local loop of the pass device and Cmp, which crosses near 20 MHz | the pull-up's idle from 2.2 to about 0.4 uA on its own replica, and Cmp from 32 x 32 to 40 x 40 um: 49.5 deg |
| quiescent current | 126.0 uA at tt with the pull-up's idle cut, because less pull-up on pg means more stage-2 current and more M21 | the pull-down sense device from four 6.5 um units to four 4 um units, and M21's always-on part from 18 to 16 units: 111.1 uA |

Figures of the design, `signoff run signoff/zinlo50.toml -v`, schematic, worst over the five corners and both supply ends:

| row | first cut (3575994) | attempt 6 |
|---|---|---|
| undershoot | 317.6 mV | 236.6 mV (ss_hot, 3.0 V) |
| overshoot | 450.8 mV | 228.7 mV (ff_hot, 3.6 V) |
| pm_fast | 48.3 deg | 49.5 deg |
| iq_fast | 117.3 uA | 111.1 uA |

Result: kept. Both rows are met at every corner and both supply ends, and so are the 5% aims.
