# Crossings

The locked corners move the passives with the transistors (ss with res and cap high, ff with res and cap low). We also ran the regulator with the passives crossed against the transistors, at both temperature ends and both supply ends, before counting the corners as closed. These runs are outside CI. `make crossings` repeats them, using the four extra corners in `benches/crossings.toml`, and writes the logs to `build/crossings/`.

| crossing | process | res and cap | temperature |
|---|---|---|---|
| ff_rchigh_cold | ff | high | -40 C |
| ff_rchigh_hot | ff | high | 85 C |
| ss_rclow_cold | ss | low | -40 C |
| ss_rclow_hot | ss | low | 85 C |

Every figure below is from the schematic (the core not yet extracted), on the circuit of the commit that added this file. Each cell gives the figure at 1.6 V and then at 1.95 V. The benches are the bias block's own bench (bias) and the whole-regulator benches of the rows.

| crossing | bias ratio | bias start-up fast / low-power (us) | pm_fast (deg) | pm_lp (deg) | undershoot (mV) | overshoot (mV) |
|---|---|---|---|---|---|---|
| ff_rchigh_cold | 7.98 / 7.98 | 2.4 / 2.7, 1.9 / 3.4 | 54.8 / 54.2 | 63.7 / 62.4 | 138 / 144 | 162 / 156 |
| ff_rchigh_hot | 7.98 / 7.98 | 2.3 / 2.5, 1.9 / 3.1 | 57.5 / 55.1 | 64.1 / 64.6 | 191 / 182 | 206 / 198 |
| ss_rclow_cold | 7.98 / 7.98 | 2.1 / 2.3, 1.5 / 1.6 | 46.3 / 47.8 | 51.3 / 54.1 | 143 / 132 | 152 / 146 |
| ss_rclow_hot | 7.97 / 7.98 | 1.9 / 1.8, 1.5 / 1.8 | 51.1 / 52.3 | 56.3 / 56.7 | 187 / 195 | 194 / 186 |

| crossing | startup (%) | function (%) | mode_kick_mv | dropout (mV) | static_error (%) | static_error, worst of 30 samples (%) |
|---|---|---|---|---|---|---|
| ff_rchigh_cold | 0.0004 / 0.0004 | 0.0012 / 0.0007 | 22 / 22 | 190 / 192 | 0.0001 / 0.0001 | 0.87 |
| ff_rchigh_hot | 0.0004 / 0.0004 | 0.016 / 0.015 | 29 / 29 | 165 / 169 | 0.0012 / 0.0015 | 0.83 |
| ss_rclow_cold | 0.0002 / 0.0002 | 0.0003 / 0.0004 | 30 / 27 | 241 / 242 | 0.0003 / 0.0003 | 0.83 |
| ss_rclow_hot | 0.0008 / 0.0008 | 0.0042 / 0.0041 | 27 / 30 | 198 / 200 | 0.0008 / 0.0008 | 0.81 |

Every row's limit holds at every crossing, so no crossing was added to the corners of `signoff/zinlo.toml`. The stretch row undershoot_150 is missed at both hot crossings. Two things stand out:

- The least phase margin, 46.3 degrees, is at ss_rclow_cold and 1.6 V, at the output break with 100 uA and 100 pF. Low MIM capacitance shrinks Cm2, which damps stage 2 at light load. It is the thinnest margin of any run, so it is the first figure to check when the core is extracted. With Cm2 at 40 x 40 um it rises to 53 degrees, but overshoot at ss_hot grows from 223 to 241 mV, so we kept 36 x 36 um.
- Undershoot and overshoot are lower at the crossings than at ss_hot and ff_hot, because high MIM capacitance, not slow transistors, is what slows pg most.
