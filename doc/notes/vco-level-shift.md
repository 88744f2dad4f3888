# Oscillator: clock level shift over temperature and supply

## 1. Problem

The clock common mode from vco_buf is an emitter-follower level, one Vbe below the tank's common mode (vcc). It rises by about 1 mV/K and follows vcc one for one, so it spans 0.32 V over the ranges of the specification, against the 0.25 V window of the row vco_clock_cm (0.55 to 0.8 V). With the Nx=10 followers (Oscillator: clock common mode at ss and -40 C) it was 0.563 V at ss_cold and 0.883 V at ff, bcs HBT, 125 C and vcc 1.575 V. The aim was 0.57 to 0.78 V at every combination of process, -40 to 125 C and vcc 1.425 to 1.575 V, with the differential swing at least 0.5 V, the buffer's current near its former 2.4 mA at tt and the tank's load unchanged.

## 2. Design

Each follower's emitter (ep, en) keeps its 1 mA sink and reaches the output through a shift resistor of about 5 kOhm (rppd), bypassed for the clock by 2 pF of cap_cmim. Two currents flow in each shift resistor:

- a pull-down from an nmos mirror (xm4, xm5) of a replica branch, a diode-connected npn13G2 (xq3), about 29 kOhm of rppd and an nmos diode (xm3) in series from vcc,
- a fixed pull-up from a pmos mirror (xmu2, xmu3) of the buffer's own 50 uA reference.

The replica current is (vcc - Vbe - Vgs) / R, which grows by about 2.5 mV/K and with vcc. Its copy in the shift resistor lowers the output by about 0.7 (vcc - Vbe - Vgs), and the pull-up raises it by a constant. The output then follows vcc by about 0.4 and hardly moves with temperature. The shift and replica resistors are of the same rppd, so the resistor corner cancels. The pull-up is a copy of ib, which the bias cell makes as a voltage across rppd, so its drop in the shift resistor does not move with the resistor corner either.

The replica takes its supply through a pmos switch (xms) on the pull-up's gate line. Without it, the replica and its copies drew 79 to 264 uA from vcc with ib at 0 (DC, ss_cold to ff_hot_high), since the replica needs no reference. With it, the buffer draws 0.002 uA at ss_cold, 0.18 uA at tt and 22.4 uA at ff_hot_high with ib at 0, against 0.001, 0.06 and 8.4 uA before the level shift. The switch drops 5 to 17 mV.

The table below gives the currents of the cell at its DC operating point, with the bases at vcc less 10 mV and ib at 50 uA (build/exp in the work tree, schematic, commit 63c943d, whose cell differs from the final one only in its 1 pF bypass capacitors).

| Corner | Replica (uA) | Pull-down, each side (uA) | Pull-up, each side (uA) | Output (V) | Supply (mA) | Supply before (mA) |
|---|---|---|---|---|---|---|
| ss_cold | 8.3 | 40.2 | 64.1 | 0.674 | 2.507 | 2.363 |
| tt | 15.8 | 74.2 | 68.1 | 0.666 | 2.652 | 2.430 |
| ff_hot_high | 26.2 | 119.5 | 71.6 | 0.669 | 2.806 | 2.482 |
| ff_cold_low | 11.9 | 57.4 | 69.7 | 0.621 | 2.567 | |
| ss_hot_high | 20.8 | 95.0 | 66.9 | 0.722 | 2.708 | |

## 3. Trials

Each trial ran band 0 at vtune 0.85 V and band 9 at vtune 0.30 V alone, with the bias cell's operating point, the run's cells of commit 87357b1 and only vco_buf replaced (build/exp, schematic with estimated wire loads, about 2 CPU s a deck). The MOS and HBT corners move together, as in the crossings, unless a corner is named otherwise.

1. Replica with a small nmos diode (1 um wide, 2 to 4 um long), mirrored 1:1, no pull-up. The shift current at ff_hot_high was only 3.6 to 4.3 times that at ss_cold, because most of the replica's drop sat on the nmos diode in strong inversion, which falls with temperature. The cold end fell to 0.551 to 0.560 V and the hot end stayed at 0.83 to 0.87 V.
2. The same with a pull-up. The mirror ratios had been set by finger count, but the kit's w is the total width of all fingers, so the pull-down came out 1:1 instead of 9:1 and the pull-up 1:1 instead of 2:3. The level rose to 0.705 V at ss_cold and 0.953 V at ff_hot_high.
3. Wide nmos diode (4 um a finger, 1 um long), replica 18.7 kOhm mirrored 1:4, shift 3.4 kOhm. The level held 0.627 to 0.743 V at tt, ss_cold, ff_rc_slow and the three corners of section 5, but the buffer drew 3.11 mA at ff_hot_high against 2.67 mA.
4. Shift 5 kOhm and replica 29 kOhm, which cut the pull-down current by a third for the same shift, with the pull-up set so the level is centred, and the switch of section 2. The short bench met every row at all ten corners of section 5 (commit 63c943d). The drawn divider cell's bench, however, counted 19 of 32 cycles off at ss_rc_fast, where its clock fell from 0.511 to 0.465 V. That bench drives the buffer from a fixed tank swing of 0.13 V a side, and the 1 pF bypass capacitor lost 9 % of the clock to the 0.1 pF of the output node. In copies of the bench's deck at ss_rc_fast (build/divexp, 13 to 15 CPU s each), the former buffer at 0.1175 V a side gave 0.462 V and 24 cycles off, and the new one at 0.14 V a side gave 0.500 V and none. The cell alone therefore needs about 0.47 V at ss_rc_fast, whichever buffer drives it.
5. Bypass capacitors of 2 pF. The bench's clock at ss_rc_fast became 0.486 V, and the cell counted no cycle off there or at ff_hot (0.487 V) in the copied decks. This is the cell.

