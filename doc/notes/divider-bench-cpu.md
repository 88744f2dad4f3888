# CPU of the short benches and of the divider bench

The divider bench drives the multi-modulus divider at 3.5 GHz through every ratio 16 to 31 and every change of ratio 20 to 28, with its program bits from kit flip-flops clocked by div, and compares 98 cycles with the commanded sequence. In every run below the CML cell div23_cml is simulated extracted (build/layout/div23_cml.spice, written by `make extracted`), and every other cell, the kit flip-flops and delay cells included, as schematic. The other benches of this note simulate their cells as schematic, except div23_cell and the checks of signoff/div23_cml.toml, which take the drawn cell.

## Short benches

Each bench ran once with `signoff sim CONFIG BENCH --corner C -j 1 --out build/small-BENCH-C` under `/usr/bin/time`, on commit 7e1ee0c. The CPU is the user and system time of signoff and its children. The drawn cell's checks ran as `signoff run signoff/div23_cml.toml -j 1 --out build/small-div23run` after `make extracted`.

| Bench | Configuration | Corner | CPU (s) |
|---|---|---|---|
| pump, nominal and 20 mismatch seeds | clkgen | tt | 336.0 |
| pfd | clkgen | tt | 121.5 |
| bias | clkgen | tt | 24.2 |
| obuf | clkgen | tt | 98.5 |
| cml2cmos | clkgen | tt | 54.6 |
| divider | clkgen | tt | 948.7 |
| divider | clkgen | slow | 772.0 |
| divider | clkgen | fast | 1160.4 |
| mash (no corners) | clkgen | tt | 138.6 |
| margin | clkgen | tt | 41.5 |
| div23_cell | div23_cml | tt | 46.5 |
| drc, lvs, pex, div23_cell at three corners and the layout fault | div23_cml | all | 166.7 |
| `make extracted` | | | 4.9 |

The pump bench made 21 runs of about 16 s each, so the 20 seeds of the row pump_mismatch_seeds cost about 315 s of its 336 s at tt. That row holds tt, slow and fast, so a whole run pays for the seeds about three times. The seeds were not run here at slow or fast.

Other sessions' simulations shared the machine during these runs, with a load of 7 to 9 on its 8 cores. That load raises the CPU of a run: the divider bench took 949 s at tt here, against 332 and 401 s in the runs of the note CI: CPU budget of the whole sign-off. The figures of this note are therefore upper bounds for an unloaded machine, and the Newton iterations that ngspice counts are the better measure of the work in a deck.

## Divider bench

Every run below, unless named as a signoff run, is ngspice rerun by hand on one core on the deck that signoff wrote for the corner (build/small-exp-NAME), with `rusage all` after the transient. The reruns of the unchanged deck gave the signoff runs' figures to every digit printed.

### Step and truncation tolerance at tt

ngspice holds trtol at 1 in a deck with XSPICE devices unless the variable xtrtol is set, as in the note Loop bench CPU, section 5.2. With xtrtol 7, 98 % of the steps sit at the 30 ps cap of `tran 30p`, so the cap sets the work.

| Setting | Accepted points | Rejected points | Iterations | CPU (s) | Mean duty (%) | Least duty (%) | Power (mW) |
|---|---|---|---|---|---|---|---|
| trtol 1, cap 30 ps (bench) | 26 187 | 4124 | 130 642 | 894 | 57.266 | 37.283 | 5.8764 |
| xtrtol 7, cap 30 ps | 24 104 | 0 | 109 577 | 665 | 57.268 | 37.269 | 5.8768 |
| xtrtol 7, cap 29 ps | 24 837 | 0 | 111 740 | 742 | 57.260 | 37.272 | 5.8767 |
| xtrtol 7, cap 36 ps | 20 075 | 0 | 98 915 | 657 | 57.322 | 37.403 | 5.8772 |
| xtrtol 7, cap 45 ps | 16 101 | 4 | 89 628 | 620 | 57.430 | 37.601 | 5.8778 |

Every run gave 0 of 98 cycles off the commanded ratio. The first three rows differ by at most 0.015 points of duty, 1.5 ps on any rising edge of div and 4.3 ps on any falling edge, which is the figures' scatter under changes far below any physical effect. A cap of 36 or 45 ps moves the least duty by 0.12 and 0.32 points and the falling edges by 5 and 14 ps on average, so the cap stays at 30 ps. A cap of 60 ps stopped the run at 1.15 ns with xtrtol 7 and at 1.99 ns with trtol 1, each with a time step too small in xdut.x1.xqa2.

### xtrtol 7 at three corners

