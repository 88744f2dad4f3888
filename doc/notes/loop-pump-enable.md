# Loop bench: net charge of the wrong sign in the first ten-cycle run

The first ten-cycle run on transistors (tt, band 7) enabled the detector and the pump together, 5 ns before the first of the ten cycles. The net charge was -606 fC at the leading offset and +840 fC at the lagging one, the opposite of the right sign. The charge of each cycle climbed from -164 fC to +100 fC across the run while the reference lead stayed between 0.7 and 1.7 ns, and vctrl swung by 60 mV, so the cycles measured the pump coming out of its off state rather than its correction. The pump is now enabled from the operating point in both loop runs, and only the detector's en is switched, which holds both flip-flops in reset until the first compared cycle.
