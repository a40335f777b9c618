Design review
=============

The plan was reviewed before design work against the specification alone, and
the first cut was reviewed again after it changed the architecture. A second
reading of the plan added two cases. The table keeps each finding with its fix
and the bench that covers it. The figures of R1 to R21 are from ``signoff run
signoff/zinlo.toml`` with the core extracted (capacitance only), at commit
710d21f, worst over the five corners and both supply ends unless a corner is
named. The review of the macro plan (R22 to R26) follows in a table of its
own, with today's figures from the whole macro drawn, and so does the review
of the pins and variant plan (R27 to R32).

.. list-table::
   :header-rows: 1

   * - Finding and failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - R1. The pass gate slews too slowly for the 0.1 to 20 mA step: gmff1
       and Cm2 share one branch, about 5 V/us.
     - serious
     - pg booster in stage 2, sensing vout through Cb, 3 uA idle
     - load_step: pg_slew_fall_v_per_us 4.3 to 6.4, undershoot 238.3 mV at
       ss_hot, 1.6 V, with a 1 ns time step (met). The booster's own current
       is no longer printed, because the extracted core keeps no device
       names.
   * - R2. Fold current under the tail opens the active feedback on the
       rising edge.
     - serious
     - tail 8 uA, fold sources 2 x 16 uA, 12 uA per branch at rest (now
       2 x 12 uA and 8 uA, see R10)
     - The first cut's load_step printed branch_min_ua 0.14 to 1.85 on the
       schematic. The probe is gone with the extracted core, and the rows
       undershoot and overshoot cover the edge.
   * - R3. The loop could not be broken on the drawn core.
     - serious
     - fb and fbi are separate core ports, joined in zinlo.spice
     - loop_fast and loop_lp break between fb and fbi on the extracted core:
       pm_deg 48.9 (fast) and 47.6 (low-power), least over both breaks
   * - R4. Fast-mode margin fails at no load with 100 pF.
     - serious
     - gm1 from an 8 uA tail, larger Cm1, M21 bleed of about 50 uA
     - loop_fast: pm_deg 48.9 at ss_cold, 1.95 V, output break, 10 mA,
       10 pF. The light-load valley (100 pF, 200 to 500 uA) is covered by R18.
   * - R5. Low-power margin fails at no load.
     - serious
     - stage 1 at 1/8, M21 part on n1 stays on
     - loop_lp: pm_deg 47.6 at ss_cold, 1.95 V, output break, 2 mA, 2 pF
   * - R6. An inductor break hides the tap pole.
     - moderate
     - double injection between fb and fbi
     - loop_break at tt (``signoff sim``, not part of the run): 77.7 deg by
       double injection, 78.8 deg by inductor, 1.1 deg apart at a 0.73 MHz
       crossing. The bench held no row and left the project at commit
       d71c9fb, so this figure is not rerun.
   * - R7. Dropout is worst at ss_cold and a short pass device leaks.
     - moderate
     - L 0.18 um, W 800 um
     - dropout: 243.5 mV at ss_cold
   * - R8. Low-power mode at ff_hot has almost no pull-down.
     - moderate
     - M21 part that stays on keeps its gate on n1
     - startup: 0.0004 % at worst (met), see also R12
   * - R9. The break at the divider tap cannot see the loops that close
       through vout (Cm1b, Cmp, the booster's Cb, M21). At ss_cold, no load,
       100 pF the first cut had 47.3 deg at the output against 52.0 at fb.
     - serious
     - loop_fast and loop_lp also break between the pass block's vout and the
       core's vout, and pm_deg is the least over both breaks. Cmp moved into
       the core so that the output break opens its loop too. The sweep runs
       to 10 GHz, because at 20 mA and no capacitance the output break
       crosses near 1 GHz.
     - loop_fast prints pm_fb and pm_out at every point: least 48.9 deg at
       the output break (ss_cold, 1.95 V, 10 mA, 10 pF). The tap break's
       least is 61.2 deg in fast mode and 59.1 deg in low-power mode.
   * - R10. The mismatch figure was sqrt(m) too pessimistic, and the fold
       sources were sized on it.
     - serious
     - mult equal to m on every kit transistor with an m, and fold sources
       back to bias units (six of w=4 l=2 each, 48 um2 of gate)
     - static_error_mismatch: 0.84 % at the worst of 30 samples (tt,
       1.95 V), against 1.42 % on the first cut's larger fold sources
   * - R11. The pg booster was blind for tens of microseconds after
       low-power mode ended (619 mV of undershoot at ss_hot).
     - serious
     - replica bias that holds its current across the mode change, sense
       gate held on the replica in low-power mode, lvt triode chain, most
       output fingers switched off in low-power mode
     - load_step's wake run, a rising edge 2 us after lpm falls following a
       power-up in low-power mode: 234.4 mV at worst (met)
   * - R12. Low-power start-up waited for the pb leg (3.9 % at ss_cold,
       1.95 V).
     - serious
     - every bias leg always drives its eight units, and low-power mode comes
       in slowly, so start-up runs on fast bias; smaller fold sources
     - startup at both supply ends: 0.003 % at worst (met), windows
       unchanged
   * - R13. Nothing acted fast on the falling load edge (316 mV of overshoot
       at ss_hot).
     - serious
     - pull-up booster, the mirror image of the pull-down one; Cmp with a
       series resistor, M21 nearer weak inversion
     - load_step: overshoot 211.4 mV at ss_hot, 1.6 V (met),
       pg_slew_rise_v_per_us 4.3 to 5.8, M21 peak 230 to 331 uA. Cm2 stays
       at 2.6 pF, because less capacitance on pg lost the light-load margin
       of R9.
   * - R14. Leaving low-power mode kicked the output by up to 217 mV with no
       load change.
     - moderate
     - the fast copies of the bias legs never float: seven diode units are
       switched onto each leg for low-power mode, at the diodes' drains
     - regulate: mode_kick_mv 31.8 to 61.6 (aim below 100)
   * - R15. The loop is slow for the technique (1.1 MHz, pg at 4 to
       6 V/us).
     - moderate
     - not fixed. The compensation that R9 needs at light load (Cm1a
       1.8 pF, Cm2 2.6 pF) slowed the loop further.
     - loop_fast: ugf_mhz 0.63 to 1.03 at 20 mA and 100 pF; load_step:
       pg slew 4.3 to 6.4 V/us. Still open; no row judges it.
   * - R16. The undershoot that follows the falling edge, when pg must come
       back down after the overshoot, was not measured: the rows took
       undershoot at the rising edge only and overshoot at the falling edge
       only.
     - serious
     - undershoot_mv and overshoot_mv are the largest drop and rise after
       every edge, read until the next event
     - load_step: the dip after the falling edge is 0.2 to 1.3 mV, well
       inside the rising edge's 238.3 mV
   * - R17. No wake-up time was defined between leaving low-power mode and
       drawing 20 mA, and no bench stepped the load then.
     - serious
     - 2 us from lpm falling to full load, stated in this README, with the
       boosters of R11
     - load_step's wake run at every corner and supply: 234.4 mV at worst
       (limit 250)
   * - R18. The loop benches missed the worst load: the least margin sits at
       the output break between the grid's points (46.8 deg at ff_cold,
       1.6 V, 200 uA, 100 pF, against 48.3 at 100 uA), and the crossing
       ss_rclow_cold read 44.4 deg at 150 uA.
     - serious
     - ten fast-mode and eight low-power loads with 0, 2, 5, 10, 30, 50 and
       100 pF, checked against a denser grid outside CI; M21 and the stage-2
       input device three times wider, Cmp's resistor about 1.2 kOhm, Cm1b
       42 um; a faster booster mirror. ss_rclow_cold is held in
       signoff/zinlo_crossings.toml.
     - loop_fast and loop_lp: pm_fast 48.9 and pm_lp 47.6 deg at worst
       (ss_cold, 1.95 V). At ss_rclow_cold: see doc/crossings.md and
       signoff/zinlo_crossings.toml. The low-power valley at 2 mA, 2 pF
       misses the 48 deg aim.
   * - R19. The model could not be fed as planned from the drawn core, and
       its comparison figure was undefined.
     - serious
     - the model writes the loop as built, fitted from port measurements on
       the extracted core and the schematic pass block; the figure is the
       tap-break crossing with 100 pF at 0.1, 2 and 20 mA fast and 2 mA
       low-power
     - model: ugf_error_pct 0.11 % at worst (ff_cold); the model without
       its leftover couplings between nodes stays within 0.6 %
   * - R20. The compensation is sized by the inner loop, at four times the
       technique's capacitance.
     - moderate
     - the inner loop was mended through gmff2 and Rz; Cm1b went from 44 to
       42 um. Cm2 at 30 um lost 10 deg, so it keeps 36 um.
     - MIM 5606 um2 before, 5434 um2 after; ugf_mhz 0.57 to 0.92 MHz
       before, 0.63 to 1.03 MHz after. Still above the plan's area.
   * - R21. doc/failures.md had drifted from the netlists (transmission
       gates, every switch l=0.5, Cm1a 1 pF, M21 five plus two).
     - moderate
     - the entries that the finding names now say what was true when each
       was written and what the netlists hold; new entries were written
       against the netlists of their commits
     - those entries read against the netlists in ip/ at commit 710d21f; the other
       entries were not rechecked line by line

