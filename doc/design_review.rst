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
     - Band tuning (``vco_tuning_steps_min``) in the ``model`` bench, and the
       ``logic`` bench cases ``boundaries_tt``, ``boundaries_slow``,
       ``boundaries_fast`` and ``band_centres_tt`` (every band boundary and
       both ends of the range at each corner's tuning curves, lock with
       vctrl inside 0.35 to 0.80 V).
   * - R2
     - A four-step MSB-first search never counts band 0, so a word above the
       band set or a dead oscillator ends at band 0 with no flag raised.
     - Blocks the specification
     - The fifth count decides ``cal_fail`` at both ends, a dead oscillator
       raises ``cal_fail``, ``lock_fail`` follows 20 us without lock, an
       ``n_int`` outside 19 to 27 raises ``word_error``.
     - ``logic`` bench cases ``calibration_failures`` (a word above and
       below the band set at every corner, a dead oscillator),
       ``band0_top_slow`` and the ``n_int`` checks of ``register_access``.
   * - R3
     - Band 15 at 0.3 V rose above 2.90 GHz at the fast corner once the tank
       is mostly MIM and wiring, and the top edge kept only 11 MHz at slow.
     - Costs margin
     - Nominal span 2.72 to 3.22 GHz.
     - ``band_low_ghz`` and ``band_high_ghz`` of the ``model`` bench at
       every corner (locked rows ``band_low`` and ``band_high``).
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
     - ``phase_margin`` of the ``model`` bench, the worst over every band
       with the ``icp_sel`` that the sequencer sets, at every corner, and
       ``ref_spur`` at every corner.
   * - R7
     - The bleed holds the reference about 1 ns ahead, so an offset applied
       from zero phase is really a -800 ps step and the net charge is
       negative for both signs. The preset vctrl and the modulator also
       mask the step response.
     - Blocks lock_sign and model_agreement
     - Offsets relative to the locked offset, sign judged on the net charge
       less the bleed over ten cycles at +100 and -100 ps, step applied
       after lock, modulator words replayed.
     - ``loop`` bench (``correction_sign``, ``model_error_pct``) at every
       corner in CI, and the planted fault ``pfd_pump_swap``, caught by
       ``pfd_locked_charge``.
   * - R8
     - The whole transistor loop needs 34 to 40 CPU minutes a corner, about
       55 with the fit.
     - Costs the CI time aim
     - CI uses the settling run and the ten-cycle run at every corner, and
       ``make loop-full`` is recorded.
     - ``loop`` bench at every corner in CI (1471 to 1986 CPU s a corner,
       the whole run 175.2 CPU minutes on a clean clone of 33fd87a), and the
       recorded ``loop-full`` run.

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
     - ``vco_drift_vtune_max_v`` and ``vco_drift_vtune_min_v`` of the
       ``model`` bench at every corner.

3. Band and temperature
=======================

The case S1 was checked on the first cut of the oscillator before any fix.
At band 7 and vtune 0.6 V it ran 26 MHz lower at 125 C than at -40 C (vco
cell at both temperatures, typical process). About 10 MHz came from the
coil's Q and the rest from the threshold of the MOS varactor. The bench
``vco`` (whose runs the ``model`` bench now makes) then gained the check that the case asks for: at each corner's
process and supplies it keeps the band that the search would find at one
temperature extreme (the nearest at vmid, with a residual of half a band step
and one count of 7.8 MHz) and finds the vtune that the same word needs at the
other extreme, over a grid of words from 2.90 to 3.04 GHz. With the first
cut's gate bias it needed 0.988 V upwards and 0.237 V downwards.

The varactor gates are now biased one Vbe above ground plus fixed offsets, so
they fall about 1.1 mV/K and cancel both drifts. vmid stays flat at 0.60 V.
The rows ``vco_drift_up`` (at most 0.85 V) and ``vco_drift_down`` (at least
0.3 V) hold this at every corner.

4. Findings of the review of the first closed loop
==================================================

