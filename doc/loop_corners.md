# clkgen loop bench at the slow and fast corners

The loop bench (benches/loop.py) costs about 48 CPU minutes at slow and 86 at fast, so CI runs it at tt and `make loop-corners` runs the same bench at slow and fast (doc/notes/ci-cpu-budget.md). The runs below were made with `signoff sim signoff/clkgen.toml loop_corners --corner slow` and `--corner fast`, one each, on a checkout of commit 03bb857, whose cells, RTL and loop runs equal those of the release. Every figure is from the schematic with estimated wire loads, and no run holds a noise source.

| Figure | slow | fast | Limit |
|---|---|---|---|
| Band, icp_sel | 4, 10 | 13, 10 | |
| Settled frequency error (ppm) | 5.37 | 3.70 | at most 10 |
| Settling time of the settling run (us) | 1.02 | 1.28 | |
| Locked reference lead, settling run (ns) | 1.006 | 0.951 | |
| vctrl in lock, settling run (V) | 0.654 | 0.691 | |
| Model against transistors, phase step (%) | 15.2 | 8.3 | at most 20 |
| Zero-charge lead with the divider's own edge (ns) | 1.023 | 0.968 | |
| Net charge at +400 / -400 ps (fC) | +360.1 / -398.3 | +528.0 / -460.2 | opposite signs |
| Incremental pump gain (uA) | 99.7 | 133.1 | |
| Divider cycles off the commanded ratio | 0 of 41 | 0 of 40 | 0 |
| Power of the locked loop (mW) | 17.3 | 25.3 | |
| CPU of the divider run, settling run, sign runs (s) | 134, 1061, 712 + 735 | 275, 1177, 1707 + 1770 | |
| CPU and wall time of the bench (s) | 2874, 1245 | 5141, 2534 | |

Every row of the loop bench holds at both corners in these runs. The fast run shared the machine with the CI run for its last 20 minutes, so its CPU time is higher than a run on an idle machine.
