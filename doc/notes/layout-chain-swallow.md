# Divider layout: first cell never swallowed in the chain

## Failure

The first extracted layout missed every odd ratio by one in the divider bench at tt (`signoff sim signoff/clkgen.toml divider --corner tt -j 1`, the chain with both CML cells extracted). It gave 44 ratio errors in 98 cycles. Every even ratio was right and every odd ratio came out one lower, so the first cell divided by 2 wherever its program bit asked for 3. The bench of one cell (div23_cell) passed on the same layout at tt, with a delay of 48.5 ps.

## What was tried

That layout placed the latches in the order E, A, B, followers, C, D, stretch, and ran Metal4 vss shields on both sides of each clock line. Its extraction held 57 fF on gp and on gn and 41 fF on cn, against estimates of 10 and 5 fF in the schematic. The table below gives the divider bench at tt for each layout that was run.

| Layout | Latch order | Clock lines | gp, gn (fF) | cn (fF) | Ratio errors |
|---|---|---|---|---|---|
| first | E A B F C D S | shielded, 0.5 um pitch | 57, 58 | 41 | 44 |
| first without shields | E A B F C D S | side by side, 1 um apart | 22, 23 | 41 | 44 |
| second | S D C E A B F | side by side, 1 um apart | 22, 23 | 13 | 0 |
| third | S D C E A B F | side by side, 3 um apart | 16, 19 | 10 | 0 |

Removing the shields alone did not help, so the clock lines' load was not the cause. The new order keeps every latch next to the latches it drives except for qn. It cut cn from 41 to 13 fF, and moved ep from 17 to 15 fF, cp from 10 to 14 fF, qp from 15 to 20 fF and qn from 17 to 22 fF. cn is the output of latch C that latch E reads to set the swallow, and in the first order it crossed five latches. A copy of the second layout's netlist with 28 fF more from cn to vss, so 41 fF in all, still divided without error (0 of 98), so the load of cn alone is not the cause. The first order also coupled cn to ep (5.6 fF) and to qn (6.5 fF). The same two capacitors added to the second layout's netlist still gave 0 errors of 98, so those couplings alone are not the cause either. The order fixed the failure, but which of the nets that it changed was the cause is not found.

Every run above is `signoff sim signoff/clkgen.toml divider --corner tt -j 1` on a copy of the project with that layout's netlist, at 570 to 770 CPU s each. The first three layouts ran with self-heating on, because Magic's netlist had lost selft=0 (doc/notes/layout-self-heating.md). The second layout gave 0 errors both with and without it, so self-heating is not the cause.

## Fix

The latches are placed in the order stretch, D, C, E, A, B, followers (layout/div23_cml.py). The one-cell bench did not see this failure, because it holds the program bit and mod_in still and never runs the cell in the chain.