The first closed loop was reviewed by reading every netlist and the loop
benches and by short simulations at the slow and fast corners. The table
gives each finding, its fix in this tree and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The varactor network loads vtune with 0.66 to 1.75 pF through its
       feed, which pulled the third pole to 1.3 to 1.7 MHz and the worst band
       to 33 to 42 deg.
     - Blocks phase_margin
     - The filter was resized with the load in the third pole (C1 3.48 pF, R2
       8.39 kOhm, C2 143.6 pF, R3 3.5 kOhm, C3 0.60 pF, 147.7 pF in all). The
       model takes the transfer to vt from an AC run at each corner, and the
       settling run carries the measured load through the feed resistor.
     - ``phase_margin`` and the own row ``third_pole`` of the ``model`` bench
       at every corner, and the ``loop`` bench's settling run.
   * - F2
     - The dummy-node amplifier could not carry its lock current, so the
       pump's incremental gain fell from 103 to 82 uA between 1.0 and 2.0 ns
       of lead.
     - Blocks lock_sign, puts frac_spur at risk
     - An Icp/8 pmos source into the dummy, segmented like the bleed, and the
       dummy follower at 80 uA output.
     - Rows ``pump_slope``, ``pump_zero_lead_low`` and
       ``pump_zero_lead_high`` from the ``model`` bench's pump sweep (tt in
       CI, slow and fast in ``make pump-pulse``). The zero-charge lead is met at every corner
       since the bleed drains through a cascode (1.023 to 1.048 ns at slow,
       doc/notes/pump-zero-lead-attempt-3.md). The slope error at slow is
       12.69 % after three recorded attempts and stands in signoff/pending
       (doc/notes/pump-follower-drive.md, doc/notes/pump-slope-attempt-3.md).
   * - F3
     - The correction-sign run started out of lock, with a zero-charge lead
       taken from another run, so both offsets gave a negative charge.
     - Blocks lock_sign
     - The ten-cycle runs with every block on transistors start in lock
       from the settling run's vctrl, at the settling run's lead in lock
       plus 400 ps in one and minus 400 ps in the other (F25 replaced the
       earlier fix, whose sign runs drove the detector and pump with a
       copy of the divider's edge).
     - ``lock_sign`` and ``lock_count`` of the ``loop`` bench at every
       corner in CI (results table, datasheet section 14).
   * - F4
     - The varactor gate bias and the tail mirror's gate line carried
       unfiltered noise, about -107 dBc/Hz at 1 MHz from that network alone.
     - Costs jitter margin
     - RC filters of 125 kOhm and 20 pF on vg1, vg2 and the tail gate line
       (40 to 67 kHz, the tail line's resistor since halved, F23), tail devices 1 um long, and a start bypass driven by
       ``vco_start`` during the bias wait, because the filters alone took 19
       to 31 us to settle.
     - Own rows ``vco_phase_noise_1m`` and ``vco_start_settle`` of the
       ``model`` bench at every corner (figures in datasheet section 4), and
       the oscillator term of ``jitter``.
   * - F5
     - The plates of an off band capacitor followed the swing down to -0.28
       to -0.4 V, so the off switch conducted at the negative peak.
     - Costs tank Q
     - The plates of an off capacitor are held at vdd from the inverted band
       bit.
     - ``model`` bench at every corner (``vco_amplitude_top_v`` against
       ``amplitude_bottom_v``, phase noise of the highest and lowest band).
   * - F6
     - The core pair's peak Vce approached BVCEO at the fast corner.
     - Costs reliability margin
     - The peak is measured at every corner and both temperature extremes,
       and held to the smallest BVCEO and BVCBO of the kit's process
       specification.
     - Own rows ``vco_vce_peak`` (at most 1.4 V) and ``vco_vcb_peak`` (at
       most 3.8 V) at every corner (figures in datasheet section 4).
   * - F7
     - The always-on bleed and the pump's bias lines set much of the in-band
       noise.
     - Costs jitter margin
     - A .noise run showed that most of the pump's noise comes from the bias
       chain through vbn and ib_cp. The up, replica and dummy sources and the
       bleed now take gate lines filtered at about 11 kHz (250 kOhm of rppd,
       55 pF of cap_cmim a line), shorted while preset is high. The bleed's
       own line is filtered, which covers the bleed. The bleed's noise at
       1 MHz fell from 15.0 to 1.7 pA/rtHz (doc/notes/pump-bias-filter.md).
     - ``jitter`` in the ``model`` bench at every corner (the results table
       of README section 3 and datasheet section 14), with the pump's share
       in datasheet section 9 (model estimates). The ``loop`` bench at fast
       with the filtered cell met every row.
   * - F8
     - At slow the divider run counted over 12 ns, and at fast the settling
       run stopped on a hard divider edge into an adc_bridge.
     - Blocks lock at two corners
     - The divider run's window comes from the ratio, every cycle is counted,
       and the behavioural edge turns over half an oscillator cycle with
       hysteresis in the bridges. Both notes were corrected.
     - ``loop`` bench at every corner in CI.
   * - F9
     - n_int 29 or 1 wrapped in the modulator without a flag.
     - Blocks R2
     - clkgen_regs refuses n_int outside 19 to 27 with word_error and
       pslverr.
     - ``logic`` bench case ``register_access`` (n_int 18, 28, 0 and 31).
   * - F10
     - The word was taken once after reset, so a new word needed a restart.
     - Blocks the spread-spectrum mode
     - hk_mash takes the word at every divider edge from a register loaded by
       a toggle handshake.
     - ``mash`` bench (random word every edge, RTL against the model) and the
       ``logic`` bench case ``word_change``.
   * - F11
     - The feed resistor adds a pole at 9 to 24 MHz that the impedance at
       vtune hides, so a model on that impedance would pass a loop with 46 to
       49 deg.
     - Blocks phase_margin
     - The model takes the transfer from pump current to vt from the AC run,
       and the filter is centred on it. The feed stays at 10 kOhm, since 5
       kOhm gained under 0.5 deg.
     - ``phase_margin`` of the ``model`` bench at every corner and band, and
       tests/test_model_filter.py.
   * - F12
     - At n_int 24 and frac 0 (3.000 GHz) a 0.5 % down-spread needs ratios
       down to 23.88, so a profile that moves only frac wraps, saturates or
       restarts the modulator twice a period.
     - Blocks the spread-spectrum mode
     - ssc_profile moves the whole word n_int x 65521 + frac, and hk_mash
       takes a new n_int without a restart (only a change of mode restarts
       it). n_int is held back three edges behind frac, so that a step across
       an integer reaches the ratio as one step.
     - ``logic`` bench case ``ssc_depths_across_integer`` (every depth at
       3.000 GHz: span, period and mean from the divider ratios, ratios below
       24, no restart, no ratio outside 20 to 28, locked held), the ``mash``
       bench (n_int changes, RTL against the model), and
       tests/test_ssc.py (model/ssc.py against an Icarus run of
       ssc_profile). The own row ``ssc_peak_reduction`` of the ``model``
       bench takes the spectrum at 3.000 GHz, a profile that crosses the
       integer ratio 24.
   * - F13
     - A band searched at the nominal word leaves vctrl 0.16 to 0.28 V at the
       trough of a 0.5 % profile, below the pump's window.
     - Blocks the mode at 0.4 and 0.5 %
     - The search is made at the centre word W0 - S/2, and a depth is refused
       (word_error, ssc_enable cleared, search again at W0) where the fifth
       count shows that the found band cannot tune to W0 - S and W0 within
       the headroom of the tuning tables less a full temperature swing and one
       count (doc/notes/ssc-vctrl-headroom.md).
     - ``logic`` bench cases ``ssc_search_at_centre`` and
       ``ssc_headroom_refused``, tests/test_ssc.py, and the own rows
       ``ssc_vctrl_min`` and ``ssc_vctrl_max`` of the ``model`` bench at
       every corner: vctrl over a 0.5 % profile, after a full temperature
       swing, for every word from 23.2 to 24.32 that the register block's
       rule accepts (model/ssc_loop.py).
   * - F14
     - A restart drove the divider at 16 while locked.
     - Costs a loss of lock per write
     - A change of mode clears only the stages, and the ratio runs on. A
       change of n_int no longer restarts the modulator (F12).
     - ``mash`` bench (n_int and mode changes, RTL against the model) and the
       ``logic`` bench case ``mode_and_int_change`` (no divider cycle outside
       20 to 28).
   * - F15
     - A change to frac 0 could freeze an HK stage above its modulus and
       overflow the state.
     - Costs spur and noise margin
     - A zero HK word clears the stages at the next edge.
     - Own row ``mash_state_bound`` (24.99 % of the state's range, at most 50
       %) and the ``logic`` bench case ``frac_to_zero``.
   * - F16
     - The word counts 65536ths in the conventional and dithered modes, a 0/1
       dither adds half an LSB, and the zero-charge lead had 32 ps left at
       slow.
     - Smaller points
     - Mode 2 takes 2 frac + d at one extra fractional bit, d = +1 or -1
       from an LFSR, so its dither has zero mean. The conventional and
       dithered words count 65536ths, which the register description says,
       and each mode's sweep uses its own LSB. The zero-charge lead is held
       by its own rows.
     - ``pump_zero_lead_low`` and ``pump_zero_lead_high`` of the ``model``
       bench's pump sweep. Own row ``mash_match_dithered`` (0 words, RTL
       against the model) and the ``mash`` bench's mean of the dithered
       sequence (each word to 1/16 LSB), in ``signoff sim
       signoff/clkgen.toml mash --out build/dither-mash`` on commit 078cb17.
       The sweeps in their own LSB are those of ``make mash-compare`` on
       commit d9504b2 (model fitted at tt, datasheet section 9).
   * - F17
     - lock_detect declared loss after two inexact windows, and one sample
       of the Gray count read one edge late at a window boundary made two
       windows inexact and dropped locked.
     - Costs lock, and can block it
     - The count is sampled on the falling reference edge, 2.3 ns or more
       from every divider edge in lock. Windows still share their boundary
       sample, so every slip is counted, and two inexact windows in a row
       that together hold exactly twice the edges do not count towards loss
       (doc/notes/logic-lock-sampling-edge.md).
     - ``logic`` bench cases ``lock_late_sample`` (one count one edge late at
       one and at two window boundaries), ``divider_edge_sweep`` (the divider
       edge moved across the reference period in lock, 16 steps of 0.5 ns)
       and ``lock_refused_near_word`` (no lock 700 to 800 ppm from the word).
   * - F18
     - A restart written during the bias wait cut the wait short, so the
       search counted an oscillator on unsettled bias lines and ended in
       cal_fail, and with band_override preset fell long before the wait
       had ended.
     - Blocks start-up for this write sequence
     - clkgen_seq ignores a restart in the off state and the bias wait. A
       restart with band_override also clears cal_done.
     - ``logic`` bench cases ``restart_in_bias_wait`` and
       ``restart_in_bias_wait_override`` (a restart 0.24 us after enable
       gives the band, preset fall and lock time of a run without it, and a
       restart with band_override clears cal_done).
   * - F19
     - The busy refusal covered FREQ and a change of mode only, so a TIMING
       write during a search changed the count window while it ran.
     - Blocks lock in that case, with a good status
     - clkgen_regs refuses FREQ, TIMING and a change of mode with pslverr
       while the search runs, and always takes a CTRL write that clears
       enable.
     - ``logic`` bench cases ``timing_and_disable_while_busy`` (a TIMING
       write during each of the five counts, a disable during a search with
       and without a change of mode) and ``write_while_busy``.
   * - F20
     - One whole CI run took 180 to 200 CPU minutes on one machine and
       374.6 on a slower one of the same kind, so it could not end within
       two hours on a machine with two cores, and the loop bench's time-out
       was sized on an eight-core wall time.
     - Blocks landing on a small machine
     - The model bench makes the tuning, noise and start runs that the
       ``vco`` bench made, and the whole pump sweep of the ``pulse`` bench
       at tt, from one set of runs a corner (doc/notes/bench-share.md). The
       band search and detector faults rerun two short benches (``search``
       and ``pfd_locked``) in place of the logic and detector benches. Every
       bench's minutes are at least three times its most CPU minutes
       measured here. The tuning runs hold the bias cell's reference
       currents at its operating point, and global routing of the logic
       leaves Metal2 to the detailed router (322.9 CPU minutes in the run
       of d8e8de4 against 347.5). The settling run and the divider bench
       could not be cut with their figures held (doc/notes/loop-bench-cpu.md
       sections 6 and 7, doc/notes/divider-bench-cpu.md).
     - The CPU minutes that .ci/run prints (doc/notes/ci-cpu-budget.md). The
       aim of 100 is not met and stands in signoff/pending.
   * - F21
     - The settling run started 0.30 ns behind lock, not the 1 ns meant,
       because the modulator's first words after reset are 23. From a start
       near 1 ns the tt run missed the lock and model rows, and the model
       replayed only the step, so the curved tail of the start entered its
       error.
     - The lock and model rows measure a smaller disturbance than the one
       stated
     - The settling run starts a stated 1.0 ns behind lock, derived from the
       modulator model's reset words, and prints the start it measured. The
       lock window opens after three time constants of the slowest
       closed-loop pole, fitted to the run's own tail, and the model
       replays the whole response to the start, which is the phase step of
       the comparison (the 100 ps step was dropped).
     - ``lock_tt``, ``lock`` and ``model_agreement`` of the ``loop`` bench at
       every corner, and the own rows ``loop_start`` on the printed start
       and ``loop_window`` on the window's start in fitted time constants.
   * - F22
     - At ss MOS with bcs resistors and capacitors, wcs HBTs, 1.14 V,
       1.425 V and 125 C, the divider bench's fixed 50 uA reference stops
       div after six cycles, and with the bias cell's 56.5 uA 44 of 98
       cycles are one input cycle short, every odd ratio dividing by the
       even one below.
     - Blocks the specification at a legal corner combination
     - The divider bench takes its reference from 0.6 V across an rppd
       resistor, within 2.2 % of the bias cell's ib_div at every corner and
       crossing. Traced in cut decks, the first cell's modulus latch took
       the second cell's pulse at 0.10 to 0.12 V against 0.17 V at tt, so
       it never swallowed a clock; the slow corner had the same fault once
       the reference followed rppd. The first cell's tails now run at 1.25
       times the unit (cells/mmd.spice, drawn cell unchanged), and only the
       tail gate lines are preset, which also removed the start-up stop at
       the fast-hot crossing (doc/notes/divider-crossing-reference.md,
       divider-crossing-start.md).
     - ``divider_ratio``, ``divider_coverage`` and ``divider_duty`` of the
       ``divider`` bench at tt, slow and fast, and 0 of 98 cycles off at the
       four crossings (``make crossings``, doc/crossings.md section 3).
   * - F23
     - The core pair's peak Vce reaches 1.402 V at ss with bcs passives
       (1.420 V at 27 C) against the least BVCEO of 1.4 V, and the clock
       common mode is 0.515 V at slow-cold and low supply against at least
       0.55 V.
     - Costs reliability margin, may stop the first divider cell
     - The core's base drop below vcc is 0.28 V in place of 0.36 V, which
       lowers the peak Vce one for one (1.306 V at ss_rc_fast, at most
       1.363 V at every corner and crossing at -40, 27 and 125 C in
       single-band decks). vco_buf's followers are Nx=10 and reach their
       outputs through a level shift whose currents cancel the Vbe drift,
       so the clock level holds 0.635 to 0.734 V over process, -40 to
       125 C and vcc 1.425 to 1.575 V. The tail line's filter resistor is
       halved, since the tail device's gate current through it delayed the
       bias lines at ff and 125 C (doc/notes/vco-vce-peak.md,
       vco-clock-level.md, vco-level-shift.md, vco-start-gate-current.md).
     - ``vco_vce_peak``, ``vco_clock_cm`` and ``vco_start_settle`` of the
       ``model`` bench at every corner, and the short oscillator bench's
       rows at the four crossings and three level extremes
       (benches/crossings_level.toml, doc/crossings.md section 3).
   * - F24
     - In mash_mode 1 and 2 a change of frac to 0 leaves the stages running,
       and the ratio keeps moving from 21 to 27 at an integer word.
     - Costs spur margin at integer words in the comparison modes
     - In every mode a zero word clears the stages and reloads the dither's
       seed at the next edge, so the ratio holds n_int from the edge after
       (doc/notes/mash-zero-word.md). On the old RTL 73,530 and 73,172 of
       99,998 ratios were off n_int in modes 1 and 2, and 0 on the new one
       (``mash`` bench at tt on commit 3f07986, model and RTL).
     - ``mash_zero_word_modes`` of the ``mash`` bench (frac 12345 for 1000
       edges, then 0, in each of the four modes), the mismatch rows of the
       same runs, and the ``logic`` bench cases ``frac_to_zero_conventional``
       and ``frac_to_zero_dithered``.
   * - F25
     - The sign rows came from the detector and pump deck driven by a PWL
       copy of the divider's edge, so a waveform stood in for the divider
       and the oscillator, while the all-transistor run gave only the count
       and the power.
     - The sign row does not show what the specification asks
     - The ten-cycle run with every block on transistors, started in lock,
       carries the reference offset (+400 ps from the lead in lock, and a
       second run at -400 ps) and gives the count, the sign and the power
       from the same ten cycles.
     - ``lock_count``, ``lock_sign`` and ``power`` of the ``loop`` bench
       from the all-transistor runs.
   * - F26
     - The dithered MASH's worst spur of -47.1 dBc is the dither's noise in
       the lowest lobe that the line finder reads, and it moves with the
       record length.
     - The four modulators are not compared like for like
     - Not made yet.
     - Not covered yet: ``mash_compare_lines`` in signoff/pending.
   * - F27
     - At 0.1 % the register block refuses 22 to 31 of the model's 71 words,
       where the model's per-band rule refuses 0 to 4, because its constants
       are the worst band's at the worst corner.
     - Half the output range cannot use the spread-spectrum mode
     - Not made yet. Per-band headroom constants are not built.
     - Not covered yet: ``ssc_headroom_rule`` in signoff/pending
       (doc/notes/ssc-vctrl-headroom.md).
   * - F28
     - README credited per-corner figures to a run whose recorded table
       keeps only each row's worst, the datasheet gave two band edges at
       slow, this table quoted jitter figures with no run, the dither's
       noise rise read 7 dB in one place and 8 dB in another, the
       spread-spectrum refusal counts were credited to two runs, and
       cells/lpf.spice kept a stale third pole.
     - A reader cannot tell which figure stands
     - One results table, written by ``benches/results_table.py`` from the
       values files of a named whole run (copies in doc/results/), which
       README section 3 and datasheet section 14 take in place of retyped
       figures. The other documents name that table, and each disagreement
       was mended.
     - tests/test_results_table.py (known values in their corner columns,
       swapped corners, a missing figure, a garbled line) and
       ``python3 benches/results_table.py --check`` on the committed copies.
   * - F29
     - The same whole run took less than half the CPU minutes on one
       machine that it took on another of the same kind, so a CPU aim read
       on whichever machine runs it cannot be held.
     - Blocks landing on a small or slow machine
     - .ci/run times a fixed reference deck in the same run and prints the
       run's cost in its units beside the CPU minutes, and the aim is stated
       in those units.
     - The cost that .ci/run prints, and the run pinned to two cores that
       doc/notes/ci-cpu-budget.md records.
