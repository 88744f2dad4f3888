# Charge pump: bleed low at ss and -40 C

## 1. Failure

At the crossing ss_cold (ss, wcs, 1.14 V and 1.425 V, -40 C) the pump bench gave a bleed of 12.79 uA at icp_sel 10 and vctrl 0.6 V, against 13 to 17 uA. The up current was 114.1 uA, so the bleed was 11.2 % of it in place of the eighth (12.5 %) that it is drawn to be. The run was `make crossings` on commit 72642cb (build/crossings/pump-ss_cold), schematic, nominal sample only.

Copies of the crossing's deck, one change each, showed that the share falls with the slow MOS corner and with cold, while the resistor, capacitor and HBT corners and the supplies leave it in place (build/cross-exp/pump).

| Deck at ss_cold | Up current (uA) | Bleed (uA) | Bleed share at vctrl 0.4 V (%) |
|---|---|---|---|
| as run | 114.10 | 12.79 | 11.20 |
| 27 C | 114.86 | 13.98 | 12.17 |
| vdd 1.2 V and vcc 1.5 V | 115.86 | 13.00 | 11.21 |
| mos_tt | 116.87 | 13.66 | 11.68 |
| res_typ | 114.11 | 12.79 | 11.20 |
| hbt_typ | 114.10 | 12.79 | 11.20 |

## 2. Cause

The bleed was built of quarter fingers 2.7 um wide and 4 um long on the gate line vbnf, while the replica and the down sources, which set vbn through the servo, use fingers 8 um wide and 4 um long. All of them run in weak inversion (vbn is 0.30 V at tt and 0.36 V at ss_cold), where a difference in threshold between two geometries sets their current ratio through an exponential in temperature. The quarter fingers had been widened from 2.0 to 2.7 um to give an eighth at tt and 27 C, and that trim holds at that point only.

The runs below are copies of the pump bench's deck at each corner (build/exp), cut to two DC sweeps at icp_sel 10 (idle and up on) at vctrl 0.4, 0.6 and 0.8 V, one change each to the cell of commit 54ed28d. The table gives the bleed's share of the up current at 0.6 V.

| Change | tt | ss_cold | slow | fast | ff_hot |
|---|---|---|---|---|---|
| none | 12.59 | 11.21 | 13.28 | 12.20 | 13.57 |
| bleed gate on vbn, not vbnf | 12.59 | 11.21 | 13.27 | 12.20 | 13.78 |
| cascode 7.5 um wide, not 0.75 um | 13.04 | 11.96 | 13.88 | 12.49 | 13.91 |
| quarter fingers 2.0 um wide | 8.92 | 7.68 | 9.46 | 8.66 | 9.85 |
| quarter fingers 8 um wide, 16 um long | 16.84 | 20.48 | 17.02 | 16.22 | 14.54 |
| three whole fingers, 8 by 4 um, in place of the base and b segments | 12.57 | 12.57 | | 12.57 | 12.38 |
| quarter fingers of four 8 by 4 um units in series | 11.63 | 11.71 | 12.04 | 11.26 | 11.58 |
| quarter fingers of four 8.5 by 4 um units in series | 12.62 | 12.77 | 13.00 | 12.26 | 12.50 |

The gate line filter leaves the share in place, and the wider cascode raises it by 0.3 to 0.8 points at every corner without closing the gap at ss_cold. A finger that differs from the replica's in width or in length moves its share with the corner, in either direction, while three whole fingers of the replica's own geometry, an eighth of the 24 up fingers, give 12.57 % at tt, ss_cold and fast alike. At tt alone the share of the 2.7 um fingers was 11.70, 12.59 and 13.53 % at -40, 27 and 125 C.

The kit's ss section changes several nmos parameters. In copies of the kit's MOS corner file, each of them was set back to its tt value in turn, with the ss_cold deck and the old cell. The share at 0.6 V was then as follows.

| Parameter set to tt | Share at 0.6 V (%) |
|---|---|
| none | 11.21 |
| dphibw (width term of the threshold) | 11.58 |
| dphibl (length term of the threshold) | 11.33 |
| dphibo, ctl, muew, dphiblw | 11.12 to 11.22 |

