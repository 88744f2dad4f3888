# Divider: clock swing lost in the coupling capacitors

The first cell divided by 2 where 3 was asked when its input swing was 0.4 V peak to peak differential at the slow corner (cell test at 3.5 GHz, mod_in held high, p = 1). At 0.5 V it worked with little margin. The clock reaches the MOS switches through series capacitors, and the 97 fF capacitors then in place faced about 50 fF of switch gates and wiring on each side, so a third of the swing was lost before the switches. The switches of the swallow path did not steer fully, and the swallow was missed.

The coupling capacitors are now 218 fF (cap_cmim 12 um by 12 um). The same test passes at 0.36 V peak to peak at slow, and at 0.5 V the first cell divides by 3 up to 5 GHz at slow.
