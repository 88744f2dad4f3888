# Lock detector: late samples, a skewed sampling edge and a slip between windows

## Cause

The lock detector counted divider edges over windows of 256 reference cycles, each window starting on the sample that ended the last, and declared loss after two inexact windows in a row. One sample read one edge late at a window boundary makes that window 255 and the next 257, so locked fell. The logic bench case lock_late_sample forces this and shows the drop on the RTL of commit 7e1ee0c.

The case divider_edge_sweep locks at 2.970 GHz on the tt curves and then delays the plant against the RTL in 16 steps of 0.5 ns, three windows a step. This moves the divider edge across a whole reference period, as a clock tree of that delay would. In HK mode the modulator spreads the divider edge over 1.2 to 1.4 ns, and a sampling edge inside that spread catches the divider edge in some cycles and misses it in others. The RTL of 7e1ee0c samples on the rising edge and lost lock at the 7.5 ns step, where the edges arrived 7.75 to 9.10 ns after the rising edge. The first change sampled on the falling edge and started each window on a fresh sample after the one that ended the last. It lost lock at the 3.5 ns step instead, where the edges arrived 3.89 to 5.09 ns after the rising edge. So the loss follows the sampling edge. A scratch copy of the case, not kept, held 20 windows at each offset. It read 7 of 14 windows one count off at the 3.0 ns step with the falling edge, and 9 of 16 at the 7.0 ns step on 7e1ee0c.

The fresh start sample also loses slips. A slip of a free-running oscillator that falls between the sample that ends one window and the one that starts the next is counted in no window, and with the modulator's spread that happens for a good share of slips. The case lock_refused_near_word holds band 8 or band 4 with no pump current 700 to 800 ppm from the word, where six exact windows must never occur. With the fresh start sample, the falling-edge detector read 2 of its 3 words as locked, and so did a detector that also counted on the rising edge. The RTL of 7e1ee0c read none as locked. A scratch run over bands 4, 8 and 12 at +-700 and +-800 ppm, not kept, gave 3 of 12 locked with the fresh start sample on the falling edge, 6 of 12 with both edges and 0 of 12 on 7e1ee0c.

## Fix

The count is sampled on the falling edge, which in lock lies 2.3 ns or more from every divider edge. Each window again starts on the sample that ended the last, so every slip is counted in some window and the bound of 650 ppm ("Lock detector: a free-running oscillator read as locked") stands. A late sample, or a sampling edge inside the spread, puts each sample at most one edge late. Two inexact windows in a row then always hold exactly 512 edges together, while a drifting oscillator gives errors of one sign. Loss now needs two inexact windows in a row whose pair is also inexact. This adds one 18-bit register, the start of the previous window.

With this change the case lock_late_sample read 255, 257 for one late boundary sample and 255, 256, 257 for two in a row, and locked stayed set. The sweep held locked at all 16 offsets, and all three words of lock_refused_near_word raised lock_fail without lock. Without the pair rule, the late sample dropped locked again. The sweep with the falling edge and no pair rule held at every offset in its three windows a step, so the sweep alone does not prove the pair rule.

## Runs

Every run is `python3 benches/logic.py --testcase CASE` on the RTL in Icarus around the phase-domain plant and the tt tuning curves (model/curves). These are model figures, with no circuit simulated. The sweep runs on 7e1ee0c and on the falling-edge variant use the bench of commit 3bd1bad, and every other run uses the bench of commit 26c7824. The fresh-start-sample variants are the RTL of 3bd1bad, which counts on both edges. The falling-edge variant ties its rising-edge count input to the falling-edge count. The variant without the pair rule is the RTL of 26c7824 with pair_match tied low.