Of the 1.38 points between tt at 27 C and ss_cold, about 0.89 came from the cold at tt. The ss corner's 0.49 points came from its width term (0.37) and its length term (0.13) of the threshold acting on the narrow fingers.

## 3. Change

Every quarter finger of the bleed is now four nmos units in series, each 8.5 um wide and 4 um long (subcircuit cpump_quarter in cells/cpump.spice), so the bleed shares the replica's finger geometry. The segments keep their 6, 3, 6 and 3 quarter fingers, their gates and the cascode.

A stack of 8 um units carried 7.4 % less than a quarter of a whole finger (11.63 against 12.57 % at tt), and its share falls by 0.3 to 0.6 points from vctrl 0.4 to 0.8 V, where that of the single fingers held. The lower units of a stack work at a small drain voltage, which may explain it, but no run separated it. The units were widened to 8.5 um, which gives 12.62 % at tt and 0.6 V, and over the seven corners the share at 0.6 V spans 12.25 to 13.00 %, against 11.21 to 13.57 % before. At tt the shares at the four codes are 12.70, 12.65, 12.62 and 12.56 %. At tt and 0.6 V over temperature they are 12.48, 12.62 and 12.77 % at -40, 27 and 125 C.

The bleed's devices take more area. The estimate of `python3 benches/area.py --drawn div23_cml=5659.5` gives the pump 7208 um2 of MOS in place of 4621, and the block 117339 um2 in place of 110093 (the 87610 um2 of MIM are unchanged).

## 4. Results

The pump bench ran with `signoff sim benches/crossings.toml pump --corner C -j 1 --out build/pump-C` on commit a6e91f0, with 20 mismatch samples at every corner (schematic, estimated wire loads). The ss_cold run may have read the cell of its parent f27948f, which differs only in a comment. The table gives the nominal sample and the worst of the 20 samples for the seeded rows.

| Figure | tt | slow | fast | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow | Limit |
|---|---|---|---|---|---|---|---|---|
| pump_bleed (uA) | 14.957 | 15.017 | 15.051 | 14.575 | 13.660 | 15.032 | 15.033 | 13 to 17 |
| Bleed over 20 samples (uA) | 14.83 to 15.07 | 14.91 to 15.10 | 14.90 to 15.20 | 14.42 to 14.71 | 13.45 to 13.78 | 14.92 to 15.12 | 14.89 to 15.18 | |
| pump_current (uA) | 118.56 | 115.49 | 122.80 | 114.10 | 109.30 | 115.60 | 122.73 | 108 to 132 |
| pump_mismatch (%) | 0.065 | 0.062 | 0.103 | 0.063 | 0.227 | 0.068 | 0.135 | at most 3 |
| pump_mismatch_seeds, worst (%) | 1.050 | 0.821 | 1.221 | 1.331 | 1.012 | 0.812 | 1.254 | at most 3 |
| pump_mismatch_codes, worst (%) | 1.141 | 0.943 | 1.281 | 1.502 | 1.072 | 0.941 | 1.283 | at most 3 |
| bleed_share_low_pct (%) | 12.94 | 13.20 | 12.73 | 12.95 | 12.79 | 13.20 | 12.72 | |
| bleed_share_high_pct (%) | 12.55 | 12.96 | 12.11 | 12.73 | 12.41 | 12.96 | 12.10 | |
| CPU (s) | 151.9 | 137.2 | 205.0 | 158.7 | 162.3 | 133.2 | 192.0 | |

The bleed is now 0.66 uA inside its lower limit at ff_hot, where the up current is lowest (109.3 uA), and 1.57 uA or more at the other corners. An eighth of the up current there is 13.66 uA, so that corner's margin is the up current's own. The mismatch rows at tt, slow and fast equal those of the old cell to the third digit, since the bleed cancels in the difference of the up and down currents.

The detector bench's locked lead, `signoff sim signoff/clkgen.toml pfd_locked --corner tt -j 1 --out build/pfd_locked-tt`, on commit a6e91f0 gave pfd_locked_charge 3.51 % (-20 to 20 %) in 24.5 CPU s, against 3.71 % with the old cell.

