# Oscillator: noise of the varactor gate bias and the tail mirror line

The varactor gate bias was decoupled by 0.6 pF on each section's node, so its corner lay near 2 MHz, and the tail mirror's gate line had no filter. A dc .noise run of the varactor drive (vt less the mean of the four gates, band 7, vtune 0.6 V, tt, schematic) through the local Kvco of 133 MHz/V gave -106.3 dBc/Hz at 1 MHz from the gate bias network and -117.0 dBc/Hz from the tail reference, which also feeds the gate bias current. Each of the two gate bias lines and the mirror's gate line now has 125 kOhm of rppd in series and 20 pF of cap_cmim to ground. An AC run of that RC places the corner at 62 kHz at tt, 51 kHz at slow and 78 kHz at fast, and the mirror's gate capacitance lowers the tail line's corner further. The same noise run then gives -130.0 and -151.8 dBc/Hz at 1 MHz. The tail devices are now 1 um long (about eight times the minimum) for their flicker noise.

The filters carry no dc current, so the bias points and the tuning curves do not move, but they settle with a time constant of about 2.5 us at tt and 3.1 us at slow (calculated from R and C, not simulated from a cold start). A band search that starts before about five time constants have passed, 16 us at slow, sees vg1 and vg2 still rising.
