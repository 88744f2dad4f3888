# clkgen loop bench at the three corners

CI runs the loop bench (benches/loop.py, bench loop) at tt, slow and fast, and `make loop-corners` runs the same bench with `--both` (bench loop_both) at all three corners into build/loop-corners. The divider count, the correction sign and the power now come from ten-cycle runs with every block on transistors, started in the settling run's lock with the reference 400 ps ahead of its lead in lock, and with `--both` also 400 ps behind it (doc/notes/loop-correction-sign.md). The runs of sections 1 and 2 were made with earlier versions of the bench. In section 1 the sign came from the detector, pump and filter on transistors driven by a copy of the divider's edge, and in section 2 from two runs with every block on transistors that followed ten cycles at the zero-charge lead of that deck.

## 1. CI bench

The runs below were made with `signoff sim signoff/clkgen.toml loop --corner CORNER -j 1`, tt and fast side by side and slow after them, on bench commit ac6a798 with the cells of commit d44dba1 (the pump with its gate lines filtered at 11 kHz). The figures of the three runs are listed below. Every figure is from the schematic with estimated wire loads, and no run holds a noise source.

| Figure | Run | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Band, icp_sel | oscillator fit | 8, 10 | 4, 10 | 13, 10 |  |
| Settled frequency error (ppm) | settling | 6.51 | 5.50 | 4.09 | at most 10 |
| Settling time (us) | settling | 1.152 | 1.024 | 1.280 |  |
| Locked reference lead (ns) | settling | 0.976 | 1.007 | 0.951 |  |
| vctrl in lock (V) | settling | 0.693 | 0.656 | 0.692 |  |
| Model against transistors, phase step, nominal 120 uA (%) | settling | 13.9 | 19.0 | 7.3 | at most 20 |
| Zero-charge lead with the divider's own edge (ns) | four sweeps | 1.010 | 1.021 | 0.970 |  |
| Net charge at +400 / -400 ps (fC) | two sign runs | +431.6 / -436.6 | +374.2 / -394.0 | +495.5 / -499.9 | opposite signs |
| Incremental pump gain (uA) | two sign runs | 108.5 | 96.0 | 124.4 |  |
| Divider cycles off the commanded ratio | divider and ten-cycle | 0 of 14 | 0 of 14 | 0 of 13 | 0 |
| Power of the locked loop (mW) | ten-cycle | 21.05 | 17.26 | 25.30 | at most 90 at tt |
| Divider edges against their prediction (ps) | ten-cycle | 12.4 | 11.2 | 24.5 |  |
| CPU of the divider run, settling run, four sweeps (s) | | 183, 896, 147 | 91, 817, 137 | 256, 885, 162 |  |
| CPU of the ten-cycle run (s) | | 457 | 358 | 679 |  |
| CPU of the two sign runs (s) | | 60 + 71 | 67 + 70 | 63 + 62 |  |
| CPU and wall time of the bench (s) | | 1846, 1120 | 1564, 936 | 2145, 1187 |  |

Every row of the loop bench holds at all three corners in these runs. The model error above takes the nominal pump current of icp_sel 10; the model now takes the incremental gain of the sign runs (doc/notes/loop-model-gain.md), and the whole sign-off run on a clean clone of commit 33fd87a gave 12.4, 16.2 and 7.9 % with the band, frequency error, settling, lead, vctrl, charge, gain, count and power figures of the table unchanged to the digits given (doc/signoff_table.md and the run's bench logs; CPU 1671, 1471 and 1986 s; the prediction row was not compared). The model error at slow with the nominal current (19.0 %) lay near its limit, against 15.5 % in the slow run of doc/notes/loop-bench-cpu.md section 3, whose settling deck differs from this one only in its include paths; the cause is not found, and a run at slow with the pump's dummy follower at drive 8 gave the same figures. The count covers the divider run's commanded cycles (3 at tt and slow, 2 at fast) and the ten-cycle run's eleven: the reset count's cycle of 16 and ten cycles at the modulator's words, every block on transistors, from lock at the zero-charge lead. The sign comes from the detector and pump deck. The power is the ten-cycle run's over its last eight reference periods, and it agrees with the whole-deck sign runs of section 2 to 0.1 mW.

## 2. Whole-deck sign runs

The last runs of the sign runs with every block on transistors were made before the pump's gate line filter: at slow and fast with the bench loop_corners of that time (`python3 benches/loop.py --sign transistor`) on a checkout of commit 03bb857, and at tt in the CI bench of that time. They have not been repeated with the filtered pump.

| Figure | tt | slow | fast |
|---|---|---|---|
| Zero-charge lead with the divider's own edge (ns) | 1.008 | 1.023 | 0.968 |
| Net charge at +400 / -400 ps (fC) | +425.2 / -445.6 | +360.1 / -398.3 | +528.0 / -460.2 |
| Incremental pump gain (uA) | 115.6 | 99.7 | 133.1 |
| Divider cycles off the commanded ratio | 0 of 41 | 0 of 41 | 0 of 40 |
| Power of the locked loop (mW) | 21.1 | 17.3 | 25.3 |
| CPU of the two sign runs (s) | 1002 + 990 | 712 + 735 | 1707 + 1770 |
| CPU and wall time of the bench (s) | 3483, 1337 | 2874, 1245 | 5141, 2534 |