Review of the macro plan
------------------------

The plan to draw the pass block, the bias block and a top cell was read
against the design as built before any of it was drawn. Figures are from
``signoff run signoff/zinlo.toml`` in the clean-clone CI run of commit 8b49546, with
all three blocks extracted (capacitance only), unless another run is named.

.. list-table::
   :header-rows: 1

   * - Finding and failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - R22. Drawing the pass and bias blocks breaks every device probe:
       load_step read M21 by name, the model bench probed the pass block's
       devices and the bias bench its start-up pull-up.
     - serious
     - load_step reads M21 at the pass block's vss port, the model fits the
       pass block from its port admittances with ffon held apart, and the
       bias bench reads its start-up from the stages' branch currents
     - the whole run with all three blocks extracted: SIGNOFF PASS;
       m21_peak_ua 252 to 361 uA; model_ugf 0.11 % at worst (ff_cold);
       bias_startup 2.82 us at ss_cold in ``signoff/zinlo_bias.toml``
   * - R23. Neither circuit fault is caught once the pass block is drawn,
       because both patched ip/pass.spice, which the drawn block no longer
       simulates.
     - serious
     - both slips are made in layout/pass.py and ip/pass.spice alike, with
       ``make layout`` as their build, so LVS matches and the extraction
       carries them
     - the faults check: the half-width fingers fail dropout in
       ``signoff/zinlo.toml``, and M21a on the switch node fails pm_lp in
       ``signoff/zinlo_crossings.toml``
   * - R24. Drawing the bias resistors changes their model, and the
       estimate was 2 to 4% less bias current at the slow corners.
     - serious
     - the resistors are series units of res_high_po_1p41, their lengths set
       for the leg currents at tt. In the deck that signoff loads the 1.41 um
       model is the generic one at that width, so the corners moved by 0.3%
       only.
     - bias at tt: 1.93575 uA against 1.9357 before; load_step at ss_hot,
       1.6 V: 238.28 mV before, 238.49 after the rewrite, 238.71 with the
       bias block extracted (pass block of commit 2e26e0a); 234.8 mV today
   * - R25. The strap budget left out the vias, and no row can see strap
       resistance, because the extraction holds capacitance only.
     - serious
     - at most 0.1 ohm a side from pin to device, vias included, at the kit's
       high values, and cuts and widths within the kit's current limits at
       40 mA, counted in doc/pass_layout.md and printed by every build; the
       pass block's drop row allows 4 mV for the straps
     - vin 60.9 mohm, vout 76.5 mohm; every cut at least five times under its
       limit at 40 mA; pass_drop 236.9 mV at ss_cold (limit 265)
   * - R26. The gate-route budget and the margin aims pulled against each
       other, and the aims named no lever.
     - moderate
     - pg wiring at most 150 fF and n1 at most 30 fF; the aims name their
       levers and gate nothing, and each attempt is recorded
     - pg 55.3 fF and n1 14.5 fF of wiring; undershoot 234.8, overshoot 212.0
       mV, pm_fast 49.9 and pm_lp 50.4 deg, iq_fast 112.9 and iq_lp 28.4 uA,
       every 5% aim met (doc/attempts/)