## 4. Figures

The table gives the clock common mode (V) of band 0 and band 9, with the Nx=10 followers alone (commit 87357b1) and with the level shift (commit 63c943d), from the runs of section 3. The corners that section 5 does not name are ff_cold_low with wcs HBT (ff, wcs HBT, typical passives, 1.14 and 1.425 V, -40 C), ss_hot_high with bcs HBT (ss, bcs HBT, typical passives, 1.26 and 1.575 V, 125 C) and tt at the two ends of temperature and vcc.

| Corner | Followers, band 0 | Followers, band 9 | Shifted, band 0 | Shifted, band 9 |
|---|---|---|---|---|
| ss_cold | 0.565 | 0.562 | 0.668 | 0.664 |
| ff_hot_high | 0.883 | 0.881 | 0.702 | 0.700 |
| ff_cold_low | 0.576 | 0.573 | 0.638 | 0.633 |
| ss_hot_high | 0.866 | 0.864 | 0.735 | 0.733 |
| ff_cold_low, wcs HBT | 0.563 | 0.560 | 0.635 | 0.630 |
| ss_hot_high, bcs HBT | 0.887 | 0.885 | 0.740 | 0.737 |
| tt | 0.705 | 0.703 | 0.680 | 0.677 |
| tt, -40 C, 1.425 V | 0.570 | 0.567 | 0.654 | 0.648 |
| tt, 125 C, 1.575 V | 0.877 | 0.876 | 0.715 | 0.713 |

The level lies between 0.630 and 0.740 V at every point, 80 mV over the lower limit and 60 mV under the upper one. The shift moved the MOS corner's weight against temperature, so the ends are now the fast MOS at -40 C and low vcc, and the slow MOS at 125 C and high vcc. With the 1 pF bypass capacitors of those runs the differential swing was 3 to 5 % lower, because the bypass capacitor and the loads divide it, and the frequencies moved by at most 0.2 MHz.

## 5. Runs

The short bench and the drawn divider cell's bench ran on commit ac0de45 at tt, slow, fast, the four crossings and the three corners of benches/crossings_level.toml (ff_hot_high, ff_cold_low and ss_hot_high), one run at a time on one core, schematic with estimated wire loads and the divider cell extracted. The commands, every figure and each run's CPU are in the datasheet's crossings section (section 3, the oscillator's tables). Every row was met. The table below gives the buffer's figures at the ends.

| Corner | Common mode (V) | Swing in range (V) | Buffer current (mA) | Phase noise at 1 MHz (dBc/Hz) | Divider cell, cycles off |
|---|---|---|---|---|---|
| tt | 0.679 | 0.961 | 2.624 | -114.78 | 0 |
| slow | 0.666 | 0.686 | 2.356 | -111.03 | 0 |
| ss_cold | 0.666 | 1.030 | 2.276 | -113.99 | 0 |
| ff_hot_high | 0.701 | 0.882 | 3.009 | -113.72 | 0 |
| ff_cold_low | 0.635 | 1.111 | 2.523 | -116.12 | 0 |
| ss_hot_high | 0.734 | 0.775 | 2.696 | -112.45 | 0 |

Before the level shift (commit 87357b1) ff_hot_high gave 0.882 V, 2.677 mA and -113.72 dBc/Hz on the same bench.

## 6. Limits

The buffer draws 9 % more at tt (2.62 against 2.40 mA) and 12 % more at ff_hot_high. With ib at 0 it draws up to 22 uA at ff_hot_high through the leakage of its mirrors and the switch, against 8 uA before. The two bypass capacitors take 2900 um2 of MIM, which raises the cell's area estimate from 1400 to 5900 um2. The model has no bottom-plate capacitance for cap_cmim, so a drawn cell will lose a little more swing. The shift resistor and its bypass capacitor settle the level with a time constant near 10 ns, short against the bias start. The corners of section 4 cover the ends of each range but not every MOS, HBT and passive combination.

