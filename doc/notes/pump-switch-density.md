# Charge pump: switch drop at codes other than 10

The first pump had one pair of steering switches for all segments, sized for 24 fingers, while the replica's switch was sized for its 12 fingers. At icp_sel 00 the main switch then carried half the replica's current density and dropped about half as much, so the pmos sources of the replica and of the output branch saw different drain voltages. The pump bench gave mismatch_sel0_pct of 1.36 % at tt and 2.03 % at slow (schematic), against 0.2 % at code 10. Each segment now has its own pair of steering switches, scaled with its fingers like the replica's, so every switch runs at the same current density. The rerun gave 0.24 % at tt and 1.07 % at slow for code 00, and the rest of that was leakage (pump-off-segment-leakage).