| Figure | tt, trtol 1 | tt, xtrtol 7 | slow, trtol 1 | slow, xtrtol 7 | fast, trtol 1 | fast, xtrtol 7 |
|---|---|---|---|---|---|---|
| Cycles off the commanded ratio | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 |
| Mean duty (%) | 57.266 | 57.268 | 61.513 | 61.515 | 54.237 | 54.297 |
| Least duty (%) | 37.283 | 37.268 | 43.531 | 43.537 | 32.850 | 32.911 |
| Power (mW) | 5.8764 | 5.8768 | 5.3808 | 5.3808 | 6.3725 | 6.3732 |
| Iterations | 130 642 | 109 577 | 102 098 | 97 936 | 170 828 | 125 602 |
| Signoff run CPU (s) | 948.7 | 736.4 | 772.0 | 706.2 | 1160.4 | 819.4 |

The trtol 1 columns are the signoff runs of commit 7e1ee0c, with the iterations of their reruns. The xtrtol 7 columns are signoff runs of the bench with `set xtrtol=7` before the transient and an end at 702 ns, run from the work tree on commit f10c4fb and not committed. Their iterations come from reruns of that deck at slow and fast, and at tt from the rerun with xtrtol 7 that ended at 712 ns.

At tt and slow every figure stays within its scatter. At fast it does not. Three runs of the unchanged deck (cap 30 and 31 ps, reltol 3e-3 and 2.9e-3) spread the mean duty over 0.010 points and the least duty over 0.023 points, and three runs with xtrtol (7 with caps of 29 and 30 ps, and 3) spread them over 0.005 and 0.050 points. Between the two groups the mean duty moves by 0.05 to 0.06 points, five to six times its scatter, and the falling edges of div by 5.5 ps on average. The unchanged deck takes steps of 26 ps median at fast, finer than the cap, so its edges are the more accurate ones. xtrtol is therefore left unset. At fast, a run of the unchanged deck with `tran 29p` stopped at 3.56 ns, again with a time step too small in xdut.x1.xqa2. The start-up of this deck therefore fails under small changes of the step, and the cause is not found.

Relaxing the Newton tolerances did not pay. Over the first 100 ns at tt with xtrtol 7, abstol 1e-10, vntol 1e-5 and reltol 5e-3 each took 1 to 2 % of the 15 534 iterations out and moved no edge of div by more than 0.13 ps.

### Span

The last compared cycle closes at 698.1, 699.3 and 698.3 ns at tt, slow and fast, and the power is averaged from 100 to 700 ns. The deck now ends at 702 ns in place of 712 ns, which leaves every compared cycle and the power window as they were and takes 1.4 % of the simulated span out.

| Figure | tt, 712 ns | tt, 702 ns | slow, 712 ns | slow, 702 ns | fast, 712 ns | fast, 702 ns |
|---|---|---|---|---|---|---|
| Cycles off the commanded ratio | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 |
| Mean duty (%) | 57.266 | 57.266 | 61.513 | 61.513 | 54.237 | 54.237 |
| Least duty (%) | 37.283 | 37.283 | 43.531 | 43.531 | 32.850 | 32.850 |
| Power (mW) | 5.8764 | 5.8764 | 5.3808 | 5.3808 | 6.3725 | 6.3725 |
| Signoff run CPU (s) | 948.7 | 845.3 | 772.0 | 695.0 | 1160.4 | 1033.5 |

The 712 ns columns are the signoff runs of commit 7e1ee0c, and the 702 ns columns the signoff runs of the bench of commit b611b5f on commit 67f875e. Every figure and every edge of div before 700 ns came out the same to 0.001 ps. The 702 ns runs had a load of 3 to 5 against 7 to 9 for the others, which explains most of their 10 to 11 % less CPU. The work saved is the 1.4 % of the span.

### Program bits

The four kit flip-flops and four kit delay cells that make the program bits hold 168 of the deck's 384 MOS. Over the first 100 ns at tt with xtrtol 7, the same deck with these cells replaced by XSPICE flip-flops, a fixed delay and DAC bridges took 75 CPU s against 119 s for the same number of iterations, 37 % less. The kit cells give the bits the corner's own delays (p2 and p3 change 1.3 to 2.4 ns after div), which a fixed XSPICE delay would not, so the change was not made.

## Stimulus, program bits, cycles and output

The runs of this section were made with other sessions' simulations at a load of 8 to 10 on the machine's 8 cores, on commit 7333021 and on the change of commits 5ef448f to 0f06c48. The hand runs of the unchanged deck use the deck that signoff wrote for the CI run of commit f71575e, whose bench, cells and sequence are those of 7333021.

