# Charge pump: leakage of switched-off segments

With the steering switches per segment, icp_sel 00 still showed 1.07 % mismatch at slow while code 11 showed 0.10 %. The down current was larger than the up current by a constant 0.5 uA over the whole vctrl window. A switched-off nmos segment (gate at vss) stays tied to out through its steering switch whenever dn is high, and 144 um of sg13_lv_nmos at L=4u leaks 0.57 uA at 125 C in the ss section (a single-device run at 0.6 V). The pmos segments leak 22 nA and were left as they are. Each nmos segment now has a series switch between its source devices and its steering switches, driven by its select bit, and the base segment and the replica have the same switch driven by en. The pump bench then gave 0.045 % at slow for code 00 and at most 0.17 % over every code and corner (schematic, nominal models).
