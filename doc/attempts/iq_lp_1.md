# iq_lp, attempt 1: a longer divider

The aim is 5% inside the specification's 30 uA, at most 28.5 uA on the whole macro extracted. At commit dc82ae5, with all three blocks extracted, iq_lp read 28.58 uA at tt (`signoff sim signoff/zinlo.toml quiescent --corner tt`).

The divider draws its 5 uA in both modes and is the one current that low-power mode does not scale. Change: its twelve units go from l=86 to l=90 um (20 to 21 kOhm, 4.8 uA at 1.2 V), in ip/divider.spice and layout/core.py. The tap's resistance rises by 5%, which moves its pole with the stage-1 gate by as much.

| figure | before | after | run |
|---|---|---|---|
| iq_lp | 28.58 uA | 28.37 uA | quiescent, tt, all three blocks extracted, M21 of attempt iq_fast 1 included |
| pm_lp, ss_cold, 1.95 V | | 50.43 deg | loop_lp, all three blocks extracted |

An earlier trial in a scratch tree took the units to l=94 um together with a 720 um pass device and the halved M21 part (core extracted, bias and pass schematic). It read 28.15 uA, but pm_lp fell from 47.6 to 47.35 deg at ss_cold, 1.95 V, so the smaller step was taken.

Result: the aim is met, kept in the design.
