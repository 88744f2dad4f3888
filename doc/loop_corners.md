# clkgen loop bench at the three corners

CI runs the loop bench (benches/loop.py, bench loop) at tt, slow and fast. Its sign runs use the detector, pump and filter on transistors driven by the divider's edge as measured on the whole deck, which cut the bench from 2900 to 5100 CPU s a corner to about 1200 to 1350 (doc/notes/loop-bench-cpu.md). `make loop-corners` runs the same bench with the sign runs on every block on transistors (bench loop_corners, `--sign transistor`) at all three corners.

## 1. CI bench

The runs below were made with `signoff sim signoff/clkgen.toml loop --corner CORNER -j 1`, one each, tt and fast side by side on commit 6261a18 and slow after them on commit 9c37647, whose bench code and cells are the same (the pump with its gate lines filtered at 11 kHz). The figures of the three runs are listed below. Every figure is from the schematic with estimated wire loads, and no run holds a noise source.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Band, icp_sel | 8, 10 | 4, 10 | 13, 10 |  |
| Settled frequency error (ppm) | 6.51 | 5.36 | 4.09 | at most 10 |
| Settling time of the settling run (us) | 1.152 | 1.024 | 1.280 |  |
| Locked reference lead, settling run (ns) | 0.976 | 1.007 | 0.951 |  |
| vctrl in lock, settling run (V) | 0.693 | 0.656 | 0.692 |  |
| Model against transistors, phase step (%) | 13.9 | 15.5 | 7.3 | at most 20 |
| Zero-charge lead with the divider's own edge (ns) | 1.010 | 1.018 | 0.970 |  |
| Net charge at +400 / -400 ps (fC) | +431.6 / -436.6 | +381.6 / -409.6 | +495.8 / -499.9 | opposite signs |
| Incremental pump gain (uA) | 108.5 | 98.9 | 124.5 |  |
| Divider cycles off the commanded ratio, divider run | 0 of 3 | 0 of 3 | 0 of 2 | 0 |
| Power of the locked loop (mW) | 21.0 | 17.3 | 25.3 | at most 90 at tt |
| CPU of the divider run, settling run, four sweeps (s) | 159, 773, 163 | 114, 837, 127 | 223, 809, 145 |  |
| CPU of the two sign runs (s) | 51 + 57 | 42 + 44 | 63 + 63 |  |
| CPU and wall time of the bench (s) | 1233, 966 | 1191, 983 | 1336, 1070 |  |

Every row of the loop bench holds at all three corners in these runs. On the detector and pump deck the divider cycles are counted in the divider run alone, its two or three commanded cycles, where the whole-deck sign runs count about 40. The power is the divider run's total over its last reference period with the idle detector and pump's draw replaced by their locked draw in the sign runs.

## 2. Whole-deck sign runs

The last runs of the sign runs with every block on transistors were made before the pump's gate line filter: at slow and fast with `signoff sim signoff/clkgen.toml loop_corners` on a checkout of commit 03bb857, and at tt in the CI bench of that time. They have not been repeated with the filtered pump.

| Figure | tt | slow | fast |
|---|---|---|---|
| Zero-charge lead with the divider's own edge (ns) | 1.008 | 1.023 | 0.968 |
| Net charge at +400 / -400 ps (fC) | +425.2 / -445.6 | +360.1 / -398.3 | +528.0 / -460.2 |
| Incremental pump gain (uA) | 115.6 | 99.7 | 133.1 |
| Divider cycles off the commanded ratio | 0 of 41 | 0 of 41 | 0 of 40 |
| Power of the locked loop (mW) | 21.1 | 17.3 | 25.3 |
| CPU of the two sign runs (s) | 1002 + 990 | 712 + 735 | 1707 + 1770 |
| CPU and wall time of the bench (s) | 3483, 1337 | 2874, 1245 | 5141, 2534 |
