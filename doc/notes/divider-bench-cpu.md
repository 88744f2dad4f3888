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
