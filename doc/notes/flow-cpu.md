# Flow: detailed router CPU

The flow bench takes most of its CPU in the detailed router. Three trials aimed to cut it while the setup, hold and route rows stay met. The third, a Metal2 layer adjustment for global routing, met the rows and made the router's first iteration 39 % cheaper side by side. It was then taken into the configuration (flow/pre_global_route.tcl, read before global routing so that placement stays as it was), and its first whole bench run is the CI run recorded in section Landed below. The trials were run on commit 7333021, whose RTL differs from 45b9e3e in comments only, on a machine loaded by other runs, so CPU seconds compare only roughly between runs. Violation counts and iteration counts do not move with the load, and the detailed router gave the same counts on one thread as on four.

## Reference run

The reference is the bench run of 45b9e3e, `FLOW_CORES=4 signoff sim signoff/clkgen.toml flow`, which took 1975 CPU s and 818 s of wall time. The router's first iteration left 2821 violations, and six more iterations brought them to 0. Global routing put 164 mm of wire on Metal2, 146 mm on Metal3 and 10 mm on Metal4.

| Step (from its log)  | CPU (s) |
|----------------------|--------:|
| Synthesis            |     157 |
| Floorplan            |      28 |
| Placement            |     123 |
| Clock tree           |      62 |
| Global route         |     206 |
| Detailed route       |    1379 |
| Fill and report      |      42 |

| Iteration | Violations left | Router CPU (min:s) |
|-----------|----------------:|-------------------:|
| 0         |            2821 |               7:01 |
| 1         |             722 |               6:12 |
| 2         |             622 |               5:29 |
| 3         |               4 |               2:10 |
| 4, 5      |               1 |               0:00 |
| 6         |               0 |               0:56 |

The DRC file after iteration 1 (the same global route rerun on one thread, stopped after that iteration) held 722 markers, all but 8 on Metal2: 411 spacing, 302 shorts and one off grid. 303 of them name a single net. Each of the first 150, all spacing, lay within one small cell (xnor2, a221oi, o21ai, nand2 the most), and the one looked at in the routed DEF, on net2612, sits at a jog of Metal2 in its wrong direction. Metal2 has a minimum area of 0.144 um2, so a lone via pad on it must be stretched to 0.72 um. The markers lay in 110 of the 144 router clips of 50.4 um. In the router's schedule (OpenROAD source, the detailed router's strategy table) iterations 0 to 2 rip up every net of a clip that holds a marker, so their cost stays near that of iteration 0 while the markers are spread this way.

## Trials

| Trial | Setting                                       | Iteration 0 | Iteration 1 | Iteration 2 | Iterations | Router CPU (s) | Setup (ns) | Hold (ns) | Route | Die (um) |
|-------|-----------------------------------------------|------------:|------------:|------------:|-----------:|---------------:|-----------:|----------:|------:|---------:|
| ref   | committed                                      |        2821 |         722 |         622 |          7 |           1379 |      0.179 |     0.091 |     0 |    601.3 |
| 1     | CORE_UTILIZATION 35, PLACE_DENSITY 0.55       |        2508 |  stopped    |             |            | 601 (it. 0)    |            |           |       |    677.2 |
| 2     | Metal2 adjustment 0.6, the others 0.3          |        2029 |         359 |  stopped    |            |                |            |           |       |    601.3 |
| 3     | Metal2 adjustment 0.8, the others 0.3          |        1615 |         201 |         103 |          5 |           1311 |      0.214 |     0.091 |     0 |    601.3 |

Trial 1 ran the whole flow on two threads with both settings on the make command line. The cells' padded utilisation fell from 64 % to 50 %, but the first iteration left only 11 % fewer violations and took 10 min 1 s of CPU. Global routing's repair also ended 0.20 ns worse in its own setup estimate (-0.89 against -0.69 ns, wire 518 mm against 496 mm). It was stopped in iteration 1.

Trials 2 and 3 reran global and detailed routing from the reference run's clock-tree database, with the layer adjustment set in PRE_GLOBAL_ROUTE_TCL, so that placement stayed the same. fastroute.tcl is sourced at the floorplan, and the placer's congestion estimate reads it, so a change there would have moved the placement as well. Trial 2 ran on one thread just after a rerun of the reference's detailed route on one thread. Its iteration 0 took 9 min 2 s against 9 min 1 s, and its iteration 1 8 min 12 s against 9 min 46 s, and it was stopped in iteration 2. Moving wires off Metal2 removed most of the shorts (769 to 110 on Metal2 in iteration 0 of trial 3) but left the spacing markers inside the cells (850 to 566).

Trial 3 ran on two threads and was finished through fill and the final report, then timed with flow/timing.tcl at both corners. Its wires went 98 mm on Metal2, 145 mm on Metal3 and 73 mm on Metal4, with 74,343 vias against 71,451. All three rows were met: 0.214 ns of setup slack at the slow corner, 0.091 ns of hold slack at the fast corner, 0 violations, 72 crossings all bounded and 166,575 um2 of cells against 166,448. The router took 1311 CPU s against 1379 and global routing 302 against 206, so routing as a whole took no less CPU between these two runs at different loads. It spent 19 min 57 s in the router's iterations against 21 min 52 s, and iterations 2 and later 5 min 52 s against 8 min 35 s.

## Side by side

Detailed routing alone was then rerun from the global routes of the reference and of trial 3, one thread each, at the same time. Trial 3's iteration 0 took 6 min 50 s of CPU against 11 min 16 s for the reference, 39 % less, and its iteration 1 6 min 29 s against 8 min 59 s. Trial 3 was clean after 18 min 9 s in the router's iterations and 1200 CPU s for the whole step. The reference had spent 20 min 15 s on its first two iterations, with 722 violations left, when it was stopped. So the Metal2 adjustment does make iteration 0 cheaper, and the cross-run comparison above, made at different loads, hid it.

## Open

Iterations 0 and 1 are full passes in every trial, so a cut to about 1000 CPU s for the whole flow needs iteration 0 to leave its markers in a few clips. None of the settings tried came near that. The Metal2 adjustment of trial 3 met the rows, cut iteration 0 by 39 % side by side and shortened the router's tail, so it is the candidate: set_global_routing_layer_adjustment Metal2 0.8 and Metal3-Metal5 0.3 in a PRE_GLOBAL_ROUTE_TCL, with fastroute.tcl unchanged. It is now committed in flow/pre_global_route.tcl. Trial 3 moved the setup slack at the slow corner from 0.179 to 0.214 ns. The one-site padding and the detailed router's options that ORFS exposes (via-in-pin layers, seed, access points) were not tried.

## Landed

The first whole bench runs with the adjustment are those of the whole CI runs on clean clones of commits 5b1f815 and d8e8de4 (CI: CPU budget of the whole sign-off, section Fourth round of cuts), on two threads beside the other benches. In the run of d8e8de4 the router left 1615, 201, 103, 1 and 0 violations, as in trial 3, and the bench printed 0.214 ns of setup slack at slow, 0.091 ns of hold slack at fast, 0 violations and 166,574.6 um2 of cells. The detailed route took 1162 CPU s against 2220 s in the CI run of f71575e, global routing 243 s against 280 s, and the whole bench 1999 CPU s and 1815 s of wall time against 3072 s and 2418 s.
