# Crossings

The locked corners move the passives with the transistors (ss with res and cap high, ff with res and cap low). We also ran the regulator with the passives crossed against the transistors, at both temperature ends and both supply ends, before counting the corners as closed. These runs are outside CI. `make crossings` repeats them, using the four extra corners in `benches/crossings.toml`, and writes the logs to `build/crossings/`.

| crossing | process | res and cap | temperature |
|---|---|---|---|
| ff_rchigh_cold | ff | high | -40 C |
| ff_rchigh_hot | ff | high | 85 C |
| ss_rclow_cold | ss | low | -40 C |
| ss_rclow_hot | ss | low | 85 C |

## The runs

The figures below come from the 32 commands of `make crossings`, one for each of the benches bias, loop_fast, loop_lp, load_step, startup, regulate, dropout and static_error at each crossing: `signoff sim benches/crossings.toml BENCH --corner CROSSING --at vdd=1.6,1.95 --out build/crossings/BENCH.CROSSING`. They ran one at a time from commit 3020b08, with all three blocks extracted (capacitance only) and joined by the top level's netlist. The tree moved on to commit 8b49546 while they ran. The circuit did not change, and every extracted netlist that the runs read is the same line for line as in the clean run of `signoff run signoff/zinlo.toml` at commit acdf4b1. The one change that reached a deck is the KLU solver in the loop and load-step decks (commit 4e5c1f2). It arrived after the first loop command started, so loop_fast at ff_rchigh_cold ran on the default solver and every other loop and load-step run on KLU. The two solvers print the same margins at ss_cold and ff_hot (see the dense grid below).

The three static_error commands after the first ran with `-j 2` added, which keeps the machine to two ngspice runs at once. Without it, the command starts eight. The 32 commands took 67 minutes. Each cell gives the figure at 1.6 V and then at 1.95 V. The loop benches sweep ten loads in fast mode and eight in low-power mode, each with 0, 2, 5, 10, 30, 50 and 100 pF.

Bias block, loop margins and load step (`make crossings`, commits 3020b08 to 8b49546, all three blocks extracted (capacitance only)). The start-up cell gives fast and low-power mode at 1.6 V, then both at 1.95 V.

| crossing | bias ratio | bias start-up, fast / low-power (us) | pm_fast (deg) | pm_lp (deg) | undershoot (mV) | overshoot (mV) |
|---|---|---|---|---|---|---|
| ff_rchigh_cold | 7.98 / 7.98 | 2.7 / 2.3, 2.2 / 3.2 | 59.4 / 56.1 | 58.4 / 57.0 | 156 / 143 | 159 / 150 |
| ff_rchigh_hot | 7.97 / 7.98 | 2.6 / 2.7, 2.2 / 4.1 | 59.0 / 56.2 | 59.7 / 57.7 | 208 / 194 | 198 / 188 |
| ss_rclow_cold | 7.98 / 7.98 | 2.3 / 2.0, 1.8 / 1.7 | 50.7 / 50.9 | 54.3 / 53.9 | 170 / 156 | 150 / 142 |
| ss_rclow_hot | 7.97 / 7.98 | 2.2 / 1.9, 1.8 / 2.2 | 52.6 / 50.8 | 56.8 / 56.4 | 221 / 208 | 187 / 177 |

Where the least margin sits and where the loop crosses (loop_fast and loop_lp from `make crossings`, commits 3020b08 to 8b49546, all three blocks extracted (capacitance only)). "out" is the break at the output and "tap" the break at the divider tap. The crossing is ugf_mhz, the tap break at the last load with 100 pF.

