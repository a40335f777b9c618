# Crossings

The locked corners move the passives with the transistors (ss with res and cap high, ff with res and cap low). We also ran the regulator with the passives crossed against the transistors, at both temperature ends and both supply ends, before counting the corners as closed. These runs are outside CI. `make crossings` repeats them, using the four extra corners in `benches/crossings.toml`, and writes the logs to `build/crossings/`.

| crossing | process | res and cap | temperature |
|---|---|---|---|
| ff_rchigh_cold | ff | high | -40 C |
| ff_rchigh_hot | ff | high | 85 C |
| ss_rclow_cold | ss | low | -40 C |
| ss_rclow_hot | ss | low | 85 C |

Every figure below comes from the benches of `make crossings`, run one at a time with `signoff sim benches/crossings.toml BENCH --corner CROSSING --at vdd=1.6,1.95` on the circuit of commit 2f90304, with the core extracted (capacitance only) and the bias and pass blocks from their schematics. The loop figures were rerun at commit 4801ffc, which changed only the loop benches' grid. Each cell gives the figure at 1.6 V and then at 1.95 V. The benches are the bias block's own bench (bias) and the whole-regulator benches of the rows. The loop benches sweep ten loads in fast mode and eight in low-power mode, each with 0, 2, 5, 10, 30, 50 and 100 pF.

| crossing | bias ratio | bias start-up fast / low-power (us) | pm_fast (deg) | pm_lp (deg) | undershoot (mV) | overshoot (mV) |
|---|---|---|---|---|---|---|
| ff_rchigh_cold | 7.98 / 7.98 | 2.4 / 2.7, 1.9 / 3.4 | 57.1 / 54.0 | 56.4 / 54.8 | 143 / 151 | 156 / 150 |
| ff_rchigh_hot | 7.97 / 7.98 | 2.3 / 2.5, 1.9 / 3.1 | 57.1 / 54.4 | 57.7 / 55.6 | 204 / 194 | 196 / 188 |
| ss_rclow_cold | 7.98 / 7.98 | 2.1 / 2.3, 1.5 / 1.6 | 48.7 / 48.5 | 53.0 / 51.5 | 148 / 143 | 146 / 140 |
| ss_rclow_hot | 7.97 / 7.98 | 1.9 / 1.8, 1.5 / 1.8 | 50.1 / 48.8 | 56.1 / 54.2 | 210 / 209 | 184 / 175 |

| crossing | startup (%) | function (%) | mode_kick_mv | dropout (mV) | static_error (%) | static_error, worst of 30 samples at each supply (%) |
|---|---|---|---|---|---|---|
| ff_rchigh_cold | 0.0008 / 0.0008 | 0.0016 / 0.0011 | 25 / 31 | 189 / 192 | 0.0010 / 0.0009 | 0.66 |
| ff_rchigh_hot | 0.0020 / 0.0019 | 0.013 / 0.011 | 30 / 34 | 165 / 169 | 0.0020 / 0.0019 | 0.62 |
| ss_rclow_cold | 0.0013 / 0.0012 | 0.0016 / 0.0013 | 29 / 33 | 241 / 242 | 0.0014 / 0.0013 | 0.62 |
| ss_rclow_hot | 0.0032 / 0.0029 | 0.0052 / 0.0044 | 37 / 43 | 198 / 200 | 0.0032 / 0.0029 | 0.61 |

Every row's limit holds at every crossing. The stretch row undershoot_150 is missed at both hot crossings and at ff_rchigh_cold, 1.95 V (151 mV). Two things stand out:

- The least fast-mode margin of any crossing is at ss_rclow_cold, at the output break with 100 pF: 48.7 degrees at 200 uA and 1.6 V, 48.5 degrees at 300 uA and 1.95 V. Low MIM capacitance shrinks Cm2 and Cmp, which damp pg at light load. Before the stage-2 input device and M21 were widened and Cmp's resistor lengthened, the same point read 44.8 degrees, below the specification's 45. Since the lock's five corners take no sixth, `signoff/zinlo_crossings.toml` keeps pm_fast and pm_lp at this crossing as rows of our own, and CI runs it. In low-power mode every crossing's least sits at 2 mA with 2 pF, 51.5 degrees at worst (ss_rclow_cold, 1.95 V).
- Undershoot and overshoot stay below those of ss_hot (230 and 209 mV at 1.6 V, extracted), and high MIM capacitance is what slows pg most. ff_rchigh_hot reads 20 mV more undershoot than ff_hot, and ss_rclow_hot 20 mV less than ss_hot.
