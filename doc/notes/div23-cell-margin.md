# Divider cell: clock margin of one div23_cml, schematic and extracted

## 1. Runs

The bench div23_cell clocks one div23_cml at 3.5 GHz from vco_buf with 0.5 V peak to peak differential at the cell's pins, loaded by a second div23_cml, and counts 16 cycles of qp and mop at p = 0 and at p = 1. Both rows of the cell (count errors and delay) were met at tt, slow and fast, on the schematic and on the cell extracted from the layout script of commit 4260d27. The runs were `signoff sim signoff/div23_cml.toml div23_cell --corner C -j 1 --out build/sim-cellbench`, with `--schematic` for the schematic and with a copy of the configuration that points at a GDS written from that commit's script for the extracted cell.

The table below gives the figures of those runs.

| Corner | Netlist | Clock (V pp) | Count errors | Delay at 2 (ps) | Delay at 3 (ps) | Cell current (mA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt   | schematic | 0.508 | 0 | 36.2 | 36.2 | 1.63 | 18.7 |
| slow | schematic | 0.506 | 0 | 45.3 | 45.7 | 1.60 | 16.5 |
| fast | schematic | 0.511 | 0 | 29.8 | 29.7 | 1.65 | 22.6 |
| tt   | extracted | 0.508 | 0 | 55.9 | 56.2 | 1.63 | 53.6 |
| slow | extracted | 0.506 | 0 | 68.2 | 69.0 | 1.60 | 54.3 |
| fast | extracted | 0.511 | 0 | 48.9 | 48.9 | 1.65 | 43.3 |

## 2. Margin at the slow corner

The slow corner's deck was then run by hand with a smaller tank swing or a higher clock, from the decks that `signoff sim` wrote.

The table below gives the least clock and the highest frequency at which the cell still divides without error.

| Netlist | Divides at | Fails at | Divides up to | Fails at |
|---|---|---|---|---|
| schematic | 0.35 V pp | 0.29 V pp | 5.5 GHz | not reached |
| extracted | 0.39 V pp | 0.35 V pp | 4.5 GHz | 5.0 GHz |

In every failure the cell divided by 2 where 3 was asked, and the divide-by-2 window had no error. At 0.35 V the extracted cell swallowed once in the 16 cycles and missed the rest. The switch gates then swung 0.28 V against 0.30 V in the schematic at the same pin swing. The extracted netlist holds 10.3 fF between gp and gn and 8.7 fF between qp and qn, the largest couplings between two signals.

Each of the two was cut to 1 aF in a copy of the extracted netlist, and the 0.35 V run repeated. Without the gp to gn coupling the gates swung 0.30 V and the cell divided by 3 without error, so that coupling is the cause of the lost swing margin. Without the qp to qn coupling the swallow was still missed, but the delay at 2 fell from 70 to 48 ps, near the schematic's 43 ps, so that coupling is most of what slows the extracted cell. No fix was tried here. It lies in the layout, by keeping gp apart from gn and qp apart from qn.

The lower bound on the vco_buf clock is 0.5 V, and vco_buf gave at least 0.70 V at slow in the vco bench (schematic), so the extracted cell keeps at least 0.11 V of swing and 1 GHz of frequency in hand.
