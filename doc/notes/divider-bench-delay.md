# Divider testbench: program-bit delay line filtered out div

At tt, p3 never left 0 in the divider testbench, so the warm-up ratio 24 came out as 16. The flip-flops of p2 and p3 were clocked through an RC delay (20 kOhm, 97 fF) between two kit buffers. Its time constant of 2 ns exceeded the 1.7 ns high time of div at ratio 16, so the node behind the resistor peaked at 0.59 V and the second buffer never switched. At slow the longer high time hid the fault.

The delay is now four kit delay cells (sg13g2_dlygate4sd3_1), which pass any pulse longer than their own delay. p2 and p3 change 1.7 ns after div at tt (1.3 ns at fast, 2.4 ns at slow).
