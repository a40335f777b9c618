# Design failures

## Inner loop unstable with Cm1 on the fold node

The first cut had all of Cm1 (3.5 pF) from vout to fb1. The regulator oscillated at 19 MHz from 0.5 mA up, at every load capacitance, while the loop broken at fb showed 76 to 84 degrees of margin. The return ratio at n1, with the main loop opened, crossed unity at 25 to 110 MHz with 160 to 260 degrees of lag. Above gmfb1/Cm1 (7 MHz) the fold node follows vout, so the Cm1 path becomes a plain transconductance into n1 and the inner loop through stage 2 and the pass device gains one integrator too many. Fix: Cm1 split into Cm1a (1 pF) on fb1 and Cm1b (3.9 pF) straight onto n1, and Cm2 raised to 2.6 pF. A fixed-load transient kick now decays at every load and capacitance.

## Booster loop rang at 50 MHz

The pg booster senses vout and pulls pg through a mirror, so with the pass device it closes a loop of two integrators (pg and vout). On the load step it rang at about 50 MHz and a stronger booster made the undershoot worse. Fix: a 2 pF Miller capacitor between pg and vout. Without the booster the output collapsed, since gmff1 alone slews pg at about 1 V/us.

## Offset from the fold sources

With unit-sized fold sources (w=4 l=2, 8 each) the mismatch samples gave 0.82 % sigma at the output and 2.88 % at the worst of 30. Enlarging one group at a time showed the fold sources as nearly the whole of it. Fix: fold sources of w=10 l=4, 8 each. The worst of 30 is now 1.42 %.

## Fold current lost with longer fold sources

Fold sources of w=8 l=4 on the unit's gate voltage gave 12.6 uA instead of 16 uA, so each cascode branch carried 8.6 uA. Fix: w=10 l=4.

## Quiescent current over the budget

M21 at 10 copies of the stage-2 input device drew about 70 uA and the quiescent current reached 131 uA. Fix: 5 copies always on and 2 switched by ffon, 110 uA at tt.

## Bias block

- A pfet of w=0.42 l=20 stopped every ss run with "Pclm is not positive". The start-up pull-up uses l=16.
- An lvt nfet switch in the nc leg lost its drive at ss_cold with nc near 0.92 V. The nb and nc legs use transmission gates.
- An l=0.15 pfet mode switch leaked 30 nA into the 0.25 uA leg at ff_hot, and the 8:1 ratio fell to 7.2. Every mode switch is l=0.5.
- A plain diode reference read the unit current 5 % low against sinks at 0.25 V. The nb and pb references are unit devices under a cascode unit.

## Benches

- A control variable named `method` set ngspice's integration method in loop_break. It was renamed.
- `.noise` aborts when its input source has no ac value. The reference source has `ac 1` in the noise bench.
