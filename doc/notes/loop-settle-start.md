# Loop bench: settling run from a stated start

The settling run of the loop bench (benches/loop.py) has a phase-domain oscillator and divider, every other analog block on transistors and the modulator through d_cosim. It now starts 1.0 ns behind lock, measures that start and the closed loop's slowest time constant from its own corrected detector error, measures the lock figures after at least three of those time constants, and compares the whole response from the start with the linear model. lock_tt, lock and model_agreement are met at tt, slow and fast with no limit moved.

## 1. Cause

The run placed its first compared divider edge LEAD plus PHASE_ERROR (2 ns) behind its reference edge. That is 1 ns behind lock only if the divider edges in lock follow a uniform train at 23.76 cycles a period. The modulator's first words after reset are four words of 23 before the fraction appears (model/mash.py register_words, which the bench already compares with the RTL), so over the lock window the commanded ratios summed from the first compared edge run 2.28 oscillator cycles (767 ps) short of that train. The oscillator therefore started 298 ps behind lock at tt and 315 ps at fast, measured by the quantization-corrected detector error (`signoff sim signoff/clkgen.toml loop --corner tt` on commit 7e1ee0c, and at fast on commit 8b21a89).

The closed loop has a real pole near 1 us (0.99 us at tt in the linear loop with the run's filter, Kvco and pump gain), and the lock window of 2.0 to 3.5 us began only two of its time constants after the start. In a copy of the tt deck started 1.03 ns behind lock, the tail of the start gave 18.59 ppm against the 10 ppm of the lock rows. The model comparison replayed only a 100 ps reference step at 3.5 us and removed a straight line fitted before it, which took the start's curved tail for a line and gave 22.9 % against the 20 % of model_agreement.

## 2. Fix

The changes are in benches/loop.py and benches/loop_measure.py.

| Part | Change |
|---|---|
| Start | settling_timing moves the first compared divider edge and the detector's enable together by the mean quantization of the model's words over the lock window (767 ps later), so that the oscillator starts PHASE_ERROR behind its phase in lock when the lead in lock is LEAD. settling_result fails when the run's logged words from the first comparison differ from the model's. |
| start_ps | Corrected detector error at the first comparison less its settled level. |
| tail_us | Fit of level plus amplitude times exp(-t / tau) to the corrected error from 1 us after the first comparison to the end of the lock window (tail_fit). Its level is the settled level of start_ps and of the model comparison. |
| Lock window | 4.2 to 5.7 us, 3.3 time constants of the slowest corner's pole (1.26 us at slow). The run stops 20 ns after the window (5.72 us). |
| window_tails | Time from the first comparison to the window's start, in units of tail_us. |
| model_error_pct | Largest difference between the corrected error and step_response of the fitted loop to the measured start, over the whole response from the first comparison to the end of the window, as a share of the start. No fitted line is removed. |

The 100 ps reference step was removed and the start is the phase step of the comparison. The tt run of section 3 agreed with the model within 1.6 % of the start, so the separate step would only have added 1 us to the run. Two rows of the project's own are added to signoff/clkgen.toml at every corner: loop_start (start_ps at least 950 ps) and loop_window (window_tails at least 3).

A sentence for the datasheet's closed-loop section could read: "The settling run starts 1.0 ns behind lock, its first compared divider edge moved by the 767 ps that the modulator's words after reset leave in lock, and prints the start it measured. Its lock window runs from 4.2 to 5.7 us, at least three time constants of the closed loop's slowest pole, which is fitted to the run's own tail (1.01 us at tt, 1.26 us at slow, 0.78 us at fast), and the model is compared with the whole response to the start."

## 3. Runs

The bench of commit 852a93c was run with `LOOP_JOBS=3 signoff sim signoff/clkgen.toml loop --corner tt -j 1 --out build/loop-tt`, then at slow (LOOP_JOBS=1, build/loop-slow) and at fast (LOOP_JOBS=2, build/loop-fast). The cells are the schematics with the extracted divider cell of `make extracted`. The settling run's oscillator and divider are phase-domain models fitted at the corner. The machine was shared with other runs at a load of 6 to 8 on 8 cores. The pfd bench at tt (`signoff sim signoff/clkgen.toml pfd --corner tt -j 1`) took 31.3 CPU s beside these runs.

The figures before the change are those of the previous version of this note (commit 7e1ee0c at tt, cells as above). The run from 1.03 ns was a copy of that tt deck with only the start moved.

| Figure | tt, before | tt, 1.03 ns start, before | tt | slow | fast |
|---|---|---|---|---|---|
| Start behind lock (ps) | 298 | 1025 | 1064.0 | 1037.8 | 1082.1 |
| Slowest time constant (us) | | | 1.0061 | 1.2645 | 0.77841 |
| Same of the linear model (us) | | | 0.988 | 1.247 | 0.759 |
| Window start in time constants | | | 4.157 | 3.307 | 5.372 |
| Settled frequency error (ppm) | 5.522 | 18.585 | 2.2434 | 4.0546 | 0.78067 |
| Settling time (us) | 1.280 | 2.048 | 2.56 | 2.816 | 2.176 |
| Reference lead in lock (ns) | 0.9604 | 0.9471 | 0.96402 | 0.98948 | 0.95531 |
| vctrl in lock (V) | 0.69320 | 0.69290 | 0.69327 | 0.65634 | 0.6916 |
| Model against transistors (%) | 11.595 | 22.868 | 1.6209 | 2.6994 | 2.3692 |
| Settling run, time points | 84 364 | 84 350 | 107 284 | 102 172 | 110 869 |
| Settling run (CPU s) | 1702 | 1555 | 802.7 | 753.8 | 795.9 |
| Whole bench (CPU s) | 3123 | | 1347.6 | 1258.0 | 1399.4 |

A second tt run of commit dfb90ea (build/loop-tt-2), whose configuration holds the two new rows, repeated every figure of the tt column to the digits printed and met loop_start (1063.95 ps) and loop_window (4.157). Its settling run took 758.9 CPU s and the whole bench 1273.3 CPU s.

The model follows the run closely over the whole response. At tt the largest difference is 17.2 ps, 48 ns after the first comparison. The run's error and the model's both cross zero at 0.35 us and reach their least, -136 and -135 ps, near 0.6 us, and from 1 us on they differ by at most 12.6 ps. The largest difference is 28.0 ps at 0.15 us at slow and 25.6 ps at 0.18 us at fast. The fitted time constants lie within 1.9 %, 1.4 % and 2.6 % of the linear model's at tt, slow and fast.

The settling time is the time until the error stays within 20 ps, so it roughly doubled with a start three times as large. The count, sign, charge, zero-charge lead and power of the other runs did not change with this work.

The settling run takes 27 % more time points than before, in proportion to its length (about 18 750 points a simulated microsecond before and after). The runs before took 18 to 20 ms of CPU a time point of the settling run and these 7.2 to 7.5 ms, on a machine of different speed and load, so the points are the firmer measure. On that machine the whole bench at fast took 3205 CPU s, which would become about 3650 s, and three times that is about 183 minutes against the bench's 165 minutes in signoff/clkgen.toml. The bench's minutes were not changed.

## 4. Truncation tolerance

A copy of the new tt settling deck (build/loop-tt/spec/loop/tt/loop_settle) was run with `set xtrtol=2` appended to its .spiceinit, as ngspice_apart does with its trtol argument, and measured by settling_result and model_error_pct with the tt run's incremental gain of 111.39 uA. The unchanged deck is the bench's own run of section 3. Both took one core on the same shared machine.

| Figure | trtol 1 (bench) | xtrtol 2 |
|---|---|---|
| Start behind lock (ps) | 1064.0 | 1072.1 |
| Slowest time constant (us) | 1.0061 | 0.9980 |
| Settled frequency error (ppm) | 2.2434 | 2.4507 |
| Settling time (us) | 2.560 | 2.688 |
| Reference lead in lock (ns) | 0.96402 | 0.95161 |
| Model against transistors (%) | 1.621 | 3.581 |
| Time points | 107 284 | 84 038 |
| CPU (s) | 802.7 | 652.7 |

The tolerances were those of Loop bench: CPU of the sign and settling runs (section 5.2): 1.0 ppm of frequency error, 0.3 points of model error and one 16-cycle block (0.128 us) of settling time. xtrtol 2 took 22 % fewer time points and 19 % less CPU. The frequency error moved by 0.21 ppm and the settling time by one block, but the model error moved by 1.96 points. After 3 us the run's error differed from the model's by up to 38 ps, against 12.6 ps with trtol 1, and the lead in lock moved by 12 ps. The cut was not taken.

## 5. Whole runs

The whole run of commit 41a03af, pinned to two cores, and that of commit a8fd3e5 repeated the start, time constant, window, frequency error, lead and vctrl of section 3 at every corner to the digits printed. The model error took its pump gain from the ten-cycle runs of the bench (doc/notes/loop-correction-sign.md), and was 1.55, 2.50 and 2.50 % at tt, slow and fast with both runs, and 1.86, 2.04 and 4.09 % with the +400 ps run alone, which CI now makes.
