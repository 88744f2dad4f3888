# Oscillator: band lost between calibration and the other temperature extreme

The first cut biased the varactor gate from a resistor chain under vcc, with no temperature coefficient. A transient of that cell at band 7 and vtune 0.6 V (typical process, 1.5 V, ib fed through a resistor) ran at 3.0421 GHz at -40 C and 3.0161 GHz at 125 C, 26 MHz lower. Two causes add up. The coil's series resistance takes Q from about 15 to 9, which alone moved the frequency by about 10 MHz (the same run with the coil's temperature coefficient set to zero drifted 16 MHz), and the varactor threshold falls about 1 mV/K, which inverts more of the channel at a fixed vtune. At a local Kvco near 210 MHz/V that is 0.12 V of vtune, on top of the search residual of half a band step plus one count. Each bench calibrates and runs at one temperature, so no single-corner row could see this.

The varactor gate bias is now one Vbe of a diode-connected npn13G2 at a constant 25 uA plus resistor offsets, so both gate biases fall about 1.1 mV/K and the varactor holds its capacitance as the threshold and the coil's Q move. The offset between the two varactor sections first rose 0.23 mV/K, because ib from the bias cell rises slightly with temperature and rppd has a positive coefficient, and the top of the band still fell 7 MHz from -40 to 125 C. A piece of rhigh (-2300 ppm/K) in that offset brought it to 3 MHz. The vco bench now checks the case at every corner: the bands that the search could keep at one extreme (within half a local step plus one 7.8 MHz count of the target at vmid) are simulated at the other, for targets every 2 MHz from 2.90 to 3.04 GHz. The same check on the final cell with its gate bias made flat again (the diode replaced by a resistor, typical process) gave 0.988 V up and 0.237 V down, outside the window both ways. The final cell gives drift_vtune_max_v = 0.775, 0.805 and 0.760 and drift_vtune_min_v = 0.428, 0.407 and 0.430 at the typical, slow and fast corners (vco bench, schematic), so vmid needs no temperature law.
