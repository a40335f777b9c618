# Crossings

The locked corners move the passives with the transistors (ss with res and cap high, ff with res and cap low). We also ran the regulator with the passives crossed against the transistors, at both temperature ends and both supply ends, before counting the corners as closed. These runs are outside CI. `make crossings` repeats them, using the four extra corners in `benches/crossings.toml`, and writes the logs to `build/crossings/`.

| crossing | process | res and cap | temperature |
|---|---|---|---|
| ff_rchigh_cold | ff | high | -40 C |
| ff_rchigh_hot | ff | high | 85 C |
| ss_rclow_cold | ss | low | -40 C |
| ss_rclow_hot | ss | low | 85 C |

Every figure below comes from `signoff sim benches/crossings.toml BENCH --corner CROSSING --at vdd=1.6,1.95`, with the core extracted (capacitance only) and the bias and pass blocks from their schematics. The loop benches, load_step, regulate and startup ran on the circuit of commit 710d21f. The bias block's bench, dropout and static_error (with its 30 fixed-seed samples at each supply) ran at commit b0f97cc, which differs from 710d21f only in the width of the booster's sense device, and were not rerun. Each cell gives the figure at 1.6 V and then at 1.95 V. The loop benches sweep ten loads in fast mode and eight in low-power mode, each with 0, 2, 5, 10, 30, 50 and 100 pF.

| crossing | bias ratio | bias start-up fast / low-power (us) | pm_fast (deg) | pm_lp (deg) | undershoot (mV) | overshoot (mV) |
|---|---|---|---|---|---|---|
| ff_rchigh_cold | 7.98 / 7.98 | 2.4 / 2.7, 1.9 / 3.4 | 57.6 / 53.9 | 56.3 / 54.8 | 158 / 146 | 159 / 150 |
| ff_rchigh_hot | 7.97 / 7.98 | 2.3 / 2.5, 1.9 / 3.1 | 59.0 / 54.1 | 57.7 / 55.6 | 211 / 197 | 197 / 187 |
| ss_rclow_cold | 7.98 / 7.98 | 2.1 / 2.3, 1.5 / 1.6 | 50.9 / 50.9 | 52.9 / 51.5 | 172 / 158 | 149 / 142 |
| ss_rclow_hot | 7.97 / 7.98 | 1.9 / 1.8, 1.5 / 1.8 | 52.4 / 50.6 | 56.0 / 54.1 | 224 / 210 | 186 / 177 |

| crossing | startup (%) | function (%) | mode_kick_mv | dropout (mV) | static_error (%) | static_error, worst of 30 samples at each supply (%) |
|---|---|---|---|---|---|---|
| ff_rchigh_cold | 0.0008 / 0.0007 | 0.0021 / 0.0013 | 34 / 44 | 191 / 193 | 0.0011 / 0.0008 | 0.87 |
| ff_rchigh_hot | 0.0019 / 0.0017 | 0.0127 / 0.0107 | 42 / 51 | 166 / 169 | 0.0018 / 0.0016 | 0.85 |
| ss_rclow_cold | 0.0014 / 0.0012 | 0.0017 / 0.0014 | 38 / 49 | 242 / 243 | 0.0016 / 0.0013 | 0.84 |
| ss_rclow_hot | 0.0033 / 0.0029 | 0.0052 / 0.0044 | 50 / 58 | 199 / 201 | 0.0031 / 0.0027 | 0.82 |

Every row's limit holds at every crossing. The stretch row undershoot_150 is missed at both hot crossings, at ss_rclow_cold and at ff_rchigh_cold with 1.6 V. Two things stand out:

- The least fast-mode margin at the crossings is at ss_rclow_cold and ss_rclow_hot, 50.6 to 50.9 degrees. Low MIM capacitance shrinks Cm2 and Cmp, which damp pg at light load. Before the stage-2 input device and M21 were widened and Cmp's resistor lengthened, ss_rclow_cold read 44.4 degrees at 150 uA and 100 pF, below the specification's 45. Since the lock's five corners take no sixth, `signoff/zinlo_crossings.toml` keeps pm_fast and pm_lp at this crossing as rows of our own, and CI runs it. In low-power mode every crossing's least sits at 2 mA with 2 pF, 51.5 degrees at worst (ss_rclow_cold, 1.95 V).
- Undershoot and overshoot stay below those of ss_hot (238 and 211 mV at 1.6 V, extracted), and high MIM capacitance is what slows pg most.
