Design review
=============

The plan was reviewed before design work against the specification alone. The
table keeps each finding with its fix and the bench that covers it. Figures
are from the schematic, ``signoff run signoff/zinlo.toml`` on the first cut,
worst over the five corners unless a corner is named.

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
     - load_step: booster_peak_ua 46 to 69 (46 at ff_cold, 69 at ss_hot),
       pg_slew_v_per_us 4.3 to 6.2, undershoot 265.9 mV at ss_hot (pending)
   * - R2. Fold current under the tail opens the active feedback on the
       rising edge.
     - serious
     - tail 8 uA, fold sources 2 x 16 uA, 12 uA per branch at rest
     - load_step: branch_min_ua 0.14 (ss_cold) to 1.85 (ff_hot), above zero
   * - R3. The loop could not be broken on the drawn core.
     - serious
     - fb and fbi are separate core ports, joined in zinlo.spice
     - loop_fast and loop_lp break between fb and fbi; extracted core not
       built yet
   * - R4. Fast-mode margin fails at no load with 100 pF.
     - serious
     - gm1 from an 8 uA tail, larger Cm1, M21 bleed of about 50 uA
     - loop_fast: pm_deg 52.0 at ss_cold, no load, 100 pF
   * - R5. Low-power margin fails at no load.
     - serious
     - stage 1 at 1/8, M21 part on n1 stays on
     - loop_lp: pm_deg 53.8 at ss_cold, no load, 100 pF
   * - R6. An inductor break hides the tap pole.
     - moderate
     - double injection between fb and fbi
     - loop_break at tt: 77.3 deg by double injection, 78.6 deg by inductor,
       1.3 deg apart at today's 1.1 MHz crossing
   * - R7. Dropout is worst at ss_cold and a short pass device leaks.
     - moderate
     - L 0.18 um, W 800 um
     - dropout: 238.8 mV at ss_cold with pg_v 0.003 V
   * - R8. Low-power mode at ff_hot has almost no pull-down.
     - moderate
     - M21 part that stays on keeps its gate on n1
     - startup: settle_us 5.4 at ff_hot; 29.6 at ss_cold in low-power mode
       (startup pending)
