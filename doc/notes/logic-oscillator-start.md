# Band search: first count cut short by the oscillator start

After the logic bench's plant was changed to start the oscillator 0.5 us after the bias is up (2.5 us after bias_en), every word that needs band 9 to 15 ended in band 8 at all three corners, and lock followed at vctrl near 0.27 V or not at all. The bias wait is 256 reference cycles (2.05 us) and the first count started 13 cycles later, so the oscillator ran for only about 83 % of the first window. Band 8 therefore read too slow, the search cleared its top bit, and the four steps ended at band 7 with the fifth count at band 8, which was kept as the nearer of the two.

The search now starts by waiting for the first divider edge, for at most one count window, and then waits settle_wait cycles before its first count. A whole window with no edge is a dead oscillator and raises cal_fail. With this change every boundary case of the bench took the band on either side of its boundary, and the dead oscillator case still raised cal_fail with the loop held open.
