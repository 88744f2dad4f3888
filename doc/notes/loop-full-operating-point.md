# Loop-full bench: no operating point for the whole loop on transistors

The first pass of the loop-full bench (tt, band 7, detector off, 32 ns) stopped before its first time step with "Transient op failed, timestep too small". Gmin and source stepping both failed, every bias node came out as NaN, and the HBT model reported that its temperature limiting function had received NaN. The deck was the loop bench's all-transistor deck with the bias .nodeset, which is enough for the divider delay deck. Scratch trials of the operating point alone failed in the same way with the pump off, with `rshunt`, without the tank's .ic, with the program bits held static and with the modulator's undefined level at 0 V. The same deck with the detector, pump and filter replaced by a diode load on ib_cp and a source at vctrl converged.

A second attempt ramped the supplies from zero, which always gives an operating point, but the bias then had to start from its own kick. After 64 ns the oscillator had died out, the divider had not toggled and the modulator had logged no word, because the bias takes 0.55 to 0.83 us to start from en.

The loop-full bench now runs the operating point of the deck with the stand-ins first and gives every node of it to the whole deck as a .nodeset (vtune and vcp keep their .ic). The whole deck then converges by dynamic gmin stepping (scratch trial with the nodeset, then the loop-full run itself).