### Where the time points go

The CI run of commit f71575e at tt wrote 25 826 time points over its 702 ns. 15 097 steps sit at the 30 ps cap, the median step is 30 ps, and a run held at the cap would take 23 400 points, so the cap sets about nine tenths of the work. Over each cycle of div the run takes 8.6 to 9.3 points per quarter nanosecond, against 8.33 at the cap, except from 3.00 to 3.25 ns after the rising edge. There the command sequence starts its DAC ramps and the run takes 11.7 points, about 3.4 points a cycle or 1.4 % of the run. No step under 10 ps follows an edge of div, so the adc_bridge that clocks the sequence costs nothing. The clock is a sine and sets no breakpoint. The first 100 ns at tt, rerun by hand with `rusage all`, took 3709 accepted and 595 rejected points and 20 097 iterations, of which 1500 went to the operating point's gmin stepping, about 1 % of a whole run. Nothing in the clock or the sequence's timing was changed for these.

### Program bits from two flip-flops

The divider, mmd and its cells, holds 216 MOS: 8 in the bias, 19 in each div23_cml, 11 in each cml2cmos, 64 in each div23_cmos and 5 in each cmos2cml. None of them is a kit cell. All eight kit cells of the deck belong to the bench: four sg13g2_dfrbp_1 of 34 MOS and four sg13g2_dlygate4sd3_1 of 8, 168 MOS in all. They stand for the modulator's output register, and what the divider takes from them is the time at which each bit changes. That time follows the corner by a factor of two, as the CI runs of commit f71575e show.

| Bit edge, ns after div rising | tt | slow | fast |
|---|---|---|---|
| p0 and p1 rising | 0.277 to 0.280 | 0.396 to 0.397 | 0.192 to 0.194 |
| p0 and p1 falling | 0.243 to 0.248 | 0.356 | 0.174 to 0.178 |
| p2 and p3 rising | 1.676 to 1.684 | 2.401 to 2.410 | 1.219 to 1.230 |
| p2 and p3 falling | 1.646 to 1.653 | 2.364 to 2.365 | 1.205 to 1.216 |

A fixed XSPICE delay cannot follow this, which is why the full replacement in the section Program bits above was not made. The trial deck keeps the four delay cells and one kit flip-flop for each end, wired to toggle on every cycle of div, with 30 fF on q and qn of the early one and 25 fF on the late one. Two 30 ns runs at tt with 28 and 32 fF, and 24 and 27 fF, set these so that the rising and falling edges of q land within 6 ps of the bits' own. Each bit is a behavioural source that follows the edge of q or qn that goes its way, so it keeps the shape and the corner of a kit output. The present value, the strobe's direction and the next value come from XSPICE and change in turn 3.0, 3.15 and 3.3 ns after div, each while the others hold the bit still. A kit inverter on div and on div2 takes the clock pin of the flip-flop that left each. It holds 320 MOS in place of 384.

The price is that qn switches one stage off q. Against the range of the kit flip-flop that drove it before, a bit that follows qn rises up to 40 ps early and falls up to 24 ps late at tt (signoff run of commit 0f06c48 against the hand run of the CI deck), up to 47 and 33 ps at slow and up to 30 and 13 ps at fast (against the CI runs).

| Bit edge at tt, ns after div rising | Four flip-flops | Two flip-flops |
|---|---|---|
| p0 and p1 rising | 0.277 to 0.280 | 0.249 to 0.278 |
| p0 and p1 falling | 0.243 to 0.248 | 0.246 to 0.267 |
| p2 and p3 rising | 1.676 to 1.684 | 1.644 to 1.681 |
| p2 and p3 falling | 1.646 to 1.653 | 1.646 to 1.668 |

The table compares the bench with four kit flip-flops and with two. At tt both were run on one core each, side by side, the four by hand on the CI run's deck and the two through signoff. At slow and fast the four are the CI runs of commit f71575e, whose CPU, taken at another load, is not compared. The two are signoff runs of commit 0f06c48, `signoff sim signoff/clkgen.toml divider --corner C -j 1`, except the first tt pair, which ran the deck of commit 5ef448f (the same bench with the three steps at 3.0, 3.1 and 3.2 ns). The CPU is the user and system time of ngspice alone for the hand runs and of signoff with its children for the others.

