# Loop bench: divider delay run at the slow corner gives too few edges

In the first whole sign-off run the loop bench stopped at the slow corner before its settling run, with "divider gave fewer than two edges after start-up". The divider delay deck (bias, vco with coil at band 3, vco_buf, mmd and obuf, 22 ns) shows a clean clock from vco_buf, 0.70 V peak to peak differential at a common mode of 0.648 V, but div stays high from about 8 to 13 ns and low from about 15 to 22 ns. That is a period near 15 ns where the commanded ratio at 2.96 GHz gives 7.8 ns, so either the chain divides by about twice the ratio in this start-up or it needs longer than the run to settle. The divider bench alone passes at the slow corner with a 3.5 GHz clock. The cause is not found yet, and the rows lock, lock_count and lock_sign stay pending at this corner.
