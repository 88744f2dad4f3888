# Lock detector: a free-running oscillator read as locked

The first lock detector compared the divider's edges with 2^count_window reference cycles and accepted a window within one count, locking after two such windows. In the logic bench's lock failure case (tt curves, word 2.970 GHz, pump current set to zero) the band search took band 7, whose frequency at vmid is 815 ppm above the word. With no pump the loop cannot lock, yet the sequencer reached the locked state and lock_fail never rose. A 256-cycle window slips 0.21 counts at 815 ppm, so a tolerance of one count passes any error below 3900 ppm, and it measures frequency, not lock.

In lock the bleed makes the reference lead the divider by about 1 ns, so every divider edge lands well clear of the reference edge that samples the Gray count, and a window holds exactly as many divider edges as reference cycles. The detector now asks for an exact count, in windows of 256 reference cycles of its own (no longer count_window), and six such windows in a row. A free-running oscillator slips one edge every 1/error cycles, so 1536 cycles without a slip refuse any error above 650 ppm. After the change the same case raised lock_fail 20.3 us after the loop closed, with the loop held open, and every lock case of the bench still locked (27.9 us from enable at tt). Loss of lock is two windows in a row that are not exact.