| crossing | pm_fast point, 1.6 V / 1.95 V | pm_lp point, 1.6 V / 1.95 V | fast-mode crossing (MHz) | low-power crossing (MHz) |
|---|---|---|---|---|
| ff_rchigh_cold | out, 100 uA, 100 pF / out, 10 mA, 10 pF | out, 2 mA, 5 pF / out, 2 mA, 2 pF | 0.59 / 0.64 | 0.163 / 0.171 |
| ff_rchigh_hot | out, 300 uA, 100 pF / out, 10 mA, 10 pF | out, 2 mA, 2 pF / out, 2 mA, 2 pF | 0.60 / 0.64 | 0.165 / 0.170 |
| ss_rclow_cold | out, 200 uA, 100 pF / out, 300 uA, 100 pF | out, no load, 100 pF / out, 2 mA, 2 pF | 1.04 / 1.10 | 0.282 / 0.294 |
| ss_rclow_hot | out, 500 uA, 100 pF / out, 500 uA, 100 pF | tap, no load, 100 pF / out, 2 mA, 2 pF | 1.03 / 1.09 | 0.286 / 0.293 |

Start-up, whole regulator, dropout and static error (`make crossings`, commit 8b49546, all three blocks extracted (capacitance only)). The last column is the worst of the 30 fixed-seed mismatch samples at each supply.

| crossing | startup (%) | function (%) | mode_kick_mv | dropout (mV) | static_error (%) | static_error, worst of 30 samples (%) |
|---|---|---|---|---|---|---|
| ff_rchigh_cold | 0.0008 / 0.0007 | 0.0020 / 0.0012 | 34 / 43 | 191 / 193 | 0.0011 / 0.0009 | 1.05 / 1.06 |
| ff_rchigh_hot | 0.0019 / 0.0017 | 0.0125 / 0.0107 | 44 / 53 | 166 / 170 | 0.0019 / 0.0017 | 1.01 / 1.03 |
| ss_rclow_cold | 0.0014 / 0.0012 | 0.0016 / 0.0014 | 40 / 49 | 242 / 243 | 0.0016 / 0.0013 | 1.00 / 1.02 |
| ss_rclow_hot | 0.0032 / 0.0029 | 0.0052 / 0.0044 | 52 / 61 | 199 / 201 | 0.0033 / 0.0029 | 0.99 / 1.00 |

The mismatch column comes from the commands of `make crossings` themselves. `--corner` stands in for every row's corners, so the row static_error_mismatch runs its 30 samples at the crossing with no `--samples`. The same commands with `--samples 30 -j 1` added and `--out build/helper3/static_error_samples.CROSSING` (commit 0bf20a9) gave the same 62 values to the last printed digit at every crossing.

## What they show

Every row's limit holds at every crossing. The stretch row undershoot_150 is missed at both hot crossings and at ss_rclow_cold at both supplies, and at ff_rchigh_cold at 1.6 V (155.6 mV against 150). The rest of the figures:

- The least fast-mode margin at the crossings is at ss_rclow_cold and ss_rclow_hot, 50.7 to 52.6 degrees, at the output break with 100 pF and 200 to 500 uA. Low MIM capacitance shrinks Cm2 and Cmp, which damp pg at light load, and the loop crosses at 1.03 to 1.10 MHz there against 0.59 to 0.64 MHz at the ff_rchigh crossings. Before the stage-2 input device and M21 were widened and Cmp's resistor lengthened, ss_rclow_cold read 44.4 degrees at 150 uA and 100 pF, below the specification's 45. Since the lock's five corners take no sixth, `signoff/zinlo_crossings.toml` keeps pm_fast and pm_lp at this crossing as rows of our own, and CI runs it. The crossings are no longer the thinnest point in fast mode. The clean run of commit acdf4b1 reads 49.86 degrees at ff_hot and 1.95 V.
- In low-power mode the least at the crossings is 53.9 degrees (ss_rclow_cold, 1.95 V, 2 mA, 2 pF). At 1.6 V both ss_rclow crossings find their least with no load and 100 pF instead. The locked corners' least, 50.43 degrees at ss_cold and 1.95 V, stays below every crossing.
- Undershoot and overshoot stay below those of ss_hot (234.8 and 212.0 mV at 1.6 V in the clean run of commit acdf4b1). The worst are 220.9 mV undershoot at ss_rclow_hot and 197.7 mV overshoot at ff_rchigh_hot, both at 1.6 V. With the same transistors and temperature, ss_rclow_hot's low MIM capacitance reads 13.9 mV less undershoot than ss_hot's high, so high MIM capacitance is what slows pg most.
- Dropout follows the transistors alone. ss_rclow_cold reads 242.3 mV at 1.6 V against 243.5 mV at ss_cold and the same supply.
- The worst mismatch sample is sample 6 at every crossing and supply, as at tt (1.01 and 1.02 % at 1.6 and 1.95 V in the clean run of commit acdf4b1). The crossings move it by 0.05 % at most, up to 1.06 % at ff_rchigh_cold and 1.95 V.
- The bias block starts within 4.1 us at every crossing (ff_rchigh_hot, 1.95 V, low-power mode), inside its own row's 19 us, and its ratio holds at 7.97 to 7.98.