The model bench's pump sweep ran alone as `signoff sim signoff/clkgen.toml pulse_corners --corner C -j 1 --out build/pulse-C` on commit a6e91f0 at tt, slow and fast. The figures before the change are those of the same bench on the old cell (note "Charge pump: zero-charge lead at slow, third attempt", section 4).

| Figure | tt before | tt after | slow before | slow after | fast before | fast after | Limit |
|---|---|---|---|---|---|---|---|
| pump_slope (%) | 7.74 | 7.89 | 12.69 | 12.71 | 6.00 | 5.98 | at most 10 |
| Zero lead at 0.4 V (ns) | 1.001 | 1.031 | 1.037 | 1.030 | 0.979 | 1.023 | |
| Zero lead at 0.6 V (ns) | 0.987 | 0.989 | 1.023 | 1.000 | 0.969 | 0.974 | |
| Zero lead at 0.8 V (ns) | 0.999 | 0.995 | 1.048 | 1.019 | 0.970 | 0.963 | |
| CPU (s) | | 551.6 | | 495.8 | | 480.6 | |

The leads follow 8 ns times the bleed's share, as before. The share now falls from 0.4 to 0.8 V, so the largest lead moved to 0.4 V at every corner. The worst slope at slow stays at 0.8 V and 0.7 ns of lead (99.6 uA against 114.1 uA static), and the change moves that row from 12.69 to 12.71 %, so it stays open. At tt the worst slope is 107.9 uA at 0.8 V and 0.7 ns against 117.18 uA static. The rise of 0.15 points there has no cause found. Over the three corners the zero-charge lead spans 0.963 to 1.031 ns (0.90 to 1.10 ns), against 0.969 to 1.048 ns before.

The same sweep ran with the new cell at ss_cold (`signoff sim benches/crossings.toml pulse_corners --corner ss_cold -j 1 --out build/pulse-ss_cold`, 516.2 CPU s) and at tt and -40 C (`signoff sim signoff/clkgen.toml pulse_corners --corner tt --at temp=-40 -j 1 --out build/pulse-tt-m40`, 479.5 CPU s), both on commit a6e91f0. The old cell, put back in the work tree for one run, gave the ss_cold column before the change (build/pulse-ss_cold-old, 482.7 CPU s). Their figures are listed below.

| Figure | ss_cold before | ss_cold after | tt at -40 C after | Limit |
|---|---|---|---|---|
| pump_slope (%) | 8.82 | 8.62 | 7.42 | at most 10 |
| Zero lead at 0.4 V (ns) | 0.870 | 1.014 | 1.018 | |
| Zero lead at 0.6 V (ns) | 0.864 | 0.991 | 0.976 | |
| Zero lead at 0.8 V (ns) | 0.879 | 1.011 | 0.986 | |

With the old cell the low bleed at ss_cold also missed pump_zero_lead_low there (0.864 ns against at least 0.90 ns), which `make crossings` does not run. The new cell meets it by 91 ps.

With the old cell, the model bench at tt and -40 C on commit fce6552 gave a least zero-charge lead of 0.910 ns and a worst slope of 7.71 % (datasheet, section 12).

The pump's noise deck of the model bench (pump_noise_deck in benches/model.py) ran alone at tt and vctrl 0.6 V with each cell, the bias cell in place (build/noise, 5.0 and 7.1 CPU s). The rms output noise current from 10 kHz to 32 MHz is given below at code 10.

| Cell | Up on (nA) | Every source off (nA) | Off, at 10 kHz (pA/rtHz) | Off, at 1 MHz (pA/rtHz) |
|---|---|---|---|---|
| old | 53.96 | 9.73 | 24.6 | 1.70 |
| new | 54.03 | 9.76 | 22.0 | 1.53 |

## 5. Status

pump_bleed is met at tt, slow, fast and the four crossings, with every other row of the pump bench, pfd_locked_charge at tt and both zero-charge lead rows at tt, slow, fast, ss_cold and tt at -40 C. pump_slope stays met at tt and fast and open at slow (12.71 %). The whole model and loop benches, which read the bleed through the pump's curves, were not run with the new cell.
