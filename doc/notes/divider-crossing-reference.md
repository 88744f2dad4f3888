# Divider: no division by 3 at ss and 125 C once the reference follows rppd

## Failure

At the crossing ss_rc_fast (ss MOS, bcs resistors and capacitors, wcs HBT, 1.14 V and 1.425 V, 125 C) the divider bench first stopped after six cycles (`make crossings` on commit 72642cb). Its fixed 50 uA reference gave the bcs loads too little swing for the first cell's stretch. The bias cell makes ib_div from voltages across rppd resistors, and its current rises where the resistors fall (56.54 uA at this crossing, 50.78 uA at tt).

The bench now takes its reference from 0.6 V across an rppd resistor (w = 0.5 um, l = 23 um), copied into ib by a current-controlled source. An operating point of that resistor alone at each corner gave the currents below, beside the bias bench's ib_div (`make crossings` for the crossings, `signoff sim signoff/clkgen.toml bias --corner fast,slow -j 1` on commit f2e72b1 for slow and fast).

| Corner | Bench reference (uA) | Bias cell ib_div (uA) |
|---|---|---|
| tt | 50.76 | 50.78 |
| slow | 45.32 | 46.14 |
| fast | 56.82 | 56.27 |
| ss_cold | 46.61 | 46.35 |
| ff_hot | 55.28 | 55.74 |
| ss_rc_fast | 55.28 | 56.54 |
| ff_rc_slow | 46.61 | 46.01 |

With that reference and nothing else changed, the whole deck at ss_rc_fast compared all 98 cycles and 44 were one input cycle short (`signoff sim benches/crossings.toml divider --corner ss_rc_fast -j 1`, commit 916ef9e, 258 CPU s). Every odd ratio divided by the even ratio below it, as with the bias cell's 56.54 uA before. The first cell never divided by 3 in the chain.

## Trace

Copies of that run's deck were cut to 80 ns and run by hand with ngspice on one core, one change each, with the chain's inner nodes written out. The bias nodes leave their preset by about 40 ns, so the ratios 19, 21 and 23 after it were read. The same deck with res_wcs and cap_wcs in place of bcs is the slow corner, and it lost the same cycles once its reference followed rppd (45.3 uA). With the fixed 50 uA that the bench held before, slow counted right. The slow corner's swing had come from the wcs resistors at a current that did not follow them.

In every failing swallow the second cell's modulus pulse m2 reached the first cell and crossed zero 128 ps after a clock edge, the program bit p0 had settled 4 ns or more before it, and the stretch output swung 0.56 V peak to peak. The first cell's modulus latch C (C = AND(Qp, mod_in)) then rose to only 0.10 to 0.12 V differential, against 0.17 V at tt, and latch E (AND(C, p)) never rose above 0.006 V, so the cell did not swallow.

The table below gives the least peak of latch C over the swallows after 42 ns, the peak of latch E where p0 is high, and the cycles counted, for each change.

| Deck, 80 ns | Change | C peak (V) | E peak (V) | Odd ratios |
|---|---|---|---|---|
| tt (60 ns) | none | 0.171 | 0.189 | right |
| ss_rc_fast | none | 0.103 | 0.006 | one short |
| ss_rc_fast | first cell's tails 1.125 times | 0.140 | 0.163 | right |
| ss_rc_fast | first cell's tails 1.25 times | 0.166 | 0.196 | right |
| ss_rc_fast | second cell's tails 1.125 times | 0.119 | 0.036 | right |
| ss_rc_fast | second cell's tails 1.25 times | 0.125 | 0.104 | right |
| ss_rc_fast | both cells' tails 1.25 times | 0.184 | 0.200 | right |
| slow | none | 0.094 | 0.000 | one short |
| slow | first cell's followers 1.5 times | 0.103 | 0.007 | one short |
| slow | first cell's tails 1.25 times | 0.183 | 0.227 | right |
| slow | second cell's tails 1.25 times | 0.136 | 0.137 | right |
| slow | clock 0.83 V pp, as vco_buf gives at ss_rc_fast | 0.187 | 0.223 | right |
| slow | fixed 50 uA reference | 0.141 | 0.154 | right |

## Cause

The first cell's latch C resolves the second cell's modulus pulse too weakly within its half clock at ss, 125 C and the wcs HBT, at the CML swing that the bias cell's current gives with the resistors. A larger tail current in the first cell, a larger modulus swing from the second cell or a larger clock each restores it, while the followers' current and the program bit's timing do not bear on it. The cell's own bench (div23_cell) holds mod_in active through a cmos2cml, so latch C there sees a settled input and not this pulse. That bench was not run with a pulsed mod_in.

## Mend

mmd now biases the first cell's tails from a line of their own at 1.25 times the unit (62.5 uA at tt), a pmos copy of pc into a diode like xmb1, with its own 150 fF. The drawn cell is unchanged. This adds 190 uA at tt. The divider bench at tt, slow, fast and the four crossings then counted 0 of 98 cycles off (datasheet crossings section 3). The drawn cell's own configuration still meets its rows at tt, slow and fast (`signoff sim signoff/div23_cml.toml div23_cell --corner tt,slow,fast -j 2`, commit d527e4b, 44.8 CPU s), as no file that it reads has changed.

Two 80 ns copies of the mended deck at ss_rc_fast then took the clock from the levels of vco_buf. The table below gives the same figures as above for the ratios 17 and 19.

| Clock at the first cell | C peak (V) | E peak (V) | Odd ratios |
|---|---|---|---|
| 0.675 V common mode, 0.5 V pp (the bench) | 0.166 | 0.196 | right |
| 0.515 V common mode, 0.5 V pp (vco_buf's lowest level, ss_cold) | 0.166 | 0.196 | right |
| 0.638 V common mode, 0.83 V pp (vco_buf at ss_rc_fast) | 0.239 | 0.276 | right |

The clock reaches the switches through the coupling capacitors, so its common mode does not move the latch.
