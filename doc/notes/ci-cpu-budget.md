# CI: CPU budget of the whole sign-off

One whole CI run must stay under 200 CPU minutes. The bench runs made while designing, each with `signoff sim` at one corner on one core, gave the CPU times below (children's CPU as the benches print it, or user time of the run).

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 3483 s | 2874 s | 5141 s (machine shared with a CI run) |
| model | 377 s | 356 s | 312 s |
| margin | 29 s | 44 s | 35 s |
| pulse | 648 s | 725 s | 740 s |
| vco | 350 s | 313 s | 253 s |
| divider | 332 s | not timed | not timed |
| logic (no corners) | 164 s | | |
| pump, one sample | about 10 s | | |

The model, vco and divider rows are the runs after the CPU cuts of the bench CPU note (Bench CPU: model, vco and divider benches, section 2), made on a machine loaded to 3 to 8, which scatters them by up to 25 %. Paired with runs of the benches before the cuts, the model bench took 16 % less at tt and 21 % less at fast, and the vco bench 19, 22 and 30 % less at tt, slow and fast. The divider deck is unchanged.

The three planted faults rerun their rows at every corner. The filter fault is caught by the row phase_margin_mid of the margin bench (section Margin bench), so the model bench runs three times in place of six, and the pfd and logic benches twice. With every bench at every corner the sum came to about 300 CPU minutes, of which the loop bench alone took about 175.

The loop bench therefore runs at tt in CI (`--corners tt`), and the same bench runs at slow and fast in `make loop-corners`. The pulse bench runs at tt in CI and at slow and fast in `make pump-pulse`. A corner left out exits with a message that names its make target, so its rows fail there and stand in signoff/pending with the recorded figures. The model bench fits its tuning curves at three vtunes a band in place of five (the tables for the logic bench keep five), which saves about 80 s a run. With these changes the sum is estimated at about 195 CPU minutes. The last CI run's figure is printed by .ci/run.

Lowering the pulse bench's own cost was tried with solver settings and an exact charge integral (doc/notes/pump-curve-cpu.md). No setting reached 250 s a corner at equal accuracy.

## Result of the whole run

The CI run on a clean clone of commit 0c80798 took 49 min 51 s of wall time and 227.1 CPU minutes, so both aims (45 minutes and 200 CPU minutes) are missed. Under the full load of that run every bench took 10 to 30 % more CPU than in the single runs above: the loop bench 3791 s at tt, the model bench 637 to 663 s a corner, the vco bench 559 to 590 s and the pulse bench 838 s. The specification's rows took 1918 s of wall time and the three faults 1044 s, most of it the model bench rerun at three corners under the filter fault. A loop bench run of `make loop-corners` at fast shared the machine for the first 20 minutes of the CI run, which lengthened its wall time but does not count in its CPU.

The cause of the CPU figure is the sum of the benches, not one fault. The cuts not yet made are: running the model bench's stages side by side (wall time of the fault phase), taking the locked current for the reference spur from the pump sweep's own cycle at 1.0 ns in place of a run of its own, 40 steps an oscillator cycle in the loop bench's all-transistor runs, and the pulse bench out of CI altogether. None of them was run here.

A second whole run, on a clean clone of commit 8669563 (the same benches and cells, with ../shared beside it) on a machine that nothing else shared, took 36 min 55 s of wall time and 187.0 CPU minutes, inside both aims, and ended SIGNOFF OPEN with the same 59 of 70 items and all three faults caught. The margin to 200 CPU minutes is small, so the cuts above are still worth making.

## Margin bench

The filter fault (R2 drawn at a tenth of its length) is caught by the margin bench, which gives the model's phase margin at 2.97 GHz alone. It calls the model bench's own filter stage (transfer from pump current to the varactor node with the vtune input's load), its static pump stage and the tuning runs of one band at the model bench's three vtunes, and builds the loop with the model bench's own function. The band is the one the model bench takes for 2.97 GHz (the first band the search may keep), picked from the corner's stored tuning table in model/curves at the bias cell's vmid. The bench fails if the band's own runs do not reach 2.97 GHz inside the pump window, so a stale table cannot pass. At slow the nominal vmid of 0.60 V keeps band 4 alone and the bias cell's 0.597 V keeps bands 3 and 4, so the bench reruns with band 3, which is why it costs most there.

The loop gain takes the static up current of the band's icp_sel in place of the pump curve's slope, since the pump sweep alone costs 150 to 190 CPU s. The table below compares the two at the same band, computed from the outputs of the model bench runs, and the margin bench printed exactly the static figures (schematic with estimated wire loads).

| Corner | Band | Kvco (MHz/V) | Static current (uA) | Margin, static (deg) | Slope current (uA) | Margin, slope (deg) | Difference (deg) | Model bench, worst band (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 138.5 | 89.71 | 63.57 | 84.54 | 63.79 | -0.21 | 62.83 (band 5) |
| slow | 3 | 148.6 | 79.86 | 63.18 | 81.90 | 62.95 | +0.22 | 62.57 (band 1) |
| fast | 12 | 121.5 | 136.24 | 61.40 | 116.47 | 61.80 | -0.40 | 61.21 (band 12) |

The static current therefore moves the margin by at most 0.4 deg at the band used. At the second band the search may keep for 2.97 GHz (8, 4 and 13) the difference is -0.15, +0.15 and -0.72 deg.

The runs were `signoff sim signoff/clkgen.toml margin --corner CORNER -j 1 --out build/sim-margin-CORNER` and the same for the model bench into build/sim-margin-model-CORNER, with the benches of commit 882538d and the cells of commit d44dba1. The margin bench took 29, 44 and 35 CPU s at tt, slow and fast, against 353, 379 and 371 s for the model bench in the same hour. The fault's reruns therefore fall from about 18 to 2 CPU minutes, and the margin bench's own rows add about 2.

With the fault applied in a copy of the project, the margin bench gave 11.15, 12.97 and 10.27 deg at tt, slow and fast (14, 23 and 23 CPU s), against the row's 50 deg. The model bench at tt printed its 41 figures identically before and after its loop and middle point were split out as functions for the margin bench (the earlier run from a copy at the commit before, with the same cells).

## Run with the loop bench at every corner

The loop bench now runs at every corner in CI. Its sign runs drive the detector, pump and filter on transistors with the divider's measured edge, and a ten-cycle run of every block on transistors gives the count and the power (doc/notes/loop-bench-cpu.md). The whole run that .ci/run made on a clean clone of commit 33fd87a with an empty HOME, alone on the machine, took 26 min 12 s of wall time and 175.2 CPU minutes, and ended SIGNOFF OPEN with 65 of 71 items and the three faults caught (doc/signoff_table.md). The benches that print their own CPU gave the figures below in that run.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 1671 s | 1471 s | 1986 s |
| model | 385 s | 397 s | 401 s |
| vco | 318 s | 307 s | 288 s |
| pulse | 555 s | not run | not run |
| margin | 18 s | 22 s | 17 s |

The pulse bench at slow and fast would add about 20 CPU minutes, which leaves too little margin to 200, so it stays in `make pump-pulse`.

## Second run of the same benches over the CPU aim

After commit 744a6b3, which drops the detector deck's separate pump supply and changes nothing else that CI runs, .ci/run on a clean clone of that commit with an empty HOME took 34 min 24 s of wall time and 228.3 CPU minutes, over the 200-minute aim, and ended SIGNOFF OPEN with the same 65 of 71 items and the three faults caught. Every loop figure came out identical to the digits printed. Every bench took more CPU than in the run of 33fd87a: the loop bench 2207, 2000 and 2623 s against 1671, 1471 and 1986 s, the vco bench 396 to 419 s against 288 to 318 s, the pulse bench 811 s against 555 s. No other process was seen on the machine in the checks made during the run. The cause is not found. The same work therefore costs 175 to 228 CPU minutes on this machine, and the 200-minute aim is not held with margin; the cuts still open are the settling run of the loop bench (about 800 s a corner, section Run with the loop bench at every corner) and the divider bench.

## Run with the extracted divider cells

The whole run that .ci/run made on a clean clone of commit 31af289 (extracted CML divider cells, the pump's bleed behind its cascode, xtrtol 7 in the loop bench's whole-deck runs) with ../shared beside it, CI=true and an empty HOME, alone on the machine, took 30 min 8 s of wall time and 200.3 CPU minutes, 0.3 minutes over the aim. It ended SIGNOFF PASS for signoff/div23_cml.toml and SIGNOFF OPEN for signoff/clkgen.toml with 65 of 71 items and the three faults caught. The benches that print their own CPU gave the figures below in that run.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 1838 s | 1816 s | 2049 s |
| model | 351 s | 389 s | 401 s |
| vco | 396 s | 426 s | 402 s |
| pulse | 724 s | not run | not run |
| margin | 17 s | 22 s | 30 s |

These five benches sum to 147.6 CPU minutes, and the rest of the run (divider, pump with its 20 seeds, detector, bias, buffer, cml2cmos, mash and logic benches, the faults, the drawn cell's checks and the tests) to about 53. Against the run of commit 33fd87a the loop bench took 3 to 23 % more although its divider and ten-cycle runs took fewer time points (section 5.6 of doc/notes/loop-bench-cpu.md). Its settling run, which the cell changes touch only through the pump, took 983 to 1032 s against about 800 s, and the vco bench, whose cells did not change, took 25 to 39 % more. The machine's speed therefore explains part of the rise, and no run separated it from the pump's cascode or from the extracted cells, which the divider bench took about 70 s more a corner to simulate at tt (401 s against 332 s).

Two cuts were measured and taken before this run: the extracted cell's MOS fingers merged back into one device each, which halves the cell's CPU (doc/notes/layout-extracted-fingers.md), and xtrtol 7 in the loop bench's divider and ten-cycle runs. The cuts still open are the settling run of the loop bench (about 1000 s a corner, its truncation tolerance held at 1 by its XSPICE devices; xtrtol 2 and 3 moved its divider edges by tens of ps and were not taken), the tuning runs that the vco and model benches both make at every corner, and the pulse bench's sweep at tt (724 s).

A second whole run, on a clean clone of commit d02d8cf (the same benches and cells; two test files then shared a helper module), alone on the machine, gave every sign-off figure identically, with 341 tests passed, in 27 min 55 s of wall time and 180.4 CPU minutes, inside both aims. Its loop bench took 1593, 1557 and 1784 CPU s, its settling runs 855, 817 and 866 s, the model bench 341 to 364 s, the vco bench 331 to 349 s and the pulse bench 625 s. The same work therefore took 180.4 and 200.3 CPU minutes in two runs, as 175.2 and 228.3 before, and the aim is not held with margin until the cuts above are made.

## Aim of 100 CPU minutes

The aim is now 100 CPU minutes for one whole run, so that a run ends within two hours on a machine with two cores, and every bench's minutes are at least three times the most CPU minutes it took here. Every bench run of this section shared the machine with three to four other workers, at a load average of 4 to 14 on its 8 cores, and took 1.6 to 2.4 times the CPU of the same bench in the run of d02d8cf above. The unchanged loop bench took 3123 CPU s at tt and 3205 s at fast (doc/notes/loop-bench-cpu.md section 6), the unchanged divider bench 949, 772 and 1160 s, and the pump bench with its 20 seeds 336 s at tt (doc/notes/divider-bench-cpu.md).

Three attempts were made at the cost.

1. The model bench makes the tuning runs of every band at five vtunes, the temperature-extreme runs, the start run and the oscillator noise that the vco bench made, and takes its 0.6 V pump curve from the whole pump sweep that the pulse bench made. At tt the three benches fell from 2949 to 2102 CPU s, with every oscillator and pulse figure unchanged (doc/notes/bench-share.md). The whole sweep runs at tt only, because at slow and fast it adds about 25 CPU minutes. The five-point fit moved the phase margin at slow from 62.54 to 61.39 deg and the reference spur from -71.6 to -72.8 dBc.
2. The settling run of the loop bench, about half of that bench, was tried from the lock state (3.0 us in place of 4.5 us, 27 to 35 % less CPU) and with xtrtol 2 and 3. None held its figures: the run from the lock state has nothing left to settle, so its frequency error fell to 0.44 ppm, and xtrtol 2 and 3 raised the model error to 42.8 and 56.4 % (doc/notes/loop-bench-cpu.md section 6).
3. The divider bench was tried with xtrtol 7 and 3, step caps of 36 to 60 ps, looser Newton tolerances and a shorter span. Only the span cut (712 to 702 ns, 1.4 % of the work) held every figure at every corner, and it landed (doc/notes/divider-bench-cpu.md). The band search fault and the detector and pump fault now rerun two short benches, `search` (the reset test and two band search cases, 12 CPU s in place of 446 s) and `pfd_locked` (the locked-lead run alone, 54 s in place of 121 s a corner), with both faults still caught.

The whole run that .ci/run made on a clean clone of commit 9e14813 with ../shared beside it, CI=true and an empty HOME took 52 min 16 s of wall time and 326.7 CPU minutes. A model bench run of another worker shared the machine for its first 15 minutes. It ended SIGNOFF PASS for signoff/div23_cml.toml and SIGNOFF OPEN for signoff/clkgen.toml with 66 of 72 items and the three faults caught. The benches that print their own CPU gave the figures below.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 3083 s | 2976 s | 3338 s |
| loop, settling run | 1706 s | 1618 s | 1705 s |
| model | 2095 s | 1273 s | 1242 s |
| margin | 34 s | 41 s | 30 s |

The loop and model benches alone took 234 of the 326.7 minutes. Every loop figure equals that of the run of d02d8cf to the digits printed. The aim of 100 CPU minutes is therefore missed after three attempts, and stands in signoff/pending with this figure. A run pinned to two cores (`taskset -c 0,1 bash .ci/run`) was not made: at 326.7 CPU minutes it would take at least 163 minutes of wall time, over the two hours that a run may take. The bench minutes are 165 for the loop bench, 110 for the model bench, 60 for the divider bench and 25 for the logic bench, three times or more the most CPU minutes each took here, so a bench that gets one core still ends. The cuts still open are the loop bench's settling run, whose start the note on the settling start shows to need work of its own (doc/notes/loop-settle-start.md), and the program bits of the divider deck, whose kit flip-flops are 168 of its 384 transistors.

## Run with the flow and the new modes

The whole run that .ci/run made on a clean clone of commit f71575e with ../shared beside it, CI=true and an empty HOME, on 8 cores and not pinned, took 47 min 36 s of wall time and 347.5 CPU minutes. It added the logic's flow through OpenROAD (1975 CPU s in its own run on four threads), the spread-spectrum and dithered cases of the logic and mash benches, and the spread-spectrum stage of the model bench (3 to 5 s a corner). The machine carried no other work during the run. signoff/div23_cml.toml ended SIGNOFF PASS, and signoff/clkgen.toml ended SIGNOFF OPEN with 73 of 76 items, the three open ones the pump sweep rows at slow and fast, and the three planted faults caught.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 2790 s | 2722 s | 3108 s |
| loop, settling run | 1609 s | 1559 s | 1656 s |
| model | 1885 s | 1072 s | 1064 s |
| margin | 31 s | 42 s | 39 s |

Every figure of the analog benches equals that of the run of 9e14813 to the digits printed. The loop and model benches took 210 of the 347.5 minutes and the flow about a tenth. The aim of 100 CPU minutes stays missed after the three attempts above. A run pinned to two cores would take about three hours at this cost, so none was made.

## Fourth round of cuts

Five benches were taken in turn, each by its largest part, with the unchanged and the changed runs side by side on one core each where the comparison needed it. One cut landed in full and one as a candidate, and every other trial moved a figure past its recorded scatter.

| Bench, part | Trial | Result | Taken | Note |
|---|---|---|---|---|
| model, tuning and extremes | bias cell's two reference currents held by ideal sources at its own operating point | tuning and extremes 461 to 208 CPU s at tt side by side, frequencies within 107 kHz | yes | Model bench: CPU of the oscillator runs |
| model, oscillator noise | a charge kick every 5 cycles in place of 8 | 23 % less, but band 15 at fast moved 0.16 dB against a scatter of 0.02 dB | no | the same |
| model, pump sweep | 8 cycles a lead after a step ahead of the first lead, at every corner | sweep 1144 to 582 CPU s at tt, slope error 7.74 to 8.18 % against a scatter of 7.63 to 8.08 %, fractional spur at tt 3.5 dB lower | no | Pump curve CPU, section 4 |
| loop, sweeps and sign runs | divider's falling edge copied with fewer corners | 22 % fewer time points, zero-charge lead at fast 6.0 ps off against 3 ps | no | Loop bench CPU, section 7 |
| divider | program bits from two toggling kit flip-flops | 12 to 14 % less CPU at tt, power at slow 0.0005 mW off against 0.0001 mW | no | CPU of the short benches and of the divider bench, last section |
| flow, detailed route | CORE_UTILIZATION 35 and PLACE_DENSITY 0.55 | 11 % fewer first-pass violations, worse setup estimate | no | Flow: detailed router CPU |
| flow, detailed route | Metal2 adjustment 0.8 before global routing | first pass 39 % less CPU side by side, rows met, setup slack 0.214 ns | yes | the same |

The settling run of the loop bench, about half of the whole run's analog CPU, is unchanged. Its time points sit at the detector, pump and count edges, and its sources set few breakpoints, so no new trial was found beyond those of sections 2, 5 and 6 of the loop bench note. A run pinned to two cores therefore still needs about twice the 100 minutes, and none was made.

The whole run that .ci/run made on a clean clone of commit 5b1f815, with both cuts, took 46 min 25 s of wall time and 323.8 CPU minutes and ended as the run of f71575e (521 tests passed, SIGNOFF PASS for the cell, SIGNOFF OPEN with 73 of 76 items, three faults caught). Its loop bench figures moved, because the loop bench's oscillator fit took the held currents as well (Model bench: CPU of the oscillator runs, section 4): the model error by 0.61 to 1.13 points against a tolerance of 0.3. The fit keeps the bias cell since commit d8e8de4.

The whole run on a clean clone of commit d8e8de4 (../shared beside it, CI=true, an empty HOME, 8 cores, not pinned, nothing else on the machine) took 46 min 28 s of wall time and 322.9 CPU minutes. 522 tests passed, signoff/div23_cml.toml ended SIGNOFF PASS, and signoff/clkgen.toml ended SIGNOFF OPEN with 73 of 76 items (the pump sweep rows at slow and fast) and the three planted faults caught. Every loop bench figure equals that of the run of f71575e to the digits printed, and the model bench's oscillator figures moved as section 3 of the oscillator note gives.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 2733 s | 2662 s | 2986 s |
| loop, settling run | 1518 s | 1467 s | 1536 s |
| model | 1667 s | 920 s | 898 s |
| flow (no corners, two threads) | 1999 s | | |

Against the run of f71575e the model bench took 218, 152 and 166 CPU s less at tt, slow and fast, and the flow 1073 s less (3072 s then), 24.6 CPU minutes in all. The loop bench, which these cuts do not touch, took 57 s less at tt and 122 s less at fast, which is the machine's scatter. The aim of 100 CPU minutes stays missed after four rounds. At 322.9 CPU minutes a run pinned to two cores would take at least 161 minutes, over the 120 minutes that a run may take, so none was made. The loop bench's three corners alone take 140 CPU minutes, so the aim needs that bench's settling run cut by more than half, which no trial so far has done without moving its lock figures.

A last whole run on a clean clone of commit 9803ccb, whose only code change against d8e8de4 is one parser for values that decks print (benches/vco.py, used by the bias point and the noise runs), gave every figure of the run of d8e8de4 to the digits printed, with 521 tests passed, the same verdicts and the three faults caught, in 44 min 19 s of wall time and 307.3 CPU minutes. The 15.6 CPU minutes between the two runs of the same work are the machine's scatter.

## Cost in reference deck units

The same whole run took 147.2 CPU minutes on one machine and 307 to 323 on another, so a CPU minute is no unit of cost. .ci/run therefore times a fixed reference deck in the same run and states the cost in multiples of it. The deck, benches/reference.sp, holds frozen copies of the detector, pump and filter of commit bf5b064 under names of their own, reads the kit's models and standard cells at typical directly from $PDK_ROOT, and runs the pfd bench's five phase offsets of 16 ns each on one thread. Nothing else includes it, and it is never edited, so no design change can move it. It prints the 15 widths and charges of the pfd bench at tt to the digits printed.

.ci/run runs the deck through .ci/reference.py after the tests and before the sign-off. The script fails when ngspice exits with an error, when the log shows an error, a failed measure or a stopped run, and when a figure or the deck's last line is missing, and CI then stops with status 1. It prints `reference deck: N CPU s`, the user and system time of the ngspice process. At the end .ci/run prints `CI cost: X reference units, baseline 318 units` beside the wall and CPU lines, where X is the run's CPU seconds, children included, over N.

The baseline is the run of 147.2 CPU minutes, on the machine where the pfd bench at tt took 28.1 CPU s. The deck (`python3 .ci/reference.py build/pair-ref-N`, its own figure) and the pfd bench (`signoff sim signoff/clkgen.toml pfd --corner tt -j 1 --out build/pair-pfd-N`, user and system time of the whole command) were run alternately, three times each, one at a time on one core. Other work loaded the machine to a load average of 3.3 to 7.7 on its 8 cores, and a pump sweep of section Measurements for the cuts ran on a second core. The deck was that of commit 66e3da4 but for comment lines added before the commit, and the pfd bench ran the cells of commit bf5b064 (schematic). The table gives the runs.

| Run | Reference deck (CPU s) | pfd bench at tt (CPU s) |
|---|---|---|
| 1 | 30.2 | 30.27 |
| 2 | 29.2 | 30.30 |
| 3 | 30.3 | 30.13 |
| Mean | 29.9 | 30.23 |

The pfd bench costs 1.011 reference units here, so its 28.1 CPU s on the first machine stand for 27.8 s of the reference deck there, and the baseline is 147.2 x 60 / (29.9 x 28.1 / 30.23) = 318 units. A run of .ci/run with make's test and sign-off steps replaced by stubs printed `reference deck: 28.9 CPU s` with the committed deck and ended with the stub's exit status, and with $PDK_ROOT pointing to a missing folder the deck failed and CI stopped with status 1.

The unit holds only as far as every bench scales with the machine as this deck does. Only one machine was at hand, so that was not checked. The pfd bench took 30.2 CPU s here against 28.1 s on the first machine, so this machine is of the faster kind.

## Measurements for the cuts

Every run of this section used the benches and cells of commit bf5b064, which this branch leaves unchanged (schematic, the divider cell extracted), with `signoff sim signoff/clkgen.toml BENCH --corner C -j 1`, one run a core on two cores, while other work loaded the machine to a load average of 5 to 8. CPU is the user and system time of the whole command from /usr/bin/time.

### Pump bench and its seeds

The pump bench makes one nominal run and 20 mismatch seeds at each corner. Both pump_mismatch_seeds (mismatch_pct, the nominal code) and pump_mismatch_codes (mismatch_all_pct, every code) read the same seed runs. The bench took 136.5 CPU s at tt and 120.3 s at slow. The decks that the tt run wrote were rerun alone with ngspice to split that time, as the table shows.

| Part of the pump bench at tt | CPU (s) |
|---|---|
| Nominal run | 6.2 |
| One seed run (seeds 1 to 3) | 5.5 to 6.1 |
| 20 seed runs, estimated | 116 (85 %) |
| signoff's own work, the rest | about 14 (10 %) |
| Parse and first operating point of a run | 0.6 to 0.8 |
| Parse alone | 0.4 to 0.6 |

A run makes twelve DC sweeps (four codes, each idle, up on and down on), and each sweep starts from an operating point that ngspice reaches only by gmin stepping. With one point a sweep in place of 56 the nominal run still took 5.8 to 6.0 s, so the twelve operating points, about 0.45 s each, are the cost and the sweep points are nearly free.

No seed run makes a sweep that its figures do not need. mismatch_all_pct of every seed takes all four codes, and every code takes its three sweeps, so fewer runs per seed would drop pump_mismatch_codes. Two changes of the deck were tried on the nominal run and seeds 1 to 3.

1. The first operating point only reads the supply. With it dropped and the supply read from the source (`let vsup = @vdd[dc]` in place of `op` and `let vsup = v(vdd)`), a whole bench run at tt printed all 15 figures of all 21 runs identically to the unchanged bench. The saving is one operating point of thirteen. Ten alternate runs of the nominal and seed 1 decks gave 6.63 s against 6.85 s on average, inside their scatter of 5.2 to 9.3 s, and the whole bench took 125.5 s against 136.5 s in runs ten minutes apart, and 121.3 s against 125.7 s back to back, where it again printed every figure identically. The cut is therefore about 4 % of the bench, some 5 CPU s a corner, close to the scatter of these runs.
2. The idle and up sweeps of a code as one nested sweep (`dc vout 0.3 0.85 0.01 vupn 1.2 0 -1.2`) still went through gmin stepping at the outer step (13 times in both decks), took 6.18 s against 6.15 to 6.36 s, and moved figures (mismatch_pct 0.065245 to 0.065256 %, mismatch_all_pct 0.13379 to 0.13380 %). It is no cut.

The change of item 1 is not committed.

### Pump sweep at slow and fast

The pump sweep rows (pump_slope, pump_zero_lead_low, pump_zero_lead_high) run at tt only in CI. `signoff sim signoff/clkgen.toml pulse_corners --corner slow -j 1 --out build/pulse-slow` took 457.5 CPU s (the bench's own cpu_s 455.1 s), 15.3 reference units, and the same at fast into build/pulse-fast took 465.4 CPU s (cpu_s 463.1 s), 15.6 units. Both repeated the figures of make pump-pulse, as the table shows.

| Figure | Slow, this run | Slow, make pump-pulse | Fast, this run | Fast, make pump-pulse | Limit |
|---|---|---|---|---|---|
| slope_error_pct (%) | 12.685 | 12.69 | 6.002 | 6.00 | at most 10 |
| zero_lead_min_ns (ns) | 1.0231 | 1.023 | 0.96887 | 0.969 | at least 0.90 |
| zero_lead_max_ns (ns) | 1.0478 | 1.048 | 0.97872 | 0.979 | at most 1.10 |
| iup_ua (uA) | 115.49 | | 122.8 | | |

The recorded figures of make pump-pulse are those of signoff/pending. The sweep at both corners therefore costs about 15.4 CPU minutes here, 31 reference units, where signoff/pending gives about 25 CPU minutes.

### Faults

A fault reruns its row at each of the row's corners. The table lists each fault's bench at tt and the shorter benches tried with the fault applied in a copy of the project.

| Fault | Row | Bench, CPU at tt | Corners | Shorter bench with the fault |
|---|---|---|---|---|
| band_search_compare | search_bench | search, 5.0 s | tt only (the row's) | None, search is already the logic bench's three shortest cases |
| pfd_pump_swap | pfd_locked_charge | pfd_locked, 18.7 s (18.3 s with the fault, -202.2 %) | tt, slow, fast | pump bench, nominal run only: pump_current -118.5 uA against at least 108, 6.8 s. The pfd bench (27.6 s) met its rows with the fault. |
| lpf_r2_short | phase_margin_mid | margin, 12.2 s | tt, slow, fast | None, no shorter bench drives the filter's dynamics |

The pump bench catches pfd_pump_swap because the patch reorders the pump's own ports. A swap in the detector's outputs, or in the wiring between the two blocks, would not reach it, while the locked-lead bench sees either. Aimed at pump_current, the fault would cost about 20 CPU s a run in place of about 56.

### Bench minutes

Every bench's minutes must be at least three times its CPU minutes. In the last whole runs with bench figures (d8e8de4, section Fourth round of cuts, and f71575e for the margin bench) no bench breaks this, as the table shows. The other figures are the most recorded elsewhere.

| Bench | Minutes | Most CPU recorded | Three times (min) | Record |
|---|---|---|---|---|
| loop | 165, now 200 | 2986 s | 149.3 | run of d8e8de4 |
| model | 120 | 1667 s | 83.4 | run of d8e8de4 |
| flow | 160 | 2092 s | 104.6 | datasheet section 8 |
| margin | 5 | 42 s | 2.1 | run of f71575e |
| divider | 60 | 1160 s | 58.0 | section Aim of 100 CPU minutes |
| logic | 45 | 586 s | 29.3 | datasheet section 8 |
| search | 5 | 5.0 s | 0.3 | this section |
| pulse_corners | 45 | 740 s | 37.0 | first table of this note |
| mash_compare | 60 | 1074 s | 53.7 | datasheet section 9 |
| loop_full | 240 | 3457 s | 172.9 | doc/loop_full.md |
| loop_corners | removed | 5141 s | 257.1 | doc/loop_corners.md section 2, fast |

The loop_corners bench took 5141 CPU s at fast, which broke the rule at 130 minutes. It was removed when the loop bench itself came to make its ten-cycle runs on every block on transistors, and `make loop-corners` now runs the loop bench at every corner. The loop bench's settling run grew by 27 % in time points with its later lock window, and on the slower machine its 2986 s would become about 3400 to 3650 s, so its minutes went from 165 to 200. The pump, pfd, pfd_locked, bias, obuf, cml2cmos and mash benches keep the default of 30 minutes a run. Where recorded, a run of these took at most 207 CPU s (the mash bench, datasheet section 8), and the bias, obuf and cml2cmos benches have no CPU record of their own. loop_power took 956 CPU s at tt with the settling run and the +400 ps ten-cycle run (doc/notes/loop-correction-sign.md), against 135 minutes.

## Whole run pinned to two cores

The settling run now starts 1.0 ns behind lock and runs to 5.72 us (doc/notes/loop-settle-start.md), the count, sign and power come from ten-cycle runs on every block on transistors at +400 and -400 ps from the lead in lock (doc/notes/loop-correction-sign.md), and the detector-deck sweeps and sign runs are gone. With these, and with the pump sweep at every corner (`--pulse-corners tt,slow,fast`), `taskset -c 0,1 bash .ci/run` on a clean clone of commit 41a03af (../shared beside it, CI=true, an empty HOME, nothing else on the machine) ended in 84 min 19 s of wall time and 162.5 CPU minutes. The reference deck took 27.1 CPU s, so the run cost 360 reference units against the baseline of 318. 571 tests passed, signoff/div23_cml.toml ended SIGNOFF PASS, and signoff/clkgen.toml ended SIGNOFF OPEN with 77 of 78 items and the three faults caught. The one open item was pump_slope at slow (12.69 %). Every other row, the pump sweep rows at slow and fast among them, was met at every corner.

The figures that the benches print give the CPU of the large parts, as the table shows.

| Part (CPU s) | tt | slow | fast |
|---|---|---|---|
| loop, whole bench | 1456 | 1362 | 1643 |
| loop, settling run | 851 | 805 | 819 |
| loop, ten-cycle run at +400 ps | 250 | 221 | 336 |
| loop, ten-cycle run at -400 ps | 243 | 218 | 346 |
| model, whole bench | 680 | 672 | 684 |
| model, pump sweep | 482 | 441 | 469 |
| flow (no corners) | 1015 | | |

The loop bench took 74 CPU minutes, the model bench 34 and the flow 17, and the divider bench, the pump bench with its seeds, the logic, the faults and the tests the remaining 37. Against the baseline the run is 42 units over. The -400 ps runs took 807 CPU s (30 units) and the pump sweep at slow and fast 910 CPU s (34 units), and neither alone brings the run under the baseline (about 330 and 326 units). Both were therefore taken out of CI. The -400 ps run stays in the bench behind `--both`, which `make loop-corners` runs (bench loop_both), and the pump sweep at slow and fast stays in `make pump-pulse`. The pump sweep rows at slow and fast return to signoff/pending with this run's figures, which met the two zero-charge lead rows there.

The cuts of this round, each counted against the whole run, are listed below.

| Cut | Units | Taken |
|---|---|---|
| Detector-deck zero-charge sweeps, sign runs and the old ten-cycle run of the loop bench, replaced by the two new ten-cycle runs | about 0 (1153 CPU s at tt before and 1136 s after, on the same machine with the earlier settling run, doc/notes/loop-correction-sign.md) | yes |
| Settling run with xtrtol 2 (doc/notes/loop-settle-start.md section 4) | about 17 | no, the model error moved by 1.96 points |
| Pump bench without its first operating point (section Measurements for the cuts) | about 0.6 | no, inside the scatter |
| -400 ps ten-cycle run out of CI | 30 | yes |
| Pump sweep at slow and fast out of CI | 34 | yes |

The whole run on a clean clone of commit a8fd3e5, with both taken out (../shared beside it, CI=true, an empty HOME, 8 cores, not pinned, nothing else on the machine), took 24 min 46 s of wall time and 132.2 CPU minutes with the reference deck at 26.8 CPU s, so it cost 296 reference units against the baseline of 318. 572 tests passed, signoff/div23_cml.toml ended SIGNOFF PASS, and signoff/clkgen.toml ended SIGNOFF OPEN with 75 of 78 items, the three pump sweep rows at slow and fast, and the three faults caught. The loop bench took 1124, 1089 and 1231 CPU s at tt, slow and fast. No run of this commit pinned to two cores was made, since the session's time allowed one pinned run only. The pinned run of 41a03af used 1.93 CPU minutes a wall minute on its two cores, so this run would take about 69 minutes pinned to two cores here, and about 137 minutes on a two-core machine of half this one's speed, against the 120 that a run may take. The aim of 100 CPU minutes is still missed.

A last whole run on a clean clone of commit 5372f28, whose only code change against a8fd3e5 is one function that the loop and loop_power benches share for the settling and ten-cycle runs, passed with the same verdicts (572 tests, SIGNOFF PASS for the cell, SIGNOFF OPEN with 75 of 78 items, three faults caught) and every loop figure of the run of a8fd3e5 to the digits printed, in 30 min 57 s and 154.4 CPU minutes. A loop_power run at tt shared the machine for its first 27 minutes, and under that load the reference deck took 41.2 CPU s against 26.8 s, so this run's printed cost of 225 units is no measure. The loop bench took 1309, 1261 and 1436 CPU s against 1124, 1089 and 1231 s in the quiet run. The cost of record stays the 296 units of the run of a8fd3e5.

## Run of ec8f57d

The whole run on a clean clone of commit ec8f57d (../shared beside it, CI=true, an empty HOME, 8 cores, not pinned) passed with 614 tests, SIGNOFF PASS for the drawn cell and SIGNOFF OPEN with 76 of 79 items for the clock generator, the three open items the pump sweep rows at slow and fast. It took 26 min 32 s and 142.8 CPU minutes, 10.6 more than the run of a8fd3e5. The loop bench took 1123, 1094 and 1288 CPU s at tt, slow and fast (the settling run's step cap of 190 ps in place of 200 ps, doc/notes/loop-fast-settle-stall.md), and the model bench 767, 476 and 446 s. The divider bench runs 32 ns longer since it presets only the tail gate lines (doc/notes/divider-crossing-start.md), and the mash bench adds its zero-word runs.

.ci/run printed 283 reference units, with the reference deck at 30.3 CPU s. The deck took 26.8 to 27.2 s in the earlier quiet runs on this machine, and nothing else ran during this one. At 27.0 s the same run would be about 317 units, at the edge of the baseline of 318. No run of ec8f57d pinned to two cores was made.

An earlier whole run of 173efef, the same code with the settling run's step at 200 ps, stopped the loop bench's settling run at fast at 3.85 us (doc/notes/loop-fast-settle-stall.md) and ended SIGNOFF FAIL. It took 29 min 1 s and 159.4 CPU minutes, printed as 286 units with the reference deck at 33.4 s, with nothing heavier than the document scripts beside it. The two runs show the reference deck itself moving by a quarter between quiet runs.

## Run of 5bbc10e

The whole run on a clean clone of commit 5bbc10e, the code of ec8f57d with the model's two frequency searches sharing one grid and the model bench reading its crossing names from benches/crossings.toml, passed with the same verdicts, and its values file equals that of ec8f57d in every figure. It took 28 min 14 s and 154.7 CPU minutes, printed as 290 reference units with the reference deck at 32.0 CPU s. The loop bench took 1382, 1180 and 1252 CPU s at tt, slow and fast and the model bench 837, 460 and 503 s, 5 to 23 % more than in the run of ec8f57d for the same decks, so the same work moved by 8 % in CPU minutes between two quiet runs here, and the printed units by 2.5 %. Against the run of a8fd3e5 (132.2 CPU minutes, 296 units) the work grew by the divider bench's 32 ns, the mash bench's zero-word runs, two logic cases and the settling run's smaller step, and the printed cost did not rise. No run pinned to two cores was made in this session. The pinned run of 41a03af took 84 min 19 s for 162.5 CPU minutes, so a two-core run of 143 to 155 CPU minutes would take about 75 to 81 minutes here, an estimate that no run checked.
