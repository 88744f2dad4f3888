# Loop bench: settling run at fast stops at 3.85 us

## Failure

The whole CI run on a clean clone of commit 173efef (8 cores, not pinned) stopped the loop bench's settling run at the fast corner at 3.8507 us with "Timestep too small", naming the node xbias.enb, so every loop row at fast gave no value and clkgen ended SIGNOFF FAIL. The run of that deck had reached lock (div 1.0 to 1.6 ns behind each reference edge) and stopped 0.65 ns after a reference edge, with the pump on. The commits since the last green run had changed the first divider cell's tail current, vco_buf's level shift, the core's base drop and the pump's bleed, so the deck's time steps differ from the earlier runs.

## What was tried

The deck that signoff wrote (band 12, Kvco 128 MHz/V) was copied five times and run by hand with ngspice on one core each, one change each, to the deck's end at 5.72 us.

| Change | Result | CPU (s) |
|---|---|---|
| none (the CI run) | stop at 3.8507 us | 709 |
| largest step 190 ps in place of 200 ps | ran to 5.72 us | 986 |
| bias instance last in the netlist | ran to 5.72 us | 1040 |
| method gear | stopped by hand at 1160 CPU s, before its end, to free the cores | |
| print step 25 ps in place of 20 ps | ran to 5.72 us | 1005 |
| largest step 150 ps | ran to 5.72 us | 997 |

## Cause

Not found. As in doc/notes/loop-fast-settle-timestep.md, the node that ngspice names does not switch there, and each of four changes to the time step sequence or the matrix order passes the point, so the stall is the solver's on one step of this deck.

## Change

The settling run's largest step is 190 ps, the smallest of the changes that passed, which leaves the deck's method and order alone. In the whole CI run of ec8f57d the settling run ran through at tt, slow and fast and every loop row was met: 2.24, 2.18 and 1.32 ppm, model error 2.81, 2.17 and 4.91 %, start 1063, 1051 and 1063 ps. The cells changed in the same commits, so these figures do not separate the step cap's effect from theirs.
