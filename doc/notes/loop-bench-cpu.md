# Loop bench: CPU of the sign and settling runs

The loop bench ran at tt only in CI, at 3483 CPU s, because its two sign runs with every block on transistors cost about 2000 s a corner and up to 3500 s at fast. The sign runs in CI now use the detector and pump driven by the divider's measured edge, and a ten-cycle run with every block on transistors, started in lock, gives the divider count and the power (section 4). The settling run could not be cut with its figures held and is unchanged. Section 5 measures further cuts against an aim of 1000 CPU s a corner, which none of them reached. Section 6 runs the settling run from the lock state and with a looser truncation tolerance, and no cut held its figures. Section 7 copied the divider's falling edge into the detector decks with fewer corners, which took 22 % of their time points out but moved the zero-charge lead at fast by 6 ps, and it was not taken.

## 1. Sign runs

The CI bench (`python3 benches/loop.py`) makes each sign run on the deck of the zero-charge sweep: bias, detector, pump and filter on transistors, the vco's vtune input as measured, and the divider output copied from the divider run. Ten cycles at the zero-charge lead with the detector on are followed by ten at that lead plus or minus 400 ps, in two runs from the same start. `--sign transistor` keeps the runs with every block on transistors, and make loop-corners runs them.

This deck has no oscillator or divider, so it gives neither the divider count nor the power. For a first round of runs the count came from the divider run alone (2 or 3 commanded cycles in place of about 40), which is too few for the count row. The ten-cycle run of section 4 gives both now.

