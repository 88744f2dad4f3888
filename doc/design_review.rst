.. ===========================================================================
.. design_review.rst   Faults found in the plan and their coverage
.. ===========================================================================

==========================
clkgen design review table
==========================

1. Findings of the plan review
==============================

The plan was reviewed before any circuit was drawn. Each finding below was
shown by a worked case, and the plan was fixed before design work started.
The table gives the failing case, its severity, the fix, and the run or test
that covers it in this tree. "Not covered yet" means that the part which
would carry the test is not built, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 2.972 GHz a count window reads 255 at band 7 about one time in
       four, the search keeps band 6, and the word then needs vctrl near
       0.25 V. The loop never locks and no flag is raised.
     - Blocks the specification
     - Divider held at 16 during the search, a fifth count keeps the nearer
       of the final band and its neighbour, each band tunes at least 2 steps.
     - Band tuning (``tuning_steps_min``) in the ``vco`` bench. The logic
       bench with words at every band boundary is not covered yet (logic
       not built).
   * - R2
     - A four-step MSB-first search never counts band 0, so a word above the
       band set or a dead oscillator ends at band 0 with no flag raised.
     - Blocks the specification
     - The fifth count decides ``cal_fail`` at both ends, a dead oscillator
       raises ``cal_fail``, ``lock_fail`` follows 20 us without lock, an
       ``n_int`` outside 19 to 27 raises ``word_error``.
     - Not covered yet (logic not built).
   * - R3
     - Band 15 at 0.3 V rose above 2.90 GHz at the fast corner once the tank
       is mostly MIM and wiring, and the top edge kept only 11 MHz at slow.
     - Costs margin
     - Nominal span 2.72 to 3.22 GHz.
     - ``band_low_ghz`` and ``band_high_ghz`` of the ``vco`` bench at every
       corner. The locked rows ``band_low`` and ``band_high`` wait for the
       ``model`` bench.
   * - R4
     - A program bit that moves 0.6 to 1.2 ns after the output edge turns a
       step from 23 to 24 into 27, and from 24 to 23 into 16.
     - Blocks the specification
     - Each cell re-latches its program bit while its own modulus output is
       low.
     - ``divider`` bench (every ratio 16 to 31 and every change between 20
       and 28 at 3.5 GHz, bits from flip-flops clocked by the divider) at
       every corner, and ``lock_count`` in the ``loop`` bench.
   * - R5
     - The divider pulse swings 1.13 to 1.43 V at slow and 1.28 to 1.58 V at
       fast, so it cannot enter a receiver on vdd, and a pulse one input
       period wide cannot be AC-coupled.
     - Blocks the specification
     - The pulse is stretched in CML to about half the output period and
       level-shifted by emitter followers before ``cml2cmos``.
     - ``cml2cmos`` bench over the CML common mode of the slow-cold and
       fast-hot crossings, and the ``divider`` bench.
   * - R6
     - With a fixed Icp set at the high band, the low band at bcs falls to
       49 deg. At 200 uA no filter within 150 pF kept 46 deg with a -65 dBc
       reference spur.
     - Blocks the phase margin row
     - Icp 120 uA nominal, ``icp_sel`` from the band found, zero and pole a
       factor of 7 from crossover, R3C3 near 5 MHz.
     - Not covered yet (the ``model`` bench that takes the worst band at
       every corner is not built).
   * - R7
     - The bleed holds the reference about 1 ns ahead, so an offset applied
       from zero phase is really a -800 ps step and the net charge is
       negative for both signs. The preset vctrl and the modulator also
       mask the step response.
     - Blocks lock_sign and model_agreement
     - Offsets relative to the locked offset, sign judged on the net charge
       less the bleed over ten cycles at +100 and -100 ps, step applied
       after lock, modulator words replayed.
     - ``loop`` bench (``correction_sign``), which is still missed at tt
       and stands in signoff/pending. The planted pump swap and the model
       comparison are not covered yet.
   * - R8
     - The whole transistor loop needs 34 to 40 CPU minutes a corner, about
       55 with the fit.
     - Costs the CI time aim
     - CI uses the settling run and the ten-cycle run at every corner, and
       ``make loop-full`` is recorded.
     - ``loop`` bench at every corner, and the recorded ``loop-full`` run.

2. Cases of the second plan review
==================================

A second reading of the plan and the specification gave the cases below.
Nothing was simulated by that reading, so each case was first checked here
by the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band kept at one temperature extreme cannot hold lock at the other.
       Calibrated at -40 C near the top of the window, the oscillator falls
       by about 0.5 % on warming to 125 C (coil loss and varactor threshold),
       and vctrl must leave the pump window.
     - Blocks lock over temperature
     - See section 3.
     - ``drift_vtune_max_v`` and ``drift_vtune_min_v`` of the ``vco`` bench
       at every corner.

3. Band and temperature
=======================

The case S1 was checked on the first cut of the oscillator before any fix.
At band 7 and vtune 0.6 V it ran 26 MHz lower at 125 C than at -40 C (vco
cell at both temperatures, typical process). About 10 MHz came from the
coil's Q and the rest from the threshold of the MOS varactor. The bench
``vco`` then gained the check that the case asks for: at each corner's
process and supplies it keeps the band that the search would find at one
temperature extreme (the nearest at vmid, with a residual of half a band step
and one count of 7.8 MHz) and finds the vtune that the same word needs at the
other extreme, over a grid of words from 2.90 to 3.04 GHz. With the first
cut's gate bias it needed 0.988 V upwards and 0.237 V downwards.

The varactor gates are now biased one Vbe above ground plus fixed offsets, so
they fall about 1.1 mV/K and cancel both drifts. vmid stays flat at 0.60 V.
The rows ``vco_drift_up`` (at most 0.85 V) and ``vco_drift_down`` (at least
0.3 V) hold this at every corner.
