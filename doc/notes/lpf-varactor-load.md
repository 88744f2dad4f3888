# Loop filter: third pole without the varactor load

The first filter (C1 2.36 pF, R2 9.78 kOhm, C2 113.8 pF, R3 52.8 kOhm, C3 0.60 pF) placed its third pole at 5 MHz with C3 alone. The oscillator's vtune input is a load of its own, the varactor network behind the 10 kOhm feed xrt, and the varactor node vt behind that feed is what tunes. An AC run of the filter with the oscillator's vtune input at tt gives the load at vt below, so R3 saw 2.4 pF rather than 0.6 pF and the feed added a pole of its own. With the transfer from pump current to vt, Icp 120 uA, Kvco 106 MHz/V and N 23.2, the first filter kept 38 to 51 deg at nominal R and C (model, analytic network with the loads below), and 24 deg at the worst band once the sequencer's pump table and R and C at +10 % were applied.

The load at vt (capacitance at 1 MHz) and the filter's third pole with it are listed below. The runs are a scratch AC deck of lpf with the vco, its coil and the bias cell at each corner (one thread, 1.7 to 3.2 CPU s a corner), vtune held by a 1 MH choke and driven by an AC current into vcp. The third pole is that of the drawn filter fitted to each run (model/filter.py, third_pole_hz).

| vtune (V) | 0.30 | 0.45 | 0.60 | 0.75 | 0.85 |
|---|---|---|---|---|---|
| Load at tt (pF) | 1.75 | 1.48 | 1.13 | 0.97 | 0.69 |
| Load at slow (pF) | 1.60 | 1.21 | 1.02 | 0.72 | 0.56 |
| Load at fast (pF) | 1.85 | 1.73 | 1.25 | 1.11 | 0.99 |
| Third pole at tt (MHz) | 13.8 | 14.8 | 16.9 | 18.3 | 22.2 |
| Third pole at slow (MHz) | 12.1 | 13.9 | 15.6 | 18.9 | 22.2 |
| Third pole at fast (MHz) | 16.3 | 16.7 | 19.0 | 20.1 | 21.4 |

## 1. Sizing

The filter is centred on the transfer to vt. The zero and the C1 pole sit a factor of 7 either side of 0.90 MHz at Icp Kvco / N = 660 A Hz/V, which sets C1 + C2 = Icp Kvco ratio / (N wc^2) = 144.5 pF. R3 and C3 were then chosen by a grid search over the ratio (6 to 8), the centre (0.80 to 0.94 MHz), R3 (0.5 to 12 kOhm) and C3 (0.2 to 1.5 pF), with at most 150 pF of MIM, for the largest worst phase margin over every band, every vtune sample of the tuning tables of the three corners, the loads above and the kit's R and C at each corner, while the reference spur of a 1 ns up pulse stays near -65 dBc. A smaller R3 buys phase and costs spur, and 4 kOhm with 0.80 pF keeps both.

| Element | Drawn | Value at tt | Reason |
|---|---|---|---|
| C1 | cap_cmim 31.35 x 31.35 um, m=2 | 2.96 pF | (C1 + C2)/49, pole at 7 fc |
| R2 | rppd 1 x 33.8 um | 8.75 kOhm | zero at fc/7 |
| C2 | cap_cmim 30 x 30 um, m=105 | 142.3 pF | sets the loop gain at fc |
| R3 | rppd 1 x 15.3 um | 4.00 kOhm | third pole with C3 and the load |
| C3 | cap_cmim 23.1 x 23.1 um | 0.80 pF | with R3, -65 dBc reference spur |
| MIM in all | | 146.0 pF | limit 150 pF |

Lowering xrt was tried in the same search. At 5 kOhm the best worst-band margin rose by less than 0.5 deg at the same spur, because the feed's own pole also filters the spur that R3 and C3 must otherwise remove. xrt stays at 10 kOhm.

## 2. Phase margin

The table below gives the worst phase margin over every band and every vtune sample, computed by the model (model/loop.py) from the AC runs of each corner, the committed tuning tables (model/curves) and the nominal pump currents. The pump currents are first-cut values (60, 90, 120, 180 uA) and not the measured incremental gain.

| Pump table (band: icp_sel) | tt | slow | fast |
|---|---|---|---|
| 0-3: 00, 4-8: 01, 9-12: 10, 13-15: 11 (sequencer now) | 54.1 deg, band 13 | 47.6 deg, band 13 | 57.8 deg, band 13 |
| 0-9: 01, 10-15: 10 (proposed) | 59.1 deg, band 10 | 54.8 deg, band 10 | 60.8 deg, band 9 |

Kvco at the typical corner spans 109 to 197 MHz/V, far less than the f cubed spread the pump table was drawn for, so the 180 uA step puts bands 13 to 15 near 1.4 MHz, where the third pole takes the margin. With the proposed table the crossover spans 0.52 to 1.06 MHz over every corner and band. The kit's slow and fast corners move rppd and cap_cmim by +9.9 % and -9.9 % together (measured at 27 C), so the corner runs above already hold R and C at +-10 %. With R and C each at 0.9, 1.0 and 1.1 times typical on the tt tuning tables, the worst band keeps 56.0 deg (band 10, R and C +10 %) in the analytic network. Stacked a further 10 % beyond the kit's own corner it keeps 50.5 deg at slow and 58.5 deg at fast.

## 3. Reference spur

A rectangular up pulse of Icp for the zero-charge lead (0.955 and 1.068 ns, the span over the corners) through the transfer to vt of each AC run, with the local Kvco of every band and vtune sample and the proposed pump table, gives -67.6 dBc at tt, -71.4 dBc at slow and -65.3 dBc at fast, worst of three harmonics (model/spurs.py). This is an estimate from an ideal pulse. The measured locked current of the pump bench replaces it in the model bench.
