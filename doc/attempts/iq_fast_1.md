# iq_fast, attempt 1: half the fast-mode part of M21

The aim is 5% inside the specification's 120 uA, at most 114 uA on the whole macro extracted. At commit dc82ae5, with all three blocks extracted, iq_fast read 118.28 uA at tt (`signoff sim signoff/zinlo.toml quiescent --corner tt`).

Where the current goes (schematic bias and pass blocks, extracted core, tt, from a bench that gave each block its own supply): bias 8.3 uA, core 42.4 uA with the divider's 5 uA, M21 62.6 uA. M21 copies the stage-2 input device, whose current is what the pg pull-down leaves over, so every uA of booster idle or gmff1 comes back about seven times in M21. The fast-mode part of M21 is 4 of its 22 units and about 11 uA.

Change: the fast-mode part goes from four units to two (ip/pass.spice and layout/pass.py).

| figure | before | after | run |
|---|---|---|---|
| iq_fast | 118.28 uA | 112.89 uA | quiescent, tt, all three blocks extracted, divider of attempt iq_lp 1 included |
| undershoot, ss_hot, 1.6 V | 233.61 mV | 234.83 mV | load_step, all three blocks extracted |
| pm_fast, ss_cold, 1.95 V | 48.9 deg (commit 710d21f) | 48.81 deg | loop_fast, core extracted, bias and pass schematic (the after figure from a scratch tree) |
| pm_fast, ss_cold, 1.95 V | | 51.48 deg | loop_fast, all three blocks extracted |
| pm_fast, ff_cold, 1.95 V | | 50.38 deg | loop_fast, all three blocks extracted |

Result: the aim is met, kept in the design. The undershoot rises by 1.2 mV and stays inside its own aim of 237.5 mV.
