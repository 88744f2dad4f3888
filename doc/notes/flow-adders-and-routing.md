# Flow: modulator adders and routing CPU

The logic goes through the stock OpenROAD flow of the kit by flow/run.py (section Modulator and logic of the datasheet). Two things failed on the way to the committed configuration, and both were seen in runs of the whole flow on two cores.

## Modulator adders at the slow corner

The first run synthesised the logic flat with the flow's default mapping. After repair at global routing, the divider clock's worst slack was -0.59 ns with the slow Liberty (1.08 V, 125 C), without the 5 % derate, which the SDC did not carry then. The path ran from a first-stage register of the modulator (u_mash.u_stage1.v) into the 19-bit sums of the second stage, through about 25 gates. Repair timing moved it no further.

Static timing of the synthesised netlists alone, with ideal wires, the slow Liberty, the 5 % derate and the committed SDC, shows the cause. The flat mapping gave -0.58 ns at u_mash.u_stage1.v[17]. The same RTL synthesised with SYNTH_WRAPPED_OPERATORS, which maps the wide adders as Han-Carlson prefix adders, gave +0.27 ns. ORFS accepts wrapped operators only with OPENROAD_HIERARCHICAL set, so the flow now runs hierarchically, and OpenROAD warns that this mode is still in development. The routed layout then left 0.402 ns at the slow corner.

## Routing CPU

The first run took 4 min 29 s of CPU for pin access in global routing, and 4 min 44 s again in the detailed router. The router's first iteration took 14 min 6 s of CPU and left 2062 violations, mostly shorts and spacing on Metal2. It was stopped by hand in its second iteration, after about 28 CPU minutes in the router.

The second run changed three things at once: one site of padding on each side of every cell, the wrapped adders above, and the derate in the SDC. Pin access then took 48 s and 52 s, the first iteration 6 min 6 s with 1292 violations, and the router was clean after five iterations and 19 min 7 s. One antenna violation then made the flow repair it and run the router again, for 4 min 2 s more. Which of the three changes gave the speed-up was not isolated by a run.

The bench run of commit 71804d2 took 2043 CPU s and 1361 s of wall time on two threads, and the second run 2114 CPU s, three quarters of it in the detailed router. Global routing found no congestion and put almost every wire on Metal2 and Metal3 (1.9 mm of 166 mm on Metal4 and 0.2 mm on Metal5). A run of the committed configuration with CORE_UTILIZATION 60 and PLACE_DENSITY 0.72 on the command line made the router's first iteration dearer, 10 min 4 s of CPU with 1698 violations, and was stopped there. Global routing's estimate of the setup slack also fell from +0.04 to -0.11 ns. A layer adjustment that moves wires up and a flow without the antenna rerun were not tried.

## Spread-spectrum profile and dithered modulator

With the spread-spectrum profile and mash_mode 2 in the logic, the flow ran on two and three threads. The first run, on main's commit 3ff7fa3, left -1.80 ns on the divider clock after repair at global routing (slow Liberty, the flow's global-routing parasitics), from u_mash.dither[0] through the dither's 16-bit sum of word, dither bit and minus one, the mode select and both sums of the first stage into u_mash.u_stage1.v[15]. It was stopped in the detailed router. Commit 2b23bd4 registers the first stage's input from the next word and dither bit, which gives the same input on every edge. The modulator's worst path at global routing then left the first stage, and benches/mash.py gave 0 mismatches in every mode and benches/logic.py 620 checks with 0 failures (502 CPU s).

The second run, on 2b23bd4, left -1.26 ns at global routing at u_profile.step[1]. The path held a chain of 21 unit buffers named rebuffer, placed within 20 um of each other, which setup repair had inserted after the clock tree and which added 2.5 ns. Commit 9b9ce80 leaves the buffer move out of setup repair, and the chain was gone from the third run, which routed clean in two iterations and took 2634 CPU s and 1239 s of wall time on three threads. Its routed layout leaves -0.433 ns at the slow corner on u_profile.step[1], from word_div[23] through the profile's 13-bit sum of error and remainder, a ripple chain of 22 cells, and the 14-bit difference less the period, 35 cells in all. The reference clock's worst path, from the span's unit register through its reach check into the sequencer, leaves 0.25 ns. Commit 45b9e3e registers the remainder less the period, so that the error's sum with the remainder and its sum with that difference run side by side and only one adder stands before the carry. A new word restarts the profile, which covers the one edge in which the register still holds the old word's difference, so the words are unchanged: tests/test_ssc.py gave the twin's words bit for bit, benches/logic.py 620 checks with 0 failures and benches/mash.py 0 mismatches in every mode. The fourth run, `FLOW_CORES=4 signoff sim signoff/clkgen.toml flow --out build/lead-flow` on that commit, met all three rows: 0.179 ns of setup slack at the slow corner, 0.091 ns of hold slack at the fast corner and 0 violations, in 1975 CPU s and 818 s of wall time on four threads.