## Dense loop grid

`make loop-dense` reruns both loop benches on 22 fast-mode or 18 low-power loads by 11 capacitances (0, 1, 2, 3, 5, 7, 10, 30, 50, 70 and 100 pF) at ss_cold and both supplies. loop_fast_dense also ran at ff_hot and 1.95 V, where the clean run of commit acdf4b1 puts the least pm_fast. The commands are those of `make loop-dense` (`signoff sim benches/loop_dense.toml loop_fast_dense --corner ss_cold --at vdd=1.6,1.95 --out build/loop_dense/loop_fast_dense.ss_cold`, and the same for loop_lp_dense) and `signoff sim benches/loop_dense.toml loop_fast_dense --corner ff_hot --at vdd=1.95 --out build/loop_dense/loop_fast_dense.ff_hot`, all on the KLU solver. `make loop-dense` took 41 minutes and the ff_hot run 15. The benches' figures are read from the per-point logs of the clean run of commit acdf4b1, on the default solver. Where the two grids share a point, they print the same figures, but for one low-power margin at each supply, 0.0001 degrees apart.

Least margins of the dense grid against the benches (`make loop-dense` and the ff_hot run at commits 8b49546 to 0bf20a9, loop_fast and loop_lp from `signoff run signoff/zinlo.toml` at commit acdf4b1, all three blocks extracted (capacitance only)). Every least sits at the output break.

| mode, corner, supply | dense grid (deg) | point | loop_fast or loop_lp (deg) | point |
|---|---|---|---|---|
| fast, ss_cold, 1.6 V | 54.19 | 3 mA, 3 pF | 54.25 | 3 mA, 5 pF |
| fast, ss_cold, 1.95 V | 51.19 | 5 mA, 5 pF | 51.48 | 10 mA, 10 pF |
| fast, ff_hot, 1.95 V | 49.86 | 500 uA, 100 pF | 49.86 | 500 uA, 100 pF |
| low-power, ss_cold, 1.6 V | 51.84 | 2 mA, 2 pF | 51.84 | 2 mA, 2 pF |
| low-power, ss_cold, 1.95 V | 50.43 | 2 mA, 2 pF | 50.43 | 2 mA, 2 pF |

The dense grid finds the fast-mode least at ss_cold 0.06 degrees (1.6 V) and 0.29 degrees (1.95 V) below the bench, in the valley at the output break with 3 to 10 mA and 3 to 10 pF. In low-power mode both grids find the same point. At ff_hot the least is the light-load valley with 100 pF, where the dense grid adds 400 and 700 uA. They read 50.51 and 49.86 degrees, the latter 0.001 degrees above the bench's 500 uA. So the floor lies between 500 and 700 uA. A parabola through 400, 500 and 700 uA on a log scale of load puts it near 590 uA and 49.7 degrees, an estimate that no run checks. Every least stays above the specification's 45 degrees.

## What was not run

psr, noise, quiescent and the model bench are not in `make crossings` and did not run at the crossings. The dense grid did not run at the crossings, at tt, ss_hot or ff_cold, or at ff_hot with 1.6 V.
