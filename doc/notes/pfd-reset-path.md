# Detector: pulses too long with the flip-flops' own reset

The first detector took up and dn from the flip-flop outputs, with a nand2 and an and2 (for en) in the reset path and no added delay. Its shortest pulse at zero offset was 409 ps at tt (pfd bench trial with the pump as load). The reset-to-output delay of sg13g2_dfrbp_1 is 220 ps at tt when its clock is high, because the reset then travels through the master latch, and the two gates added 150 ps. The reset is now one a21oi with en folded in, and the outputs are gated by the reset line, so a pulse ends as soon as the reset is asserted. The pulse then fell to 101 ps at tt and 71 ps at fast, below the 150 ps floor, so a delay is needed in the reset line after all.

The delay was first an rppd with a 3 um cap_cmim into an inv_1 that drove the four reset loads, which gave 453 ps at tt. The slow edge at the reset line and the cap made it too long and as corner-dependent as the gates. An rppd alone (0.5 um by 22 um, with its own capacitance and the gate of an inv_1) followed by an inv_4 gives 219 ps at tt, 284 ps at slow and 164 ps at fast (pfd bench, schematic). The gates set most of the spread between slow and fast, so the margin is 14 to 16 ps at either end.
