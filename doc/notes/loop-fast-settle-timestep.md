# Loop bench: settling run at the fast corner stops at 1.99 us

In the first whole sign-off run the settling run at the fast corner (band 12, Kvco 136 MHz/V, divider delay 276 ps) stopped at 1.987 us with "Timestep too small", the trouble being node xbias.enb, the inner node of the bias cell's enable level shifter. At tt the same deck stopped in the same way once when the largest time step was raised from 200 ps to 500 ps (loop-settle-timestep.md), and the fast corner fails at 200 ps. The node is driven by a weak, long pmos whose gate sits at vdd while the cell is on, so it is nearly floating and its charge is set by leakage. The fix is not made yet. A stronger level shifter or a keeper on enb is the likely cure, and the rows lock, lock_count and lock_sign stay pending at this corner.
