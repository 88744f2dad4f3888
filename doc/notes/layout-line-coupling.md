# Divider layout: coupling between complementary lines

## Failure

The extracted cell of the second layout lost clock margin and speed against the schematic in the bench of one cell (doc/notes/div23-cell-margin.md). Those runs found the 10.3 fF between the clock lines gp and gn to be the cause of the lost swing, and the 8.7 fF between qp and qn to be most of the extra delay.

## Fix

The clock lines ran side by side 1 um apart over 131 um, and qp and qn ran on adjacent tracks 0.5 um apart over four latches. The clock lines are now 3 um apart, with the tail row moved down by 1 um to keep the channel clear, and qn runs 1.5 um above qp with no track of another net between them over that length. The table below gives the couplings and the total capacitance of each line in Magic's extraction (capacitance only) before and after.

| Net or pair | Second layout (fF) | Third layout (fF) |
|---|---|---|
| gp to gn | 10.3 | 4.2 |
| qp to qn | 8.7 | 2.7 |
| gp, total | 21.6 | 16.4 |
| gn, total | 22.5 | 19.2 |
| qp, total | 19.8 | 14.0 |
| qn, total | 21.7 | 13.5 |
| Wiring of the cell | 291 | 278 |

The clock lines were also tried 2 um apart (5.5 fF between them). Beyond 3 um the coupling falls slowly, because the rest comes from the gate stubs of gn that cross gp. The margin runs of the one-cell bench were not repeated on the third layout.