| Figure | tt, four | tt, two | slow, four | slow, two | fast, four | fast, two |
|---|---|---|---|---|---|---|
| Cycles off the commanded ratio | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 | 0 of 98 |
| Mean duty (%) | 57.266 | 57.262 | 61.513 | 61.508 | 54.237 | 54.232 |
| Least duty (%) | 37.283 | 37.296 | 43.530 | 43.533 | 32.850 | 32.840 |
| Power (mW) | 5.8764 | 5.8762 | 5.3808 | 5.3803 | 6.3725 | 6.3723 |
| Accepted points | 25 826 | 26 480 | 23 906 | 24 481 | 28 564 | 29 335 |
| CPU, first pair (s) | 828.5 | 726.3 | | | | |
| CPU, second pair (s) | 890.3 | 766.6 | | 666.1 | | 953.9 |

The mean duty moved by at most 0.005 points against its scatter of 0.010, and the least duty by at most 0.013 points against 0.023. The power moved by 0.0002 mW at tt and fast and by 0.0005 mW at slow, against the 0.0004 mW over which three runs at tt spread in the section Step and truncation tolerance at tt. A run of the four flip-flops at slow with `tran 31p` in place of 30p, by hand, gave 5.3807 mW, a mean duty of 61.517 % and a least duty of 43.543 %, so at slow the power spreads over 0.0001 mW under a change of step alone. The two flip-flops lower the vcc current by 0.08 to 0.34 uA at every corner, a shift of one sign whose cause was not looked into. At slow it moves the power by five times its scatter there and by more than the 0.0004 mW at tt. The rising edges of div moved by 0.04 ps on average and at most 1.4 ps, the falling edges by 0.3 ps on average and at most 3.1 ps, within the 1.5 and 4.3 ps of the section Step and truncation tolerance at tt. The points rise by 2.4 to 2.7 %, since the three steps of the bits set more breakpoints than the one ramp of the flip-flops' inputs did, but each point costs less. Side by side at tt the bench took 12.3 % less CPU in the first pair and 13.9 % less in the second. The second pair's runs did not start together, the two with the fast run beside it and the four with the slow one.

The deck of commit 5ef448f, with the three steps 100 ps apart, gave at fast a wave file in which two samples less than 10 fs apart print the same time, 3.0 ns after a rising edge of div, and divider_check.py refused it as bad samples. There one ramp of the steps ended as the next began. With 50 ps kept between the ramps (commit 0f06c48) no run at any corner repeated a time, though one run at each corner does not show that this was the cause. With the one repeated sample dropped by hand, that run had given 0 of 98 cycles off, a mean duty of 54.232 %, a least duty of 32.845 % and 6.3723 mW at fast, and its slow run 0 of 98, 61.513 %, 43.539 % and 5.3803 mW.

With the four 20 fF wire loads on p0 to p3 taken away, which leaves every voltage as it was since the behavioural sources hold those nodes, the run at tt stopped at 1.045 ns with a time step too small in xdut.x1.xqa2 (signoff run of commit 752b419). The trial deck kept them. It is the start-up stop of the row divider_start, met here at tt under a change that moves only the solver's steps.

### Compared cycles

The 98 compared cycles are the ratios 16 to 31 in order, then 82 ratios that hold every ordered change between 20 and 28 once. The least sequence that keeps every ratio and every change holds 89, the first run without its ratios 20 to 28. Those nine cycles carry no case of their own, but they weigh in the mean duty. Taken out of the CI runs' cycles of commit f71575e, they move the mean duty from 57.266 to 57.222 % at tt, 61.513 to 61.474 % at slow and 54.237 to 54.190 % at fast, four to five times its scatter of 0.010 points, and the row divider_coverage holds the count at 98. The cut was not made.

The first compared cycle starts at 29.5, 30.8 and 29.7 ns at tt, slow and fast, after the first cycle from reset and three warm-up cycles at 24. Two warm-up cycles less would take 13.7 ns (2 %) out of the span. That first compared cycle, a 16 after the warm-up's 24, gives the least duty at every corner. The bias nodes start from their tt values at every corner, and the note Divider: no output, then no division by 3, at ss with bcs resistors saw them leave those values over about 40 ns, so the cut would move that cycle into their settling. It was not tried.

### Output

The wave file holds six vectors at every point, 2.7 MB. divider_check.py reads it in 0.8 CPU s. A `.save` of the eleven vectors that the deck uses changed nothing over the first 100 ns at tt: 96.2 against 96.3 CPU s, run side by side, with the same iterations. Neither was kept.

### Outcome

The two flip-flops cut the bench's CPU by 12 to 14 % at tt and keep every row, every corner and the duty figures within their scatter, but they move the power at slow by 0.0005 mW, beyond its scatter, so the change was taken back and the bench stands as it was. The trial decks stay in the history of commits 5ef448f to 0f06c48. Nothing else of this section was changed in the bench.
