# Loop bench: no operating point with the divider and buffer attached

The divider delay deck (bias, vco with coil, vco_buf, mmd and obuf at band 7, tt) stopped with "Transient op failed, timestep too small" after gmin and source stepping failed, and the bias nodes came out as NaN. The bias alone with diode loads converges, and so did the vco bench, so the cause is the starting guess rather than a fault of one cell. Changing one driver resistor from 1 kOhm to 1 Ohm was enough to lose the operating point again. The loop bench now runs an operating point of the bias with diode loads first and gives its internal nodes and vmid to every loop deck as a .nodeset (the outputs are left out, because their loads differ). The divider delay deck then converged and divided by 23 as commanded.

After the divider's revision the ten-cycle deck lost its operating point again with the bias .nodeset in place (tt, detector off), while the same deck with the mmd replaced by a diode load converged. Holding the divider's supplies at zero during the operating point did not help. The ten-cycle runs now take a .nodeset of every node from an operating point of the deck with a diode load in place of the pump and sources at vctrl in place of the detector and filter, the same remedy that the loop-full bench found, and the whole deck then converges.