Review of the pins and variant plan
-----------------------------------

The plan to open the supplies to a chip's power grid and to build the 50 mA
variant was read against the design as built. R29 and R31 belong to the pins,
and their figures are from ``signoff run signoff/zinlo_macro.toml`` and
``python layout/pass.py`` on the tree that added the supply lanes. R27, R28,
R30 and R32 belong to the variant, now built in schematic, and their figures
are from ``signoff run signoff/zinlo50.toml -v`` at commit 5d5fe05, worst
over its five corners and both supply ends.

.. list-table::
   :header-rows: 1

   * - Finding and failing case
     - Severity
     - Fix
     - Covered by, today's figure
   * - R27. The thin input pair of a folded cascode sees the rail: on a
       3.6 V rail each nfet_01v8_lvt of the pair has about 3.1 V from drain to
       source, and a g5v0d10v5 pair cannot take the 0.8 V common mode.
     - serious
     - keep the lvt pair under g5v0d10v5 cascodes that hold its drains below
       1 V, and redo the offset budget with the cascodes' mismatch
     - stress row: 1.51 to 1.65 V on thin devices over the corners, met;
       the planted fault with the cascodes left out reads 3.17 to 3.73 V
       and is caught. static_error_mismatch 0.93 %
       with the cascodes' own mismatch in the 30 samples (met)
   * - R28. Thin devices copying thick ones: a thin M21 on the gate of a
       thick stage-2 input device carries about ten times the planned bleed
       at tt, and thick cascodes biased from a thin replica lose gmff1's sink
       at ss_cold.
     - serious
     - no mirror or cascode bias crosses oxides. The stage-2 input device
       stays thin under a thick cascode, and thick cascodes take their gate
       from a leg with a thick replica
     - iq_fast 117.3 uA at tt (met), M21 about 64 uA of it; stress row met.
       The bias block's nch and pch legs have thick replicas at an eighth
       of the unit; a thick copy at l=0.5 still ran twice its share with
       2.5 V across it, so thick mirrors are at l=1
   * - R29. Full-height supply straps cannot be drawn, because the core is
       covered in met4 and the channel's tracks run on met4, and a 5.9 um
       strap over the macro's 277 um is 2.6 ohm.
     - serious
     - vin, vss and vout are vertical met4 lanes over the pass block and
       M21, at most 0.63 squares from a lane's far end to the diffusion, with
       no other met4 in them and no met5 in the macro. Each lane is a LEF pin
       with no obstruction on met4 or met5 over it, counted in the pass
       block's 0.1 ohm a side from the lane's far end
     - vin 90.1 and vout 91.6 mohm from the lanes' far ends to the device,
       every cut at least five times under its limit at 40 mA; the LEF has
       vin, vss and vout as met4 pins; pass_drop in
       ``signoff/zinlo_pass.toml``
   * - R30. The variant's load-step budget did not close, and its pass
       device was sized at 0.3 V across it rather than at the headroom
       limit, where it is saturated with 1.5 V across it.
     - serious
     - size the pass device at the headroom condition (830 to 1150 um at
       ss_hot), budget the step on the pull-down booster's peak current and
       pg's real charge over the first 20 ns, and run the variant's load step
       at ss_hot, 3.0 V first
     - headroom 2.32 V at ss_hot with 1000/0.5 um (met). undershoot 317.6
       and overshoot 450.8 mV at ss_hot, 3.0 V, unmet and pending after
       three recorded attempts: the first 10 ns of the edge lose 250 mV
       before pg has moved, and the boosters' exponential gain from a few
       uA of idle cannot close that (doc/attempts)
   * - R31. The pin check counted connections, not current: a platform
       strap of 1.6 um met5 carries 16.3 mA, a crossing holds three via4 cuts
       (7.5 mA), vout routed as a signal gets a 0.14 um wire, and declared a
       power net the router skips it.
     - moderate
     - pdngen hooks vin, vss and vout through a macro grid, vout a power net
       of its own, and the bench prints each supply net's via4 cuts and met5
       width against 40 mA
     - the pins bench in ``signoff/zinlo_macro.toml``: 0 violations, 0
       unconnected pins, via4 30, 21 and 48 cuts (74.7, 52.3 and 119.5 mA)
       and 6.0 um of met5 (61.0 mA) on vin, vss and vout; the vss pin buried
       on its band is caught by pins_unconnected and vss_via4
   * - R32. A 3.3 V inverter cannot read 1.8 V logic: it draws 21 uA at tt
       with lpm at 1.8 V, and at 3.6 V with lpm at 1.6 V its output stays
       high enough that low-power mode reads as fast mode.
     - moderate
     - a thick nfet on lpm against a pull-up of a fraction of a bias unit,
       with a defined state before the bias starts, its current in the
       iq_lp budget
     - iq_lp 23.4 uA at tt with lpm at 1.8 V (met); function 0.047 % at
       worst with lpm at 1.6 and 1.8 V at every corner and both supplies,
       ff_cold at 3.6 V included (met). The pull-up draws 0.29 uA at tt