A first test of the two decks at tt (the tt run's divider edge, the pump before its gate line filters) gave the figures below against the whole deck's runs of the same corner.

| Figure | Detector and pump deck | Every block on transistors |
|---|---|---|
| Net charge at +400 / -400 ps (fC) | +458.9 / -471.2 | +425.2 / -445.6 |
| Leads reached (ns) | 1.408 / 0.608 | 1.372 / 0.619 |
| Incremental gain (uA) | 116.3 | 115.6 |
| CPU of the two runs (s) | 47 + 54 | 1002 + 990 |

## 2. Settling run

The settling run (4.5 us, about 84 000 time points at tt) was cut to 0.5 us and run with one change at a time, at tt, one ngspice run each on the deck of the last tt run before this change. The machine was shared with other runs, so CPU seconds moved by up to a third between equal runs (the itl4 run repeated the base run's iterations exactly in 63 s against 88 s), and the iteration counts below are the firmer comparison.

| Change, 0.5 us at tt | Iterations | Accepted points | Rejected points | CPU (s) | Divider edges |
|---|---|---|---|---|---|
| none | 48 596 | 9 346 | 2 936 | 88.5 | 63 |
| largest step 400 ps | 46 683 | 8 681 | 2 875 | 73.5 | 63 |
| largest step 800 ps | stopped at 31.9 ns, time reversal in d_cosim's Icarus interface | | | | |
| bias replaced by sources at its operating point | 48 824 | 9 343 | 2 964 | 62.8 | 63 |
| falling reference ramp 500 ps | 50 518 | 9 163 | 3 156 | 76.2 | 63 |
| reference from a tanh of a sine, no breakpoints | 49 579 | 8 013 | 3 413 | 79.5 | 63 |
| comparator turning over a whole cycle | 48 162 | 9 220 | 2 878 | 66.4 | 63 |
| count ramps 300 ps | 48 681 | 9 352 | 2 935 | 65.1 | 63 |
| count ramps 1 ns | 16 741 | 4 699 | 276 | 29.0 | 1 |
| d_cosim replaced by a fixed count | 24 527 | 4 347 | 510 | 30.8 | 25 |
| trtol 14, or itl4 30 | 48 596 | 9 346 | 2 936 | 63 to 92 | 63 |
| reltol 2e-3 | 39 497 | 7 340 | 1 961 | 75.8 | 63 |

The bias row only apportions the cost (about a quarter of the device evaluation) and is not a deck the rules allow. The two rows with fewer divider edges broke the divider count, so their savings are not real. Every other change moved the iterations by 5 % or less, except reltol.

The whole settling run with reltol 2e-3 changed the figures past use, so it was dropped.

| Figure | tt, reltol 1e-3 | tt, reltol 2e-3 | fast, reltol 1e-3 | fast, reltol 2e-3 |
|---|---|---|---|---|
| Settled frequency error (ppm) | 6.04 | 6.54 | 3.63 | 2.85 |
| Settling time (us) | 1.152 | 1.152 | 1.280 | 1.024 |
| Model against transistors (%) | 13.3 | 35.5 | 8.4 | 28.3 |
| CPU (s) | 1064 | 494 | 1177 | 511 |

The lock window and the span after the step were also cut from the tt, slow and fast waveforms without a run. Each earlier or shorter window raised the frequency error (6.0 to 7.6 ppm at tt for 2.0 to 3.0 us, up to 12.1 ppm at fast for 1.5 to 2.5 us), since the slowest mode is still settling, and a shorter span after the step lowered the model error at tt (13.3 % over 1 us, 9.2 % over 0.6 us), which would loosen that row. Both stay as they were.

The cost is device evaluation: about 265 MOS transistors (bias 55, detector with its flip-flops about 100, pump about 105) at 1.3 to 1.9 ms an iteration, and about 150 points a reference cycle, most of them at the reference, divider and pump edges.

## 3. CPU of the bench

The bench's CPU by part, before the change (CI bench at tt, make loop-corners at slow and fast, every block on transistors in the sign runs) and after it (`signoff sim signoff/clkgen.toml loop`, tt and fast side by side on commit 6261a18, slow after them on 9c37647 with the same bench code), is listed below.

| Part (CPU s) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Divider run | 190 | 159 | 134 | 114 | 275 | 223 |
| Settling run | 1064 | 773 | 1061 | 837 | 1177 | 809 |
| Four zero-charge sweeps | not printed | 163 | not printed | 127 | not printed | 145 |
| Two sign runs | 1002 + 990 | 51 + 57 | 712 + 735 | 42 + 44 | 1707 + 1770 | 63 + 63 |
| Whole bench | 3483 | 1233 | 2874 | 1191 | 5141 | 1336 |
| Wall time of the bench | 1337 | 966 | 1245 | 983 | 2534 | 1070 |

The settling run's CPU moved from about 1100 s to about 800 s with no change to the bench's settling deck (the pump cell gained its gate line filters in between). The runs before shared the machine with the two whole-deck sign runs and with other benches, and the settling run's CPU moves with the machine's load (section 2). A first round of the same bench, before the sweeps' first step was cut to 1 ps (doc/notes/loop-sweep-timestep.md), took 1050 s at tt (pump before its gate line filter), 1053 s at slow and 1147 s at fast.

## 4. Ten-cycle run

The CI bench adds one run with every block on transistors (loop_lock, the deck of the whole-deck sign runs), started in lock as those were. vtune and the filter start at the lock vctrl of the oscillator fit, the pump is on, and the detector turns on between the first divider edge and the first reference edge. Each reference edge leads its predicted divider edge by the zero-charge lead of the sweeps, with no offset.

The first divider edge after reset (1.4 ns) closes a partial count with no word during the oscillator's start, so the first compared edge is the second (4.1 ns). It begins the reset count's cycle of 16, the first with a commanded ratio. Ten cycles at the modulator's words follow, and the run stops 1 ns after the last compared edge, at 89.5 ns at tt against 156 ns for a whole-deck sign run. The count covers all eleven commanded cycles of the run with the divider run's own. The power is the mean of vdd and vcc over the last eight reference periods, from 4 ns ahead of a reference edge, as in the sign runs.

The run needs the sweeps' lead, so it starts when they end, 75 to 85 s after the divider run, ahead of the two sign runs on the bench's pool of three and beside the settling run. It ended 6.1 min (tt), 6.5 min (slow) and 2.1 min (fast) before the settling run, which sets the bench's wall time.

The runs below were made with `signoff sim signoff/clkgen.toml loop --corner CORNER -j 1`, tt and fast side by side and slow after them, on bench commit ac6a798 with the cells of commit d44dba1. The machine was shared with other benches, and the settling run took 16 % (tt) and 9 % (fast) more CPU than in section 3 with the same deck. The CPU of each part is listed below.

| Part (CPU s) | tt | slow | fast |
|---|---|---|---|
| Divider run | 183 | 91 | 256 |
| Settling run | 896 | 817 | 885 |
| Four zero-charge sweeps | 147 | 137 | 162 |
| Ten-cycle run | 457 | 358 | 679 |
| Two sign runs | 60 + 71 | 67 + 70 | 63 + 62 |
| Whole bench | 1846 | 1564 | 2145 |
| Wall time of the bench | 1120 | 936 | 1187 |

## 5. Cuts measured against an aim of 1000 CPU s a corner

The aim was the whole bench at about 1000 CPU s a corner with every figure held. It is not met. The one cut found, a truncation tolerance of 7 in place of the 1 that ngspice imposes on decks with XSPICE devices, takes 42 % of the time points out of the divider and ten-cycle runs, and was landed after runs at tt, slow and fast on the current cells (sections 5.2 and 5.6). The settling run, the four sweeps and the two sign runs alone took 1080 to 1150 s a corner in the runs below, before the divider and ten-cycle runs, and none of the three could be shortened with its figures held. The whole bench took 1759, 1483 and 1984 CPU s at tt, slow and fast.

### 5.1 Runs

Two tt runs were made side by side with `signoff sim signoff/clkgen.toml loop --corner tt -j 1` on the cells of commit d44dba1. One was the unchanged bench of commit cbc99b4 with a pool of one run (LOOP_JOBS=1), and the other the same bench with 40 steps an oscillator cycle in its divider and ten-cycle runs, with a pool of two. The machine's load average stayed between 5 and 7 on its 8 cores, these runs included. The slow and fast runs were made one after the other on commit 58a08c2 (section 5.5) with the same cells and pools of two and three. The CPU of each part is listed below.

| Part (CPU s) | tt, 50 steps | tt, 40 steps | slow | fast |
|---|---|---|---|---|
| Divider run | 148 | 151 | 114 | 208 |
| Settling run | 860 | 868 | 772 | 854 |
| Four zero-charge sweeps | 185 | 153 | 178 | 119 |
| Ten-cycle run | 437 | 438 | 265 | 668 |
| Two sign runs | 52 + 53 | 71 + 58 | 66 + 65 | 50 + 54 |
| Whole bench | 1759 | 1767 | 1483 | 1984 |
| Wall time of the bench | 1770 | 1056 | 915 | 1098 |

The unchanged bench at tt and the bench of commit 58a08c2 at slow and fast repeated every figure of the CI run of commit 33fd87a to the digits printed (doc/signoff_table.md, the datasheet's closed-loop section). The run with 40 steps gave the figures below.

| Figure | tt, 50 steps | tt, 40 steps |
|---|---|---|
| Settled frequency error (ppm) | 6.5115 | 6.0090 |
| Settling time (us) | 1.152 | 1.152 |
| Reference lead in lock (ns) | 0.97628 | 0.97611 |
| Model against transistors (%) | 12.433 | 12.279 |
| Zero-charge lead (ns) | 1.0103 | 1.0087 |
| Net charge at +400 / -400 ps (fC) | +431.55 / -436.62 | +430.23 / -439.04 |
| Incremental gain (uA) | 108.52 | 108.66 |
| Divider cycles off their ratio | 0 of 14 | 0 of 14 |
| Power (mW) | 21.054 | 21.054 |

### 5.2 Steps an oscillator cycle and the truncation tolerance

The step cap of the runs with every block on transistors does not set their time points, so 40 steps a cycle saved nothing. The divider run took 8235 points at 50 steps and 8230 at 40, with a median step of 3.52 ps in both against caps of 6.73 and 8.42 ps. The ten-cycle run took 25 051 points at either setting, with a median of 3.51 ps. On the first 8 ns of the divider deck, trtol 30, itl4 40 and a cap of 20 ps each left the points at 2119 accepted and 148 rejected (2111 and 176 with the 20 ps cap), and trtol 14 on the whole divider deck wrote a waveform file identical byte for byte to the unchanged run's. The 40-step change was dropped.

The cause is ngspice itself. It sets trtol to 1 in any deck that holds an XSPICE device, and says so in each log ("Reducing trtol to 1 for xspice 'A' devices"), so a trtol in .option has no effect on the divider, ten-cycle and settling decks, nor had it on the settling run of section 2. The variable xtrtol, set in .spiceinit before the deck is read, replaces that 1. On the same 8 ns of the divider deck, xtrtol 7 (ngspice's usual trtol) cut the accepted points from 2119 to 1289, the rejected from 148 to 1 and the iterations from 7270 to 4406. The deck with its XSPICE devices replaced by sources holding the program bits took 1284 points and 4407 iterations at the default trtol, the same as xtrtol 7.

The 40-step divider run moved the divider delay by 0.3 fs, the only change in the settling deck, and moved the edge copied into the sweeps by as little. The frequency error still moved by 0.50 ppm and the model error by 0.15 points, the zero-charge lead by 1.6 ps and the charges by up to 0.6 %. These are the figures' scatter under a change far below any physical effect. A cut counts here as holding a figure when it stays within about twice that scatter, which is 1.0 ppm of frequency error, 0.3 points of model error, 3 ps of zero-charge lead and 1.2 % of charge. Power, which did not move, is held within 0.1 %, the settling time within one 16-cycle block (0.128 us), and the count and sign must not change.

A tt run of the bench of commit 4656f8a with xtrtol 7 in the divider and ten-cycle runs only, on the same cells, gave the figures below beside the unchanged run of section 5.1. The settling run keeps ngspice's trtol of 1, because with xtrtol 7 it stopped at 0.347 us with a time step too small.

| Figure or part | tt, trtol 1 | tt, xtrtol 7 |
|---|---|---|
| Divider run, time points | 8235 | 4806 |
| Ten-cycle run, time points | 25 051 | 14 524 |
| Divider run (CPU s) | 148 | 71 |
| Ten-cycle run (CPU s) | 437 | 325 |
| Settling run (CPU s) | 860 | 966 |
| Two sign runs (CPU s) | 52 + 53 | 98 + 98 |
| Settled frequency error (ppm) | 6.5115 | 6.2378 |
| Settling time (us) | 1.152 | 1.152 |
| Model against transistors (%) | 12.433 | 11.689 |
| Zero-charge lead (ns) | 1.0103 | 1.0085 |
| Net charge at +400 / -400 ps (fC) | +431.55 / -436.62 | +430.03 / -439.95 |
| Divider cycles off their ratio | 0 of 14 | 0 of 14 |
| Power (mW) | 21.054 | 21.052 |

Both whole-deck runs took 42 % fewer time points. Their CPU fell by 52 % and 26 % while the unchanged settling and sign runs took 12 % and 87 % more than in section 5.1, so the machine's load rose during the run and the saving is better read from the points, about 250 s a corner at tt. Every figure stayed within the tolerances above except the model error, which moved by 0.74 points against 0.3. That tolerance rests on one pair of runs, and a second pair would show whether 0.74 points is scatter. The change was not landed, because it was run at tt alone and on the cells of commit d44dba1, while the extracted divider cell (commit 95f2556) and the pump's cascoded bleed (commit 2c43262) landed during this work. The change tried was a parameter of ngspice_apart that appends `set xtrtol=7` to the run's own .spiceinit, passed by the divider run and by every whole-deck run that reads loop_cosim.vvp, and never by the settling run. A fast run of the same change on the same cells was started after it. Its divider and ten-cycle runs ran through with 4928 and 15 847 points against 10 276 and 32 776 in the fast run of section 5.1 (52 % fewer). Against that run its frequency error moved from 4.0887 to 3.936 ppm, the model error from 7.915 to 7.817 %, the zero-charge lead by 1.1 ps and the charges to +491.72 / -503.05 fC, all inside the tolerances, with power 25.299 mW, 0 of 13 cycles off their ratio and a settling time of 1.28 us as before. The divider and ten-cycle runs took 114 and 484 CPU s against 208 and 668, while the unchanged settling run took 1040 s against 854. Those runs were made later and the change landed (section 5.6).

### 5.3 Divider run

The ten-cycle run cannot go first in place of the divider run. Its reference is a PWL source written before the run, each edge placed ahead of a divider edge predicted from the divider run's measured start (first edge at 1.37 ns at tt) and the oscillator's frequency over that run's last 8 ns. The start comes from the oscillator's start-up and the divider's initial state, and only a run of the whole deck gives it. A divider run cut to the start-up and the reset count would save about half of its CPU, but it would move the delay, the edge shape and the predicted frequency that the later runs take. It was not run.

### 5.4 Settling run

The settling run already starts at the fit's lock vtune, with vcp, vtune and the vtune load set by .ic to 0.6939 V at tt against 0.6932 V over the lock window. What sets its length is the slow mode of the loop zero, R2 with C2 of the filter (8.39 kOhm and 143.6 pF, 1.2 us), which the 1 ns phase error at the first comparison excites. In the tt run of section 4 the corrected detector error, averaged over 16 divider cycles, holds within 4 ps of -3668 ps from 0.6 to 1.1 us and then drifts by 25 ps up to 3.4 us at a falling rate. The settling time of 1.15 us is where that drift enters the 20 ps band, so a start that did not excite the mode would change the settling time as well. The frequency error over shorter or earlier windows, cut from the same waveform, is listed below.

| Lock window (us) | Frequency error (ppm) |
|---|---|
| 2.0 to 3.5 (bench) | 6.51 |
| 1.5 to 3.5 | 7.74 |
| 2.0 to 3.0 | 8.53 |
| 1.5 to 3.0 | 9.30 |
| 1.5 to 2.5 | 10.74 |
| 1.0 to 2.5 | 14.07 |

Every other window in the table raised the error by more than the 1.0 ppm tolerance, and the run stays at 4.5 us.

### 5.5 Bench code

lock_result and sign_result now take the count, the power and the distance from the predicted edges from one function, whole_deck_figures, and main() makes one branch on the sign deck. The decks are unchanged. The old and new code, run on the files of the 40-step tt run, gave the same count, power, prediction, zero-charge lead and charges to the last digit, and the slow and fast runs above repeated the CI figures. The whole-deck sign runs of make loop-corners were not run with the new code. Their measurement is tested in tests/test_loop_sign_whole.py on synthetic runs with a known charge, a swapped pump, a slipped divider edge, a short run and garbled or missing files.

### 5.6 xtrtol 7 landed in the runs with every block on transistors

The divider run and the ten-cycle run (and the whole-deck sign runs of make loop-corners) now read `set xtrtol=7` from their own .spiceinit (WHOLE_TRTOL in benches/loop.py). The settling run keeps ngspice's trtol of 1. A cut of it to 0.6 us at slow with xtrtol 2 and 3 took 26 % and 37 % less CPU than with 1, but moved the divider edges by up to 39 and 50 ps within those 0.6 us, so it was not taken.

The bench was run with `signoff sim signoff/clkgen.toml loop --corner C -j 1` on the cells of commit 801692e (extracted divider cell, pump bleed behind its cascode), first unchanged at slow and fast (LOOP_JOBS=2), then with xtrtol 7 at tt (three jobs), slow and fast (two jobs each), all on a machine loaded to 3 to 7. The figures are listed below.

| Figure | slow, trtol 1 | slow, xtrtol 7 | fast, trtol 1 | fast, xtrtol 7 | tt, xtrtol 7 |
|---|---|---|---|---|---|
| Settled frequency error (ppm) | 5.079 | 4.317 | 3.996 | 4.182 | 5.522 |
| Model against transistors (%) | 12.545 | 10.863 | 10.248 | 10.569 | 11.595 |
| Zero-charge lead (ns) | 1.0025 | 1.0024 | 0.97124 | 0.97018 | 0.99499 |
| Net charge at +400 / -400 ps (fC) | +385.7 / -391.0 | +381.8 / -392.0 | +505.0 / -508.6 | +503.6 / -509.4 | +438.6 / -452.6 |
| Divider cycles off their ratio | 0 of 14 | 0 of 14 | 0 of 13 | 0 of 13 | 0 of 14 |
| Power (mW) | 17.259 | 17.262 | 25.295 | 25.297 | 21.048 |
| Divider run (CPU s) | 125 | 125 | 227 | 154 | 109 |
| Ten-cycle run (CPU s) | 410 | 353 | 757 | 477 | 298 |
| Whole bench (CPU s) | 1928 | 1769 | 2387 | 1981 | 1776 |

Every row stays met at every corner. The count, the sign and the power held. The frequency error moved by up to 0.76 ppm and the charges by up to 1.0 %, inside the tolerances of section 5.2. The model error moved by 1.68 points at slow, more than the 0.3 points that one pair of runs had suggested as its scatter, and stays 7 points inside its 20 % limit. No run separated how much of that move is the divider delay's change and how much is the model error's own sensitivity. The settling run took 964 to 1036 s in these runs, against 772 to 860 s on the cells of commit d44dba1 in section 5.1; the machine's load differed, and no run separated the cell change from the load.

## 6. Settling run from the lock state

The settling run was tried from the lock state, so that its lock window and step could come earlier, and with a truncation tolerance above 1. No cut held the run's figures, and the run is unchanged. The runs show that the run starts 0.3 ns behind lock, not the 1 ns that section 5.4 took, and that the frequency error of the lock rows is the tail of that start. The run has since been moved to a stated 1.0 ns start with a later lock window (Loop bench: settling run from a stated start).

### 6.1 Runs

The unchanged bench was run with `LOOP_JOBS=2 signoff sim signoff/clkgen.toml loop --corner tt -j 1 --out build/loop-tt-before` on commit 7e1ee0c, and the same at fast into build/loop-fast-before on commit 8b21a89, whose loop bench and cells are those of 7e1ee0c (schematic, extracted divider cells). Both repeated the figures of section 5.6 at tt and fast to the digits printed. They took 1.8 and 1.6 times the CPU of those runs, on a machine that these and other runs loaded to 5 to 7.5. The figures and the CPU of each part are listed below.

| Figure | tt | fast |
|---|---|---|
| Settled frequency error (ppm) | 5.5216 | 4.1816 |
| Settling time (us) | 1.28 | 1.28 |
| Reference lead in lock (ns) | 0.96043 | 0.95257 |
| vctrl in lock (V) | 0.69320 | 0.69151 |
| Model against transistors (%) | 11.595 | 10.569 |
| Zero-charge lead (ns) | 0.99499 | 0.97018 |
| Net charge at +400 / -400 ps (fC) | +438.6 / -452.6 | +503.6 / -509.4 |
| Divider cycles off their ratio | 0 of 14 | 0 of 13 |
| Power (mW) | 21.048 | 25.297 |

| Part (CPU s) | tt | fast |
|---|---|---|
| Divider run | 209 | 239 |
| Settling run | 1702 | 1673 |
| Four zero-charge sweeps | 350 | 302 |
| Ten-cycle run | 544 | 722 |
| Two sign runs | 136 + 130 | 115 + 99 |
| Whole bench | 3123 | 3205 |
| Wall time of the bench | 2068 | 2042 |

Three times the larger whole bench is 160 minutes, against the bench's 70 minutes in signoff/clkgen.toml.

The trials below are `ngspice -b loop_settle.sp` on copies of the tt run's settling deck (build/loop-tt-before/spec/loop/tt/loop_settle), one change each, with that run's .spiceinit and loop_cosim.vvp. They were measured by settling_result and model_error_pct with the lock window, the step and the stop moved where the deck moved them, and with the tt run's incremental gain of 111.4 uA. Each took one core beside other runs, so the time points are the firmer measure of cost.

### 6.2 Start

The deck places the first compared divider edge 2 ns behind its reference edge, LEAD plus PHASE_ERROR, while the lead in lock is 0.96 ns. The modulator's words from reset begin with four words of 23 before they carry the fraction, and over the lock window its commanded ratios, summed from the first compared edge, run 2.28 oscillator cycles (0.77 ns) short of 23.76 a cycle. The quantization-corrected detector error, which follows the oscillator's phase, therefore starts 298 ps behind its mean over the last 0.5 us before the step at tt, and 315 ps at fast. The trials moved the start by shifting the oscillator's initial phase and the detector's enable by the same time. The run's figures follow the start as listed below.

| Start at tt (ps behind lock) | Frequency error (ppm, signed) | Settling time (us) | Reference lead (ns) | vctrl (V) | Model error (%) | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|
| 298 (bench) | -5.522 | 1.280 | 0.9604 | 0.69320 | 11.595 | 84 364 | 1702 |
| -710 (first compared edge at LEAD) | +11.661 | 1.792 | 0.9792 | 0.69357 | 13.809 | 84 340 | 1717 |
| 7 | -0.641 | 0.128 | 0.9661 | 0.69331 | 9.873 | 84 406 | 1755 |
| 1025 | -18.585 | 2.048 | 0.9471 | 0.69290 | 22.868 | 84 350 | 1555 |

The frequency error falls by 0.0174 ppm for each ps of start, within 0.25 ppm of a line through the four runs. The model error grows with the size of the start in either direction. A start 1 ns behind lock, as section 5.4 took it to be, misses both the 10 ppm of the lock rows and the 20 % of model_agreement.

### 6.3 Start in lock, 3.0 us

From the start 7 ps behind lock, the frequency error over any 1.5 us window that begins between 0.5 and 2.0 us lies between 0.06 and 0.97 ppm in size. The deck was therefore run from that start with the lock window at 0.5 to 2.0 us, the step at 2.0 us and the stop at 3.0 us, which keeps the window's length, the step and its 1 us span.

| Figure | Bench, 4.5 us | Start in lock, 3.0 us |
|---|---|---|
| Settled frequency error (ppm) | 5.522 | 0.436 |
| Settling time (us) | 1.280 | 0.128 |
| Reference lead in lock (ns) | 0.9604 | 0.9649 |
| vctrl in lock (V) | 0.69320 | 0.69329 |
| Model against transistors (%) | 11.595 | 12.421 |
| Time points | 84 364 | 56 300 |
| CPU (s) | 1702 | 1141 |

The run took a third fewer time points, and 27 to 35 % less CPU than the runs of 4.5 us beside it (1555 to 1755 s). The model error moved by 0.83 points, more than the 0.3 points of section 5.2 and less than the 1.68 points of section 5.6. The frequency error fell by 5.1 ppm against a tolerance of 1.0 ppm, and the settling time by nine blocks, because a run that starts in lock has no settling left to measure. The cut was not taken, since it would turn the lock rows from the tail of a start into the loop's error in lock.

### 6.4 Truncation tolerance

With the bench's start, xtrtol 2 and 3 over the whole run (section 5.6 ran them for 0.6 us at slow) took 22 % and 33 % fewer time points, and both moved the model error past its 20 % limit.

| Figure | trtol 1 (bench) | xtrtol 2 | xtrtol 3 |
|---|---|---|---|
| Settled frequency error (ppm) | 5.522 | 5.426 | 7.950 |
| Settling time (us) | 1.280 | 1.152 | 1.664 |
| Reference lead in lock (ns) | 0.9604 | 0.9484 | 0.9508 |
| Model against transistors (%) | 11.595 | 42.760 | 56.414 |
| Time points | 84 364 | 66 087 | 56 859 |
| CPU (s) | 1702 | 1446 | 1198 |

Neither was taken. A looser tolerance for the start alone is not open either. In a small RC deck, ngspice 45 kept the time points of the old reltol after `stop when time > 5e-7`, `delete all`, `option reltol=0.05` and `resume`, although the same option given before `tran` cut the points from 86 to 25.

## 7. Time points of the detector decks and the ten-cycle run

The detector decks (the four zero-charge sweeps and the two sign runs) were run with the divider's falling edge copied with the corners that a line holds within 1 mV, and every corner of its rising edge kept. This took 22 % of their time points out and held every figure at tt, but at fast moved the zero-charge lead by 6.0 ps and the sign runs' charges by 1.3 and 1.4 %, past the tolerances of section 5.2 (3 ps and 1.2 %), so it was not taken. No other cut of this section held its figures, and the bench is unchanged.

### 7.1 Where the time points go

The trials below are `ngspice -b` on copies of the decks of the CI run of commit f71575e at tt (schematic, extracted divider cells), whose loop bench and cells are those of this branch's base. Each copy of an unchanged deck repeated that run's time points and figures exactly. The settling run of that run took 84 364 points, 150 a reference cycle between 1.0 and 3.4 us. Counted from the divider's rising edge, about 45 of them fall in the first 1.2 ns (detector, pump and the modulator's output 0.3 ns after the edge), about 20 at the count's step and the divider's fall 4.3 to 4.9 ns after it, about 25 at the reference's falling edge and about 30 at its rising edge. Its sources set few breakpoints (four a reference cycle in the reference, two a count step in the count bridge), and section 2 already moved the count ramps, the reference's ramps and the comparator. No new trial was made on it.

The detector decks copy the divider's edge from the divider run as a PWL source with 51 corners every 10 ps over 250 ps each side of each edge. ngspice sets a breakpoint at every corner, and after each it drops to first-order integration and cuts the next step to a tenth of the shorter of the last step and the gap to the next corner, so the 1.0 ns sweep spent 450 of its 551 points a reference cycle within 250 ps of the copied edges, about 4.5 points for each 10 ps segment.

### 7.2 Copied divider edge

The 1.0 ns sweep (12 cycles) and the +400 ps sign run (20 cycles) were run with the copied edge thinned in different ways, a simplification that keeps every corner whose removal would move the waveform by more than 1 mV. The charge is the sweep's mean over its last four cycles, and the sign run's over its ten offset cycles.

| Deck, tt | Time points | Charge (fC) | CPU (s) |
|---|---|---|---|
| 1.0 ns sweep, unchanged | 6932 | -5.277 | 71.8 |
| 1.0 ns sweep, both edges thinned | 3557 | -1.748 | 32.6 |
| 1.0 ns sweep, falling edge and the rising edge ahead of its crossing thinned | 4538 | -6.161 | 53.6 |
| 1.0 ns sweep, falling edge thinned | 5375 | -5.273 | 53.7 |
| 1.0 ns sweep, unchanged, largest step 3 ps | 37 583 | -3.269 | 271.3 |
| 1.0 ns sweep, both edges thinned, largest step 3 ps | 35 576 | -3.268 | 251.6 |
| +400 ps sign run, unchanged | 10 780 | +438.603 | 125.4 |
| +400 ps sign run, falling edge thinned | 8331 | +438.415 | 88.6 |

The unchanged sweep and the one with the falling edge thinned ran side by side, one core each. The other rows ran beside one another or alone on a machine at a load of 2 to 10, so their CPU seconds compare loosely and the points are the firmer measure.

With a 3 ps step cap the thinned and the unchanged edge gave the same charge to 0.001 fC, so the thinned waveform itself moves nothing. The charge follows the time steps that the corners set while the detector and pump are active: thinning the rising edge moved it by +3.5 fC and thinning the part ahead of its crossing by -0.9 fC, against a slope of 0.114 fC a ps of lead between the 0.95 and 1.25 ns sweeps. That is 31 and 8 ps of zero-charge lead against the 3 ps of section 5.2, so neither was taken. The detector and pump are idle at the falling edge (4.2 ns after the rising one at tt, 4.0 ns at fast), and thinning it moved the sweep's charge by 0.004 fC (0.04 ps of lead) and the sign run's by 0.04 %, against 1.2 %. The falling edge kept 21 of its 51 corners at tt.

The same runs show that the sweep's charge at the bench's steps lies 2.0 fC from its value with a 3 ps cap, which is 18 ps of zero-charge lead at 1.0 ns. Only this one sweep was run with the cap, and no change to the bench is made for it.

### 7.3 Bench runs with the falling edge thinned

The bench with the falling edge thinned (commit 398e62a, since reverted) was run with `LOOP_JOBS=1 signoff sim signoff/clkgen.toml loop --corner C -j 1 --out build/loop-C-fall` at tt and fast side by side, one core each, on a machine at a load of 8 to 10. The tt run is compared below with the CI run of commit f71575e at tt, whose loop bench, cells and logic are those of this branch's base.

| Figure or part, tt | CI run, f71575e | Falling edge thinned |
|---|---|---|
| Settled frequency error (ppm) | 5.52161 | 5.52161 |
| Settling time (us) | 1.28 | 1.28 |
| Reference lead in lock (ns) | 0.960432 | 0.960432 |
| vctrl in lock (V) | 0.693195 | 0.693195 |
| Model against transistors (%) | 11.5953 | 11.6067 |
| Zero-charge lead (ns) | 0.994989 | 0.995248 |
| Net charge at +400 / -400 ps (fC) | +438.603 / -452.557 | +441.51 / -450.346 |
| Incremental gain (uA) | 111.395 | 111.482 |
| Divider cycles off their ratio | 0 of 14 | 0 of 14 |
| Power (mW) | 21.0483 | 21.0484 |
| Time points of the four sweeps | 27 753 | 21 505 |
| Time points of the two sign runs | 21 761 | 16 815 |
| Four sweeps (CPU s) | 261.5 | 253.9 |
| Two sign runs (CPU s) | 118.3 + 124.3 | 117.5 + 110.2 |
| Settling run, unchanged deck (CPU s) | 1608.8 | 1770.1 |
| Whole bench (CPU s) | 2789.7 | 3003.8 |

Every figure at tt stayed within the tolerances of section 5.2. The charges moved by up to 0.7 %, more than in the single sign run of section 7.2 because the zero-charge lead, and with it every reference edge of the sign runs, moved by 0.26 ps. The settling run, whose deck did not change, took 10 % more CPU than in the CI run, so the machine was slower, and the points are the firmer measure of the saving, about 110 CPU s a corner at the CI run's speed.

At fast the four sweeps took 21 450 points against 27 957 in the CI run of f71575e at fast, and gave -38.735, -0.676, +36.962 and +74.322 fC a cycle against -39.951, -1.377, +36.850 and +74.729 fC. The leads measured in the sweeps moved by 0.55 ps, since the reference edge after its kit inverters is read from different time points, and the zero-charge lead moved from 0.970186 to 0.964218 ns (-6.0 ps), beyond the 3 ps of section 5.2. The fast run's figures are listed below against the CI run's.

| Figure or part, fast | CI run, f71575e | Falling edge thinned |
|---|---|---|
| Settled frequency error (ppm) | 4.18159 | 4.18159 |
| Settling time (us) | 1.28 | 1.28 |
| Model against transistors (%) | 10.5687 | 10.5664 |
| Zero-charge lead (ns) | 0.970181 | 0.96422 |
| Net charge at +400 / -400 ps (fC) | +503.594 / -509.412 | +496.84 / -516.493 |
| Incremental gain (uA) | 126.626 | 126.667 |
| Divider cycles off their ratio | 0 of 13 | 0 of 13 |
| Power (mW) | 25.2965 | 25.2959 |
| Time points of the two sign runs | 22 041 | 16 776 |
| Four sweeps (CPU s) | 288.1 | 275.1 |
| Two sign runs (CPU s) | 120.4 + 104.4 | 95.1 + 98.4 |
| Whole bench (CPU s) | 3108.4 | 3333.6 |

Every row stayed met, and the lock figures, the gain, the model error, the count and the power held. The zero-charge lead moved by 6.0 ps against 3 ps and the charges by 1.3 and 1.4 % against 1.2 %, so the cut was not taken and the bench code was reverted. Together with section 7.2, where the same sweep moved by 18 ps of lead under a 3 ps step cap, this shows that the zero-charge lead moves by several ps with the time points of the detector decks, at fast as at tt.

### 7.4 Other parts

| Trial | Result | Taken |
|---|---|---|
| The four sweeps and the two sign runs in one ngspice run | reading the deck and its operating point take 3.2 CPU s of a sweep, so at most about 15 s a corner, and the runs would no longer run beside the settling run | no |
| Ten-cycle run at 25 steps an oscillator cycle (13.5 ps cap, from 6.7 ps) | 13 654 time points against 14 500 (6 % fewer, 551 CPU s on a machine at a load of 10), power 21.0484 against 21.0483 mW, divider edges moved by up to 16.5 ps, 266 oscillator edges against 267 | no |
| Divider run at a larger step cap | its cap binds 43 % of its steps with xtrtol 7 as the ten-cycle run's binds 41 %, but its delay, edge shape and frequency feed the settling run, the sweeps and the prediction of the ten-cycle run (section 5.3) | not run |
| Output of the settling run | 84 364 rows of five vectors, 8.2 MB written once at the end | no cost to cut |

The ten-cycle run and the divider run have no print step of their own: their tran step is the step cap, and every accepted point is written. Their lengths are set by the count's eleven commanded cycles and the power's eight reference periods (section 4), and by the start-up and reset count (section 5.3).
