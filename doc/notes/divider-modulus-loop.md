# Divider: modulus path from the third cell arrives too late at the slow corner

At the slow corner the divider gave one output edge and then stopped (divider testbench, 40 ns at slow). The second cell never raised its modulus output. The third cell was clocked by the rising edge of the second cell's output, and its modulus pulse returned through cml2cmos (370 ps at slow), the third cell's slave latch and output gate (280 ps) and cmos2cml (100 ps), 752 ps in all. The second cell samples that pulse at its next clock edge with its output high, 787 ps after the edge that clocked the third cell, so the pulse arrived 35 ps before the sampling edge, inside the latch's setup window, and was never taken.

Clocking the third cell from the complement of the second cell's master latch gave the slow corner 0.6 ns of setup, but left 108 ps of hold at fast, where the same path takes only 0.42 ns. The third cell is now clocked by the falling edge of the second cell's output. The pulse is then taken one third-cell clock after it starts, with 347 ps of setup and 700 ps of hold at slow and 670 ps and 417 ps at fast (120 ns runs of the divider testbench that record the cell clocks). The ratio is unchanged by this, because each cell still swallows exactly once in every output cycle, and the divider testbench counted every commanded cycle correctly at tt, slow and fast.
