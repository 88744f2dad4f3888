# Loop-full bench: anchor divider edge excluded

With the operating point found, the divider starts counting about 1.4 ns into the run, and the first cycle with a modulator ratio begins at 9.45 ns (tt, band 7, detector-off pass of 32 ns). The bench looked for the anchor edge only after 10 ns, a bound chosen for the earlier deck with ramped supplies, so it found two edges with ratios where three are needed and stopped with "fewer than 3 divider edges with commanded ratios". The bound is now 5 ns, after the reset count of 16 has begun and before the first modulator cycle, and the anchor is the edge at 9.45 ns.
