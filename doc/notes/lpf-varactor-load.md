# Loop filter: third pole without the varactor load

The first filter (C1 2.36 pF, R2 9.78 kOhm, C2 113.8 pF, R3 52.8 kOhm, C3 0.60 pF) placed its third pole at 5 MHz with C3 alone. The oscillator's vtune input is a load of its own, the varactor network behind the 10 kOhm feed xrt, and the varactor node vt behind that feed is what tunes. An AC run of the filter with the oscillator's vtune input at tt gives the load at vt below, so R3 saw 2.4 pF rather than 0.6 pF and the feed added a pole of its own. With the transfer from pump current to vt, Icp 120 uA, Kvco 106 MHz/V and N 23.2, the first filter kept 38 to 51 deg at nominal R and C (model, analytic network with the loads below), and 24 deg at the worst band once the sequencer's pump table and R and C at +10 % were applied.

The load at vt (capacitance at 1 MHz) and the third pole of the resized filter with it are listed below. The runs are a scratch AC deck of lpf with the vco, its coil and the bias cell at each corner (one thread, 1.7 to 3.2 CPU s a corner), vtune held by a 1 MH choke and driven by an AC current into vcp. The third pole is that of the drawn filter fitted to each run (model/filter.py, third_pole_hz), counting the integrator as the first.

| vtune (V) | 0.30 | 0.45 | 0.60 | 0.75 | 0.85 |
|---|---|---|---|---|---|
| Load at tt (pF) | 1.75 | 1.48 | 1.13 | 0.97 | 0.69 |
| Load at slow (pF) | 1.60 | 1.21 | 1.02 | 0.72 | 0.56 |
| Load at fast (pF) | 1.85 | 1.73 | 1.25 | 1.11 | 0.99 |
| Third pole at tt (MHz) | 13.2 | 14.2 | 16.5 | 18.0 | 22.0 |
| Third pole at slow (MHz) | 11.6 | 13.6 | 15.7 | 18.8 | 22.4 |
| Third pole at fast (MHz) | 15.5 | 15.9 | 18.4 | 19.5 | 20.9 |

## 1. Sizing

The filter is centred on the transfer to vt. The zero and the C1 pole sit a factor of 6.5 either side of 0.86 MHz at Icp Kvco / N = 660 A Hz/V, which sets C1 + C2 = Icp Kvco ratio / (N wc^2) = 146.9 pF. These and R3, C3 were chosen by a grid search over the ratio (5 to 10), the centre (0.7 to 1.2 MHz), R3 (0.5 to 12 kOhm) and C3 (0.2 to 1.5 pF), with at most 150 pF of MIM, for the largest worst phase margin over every band, every vtune sample of the tuning tables of the three corners, the loads above and the kit's R and C at each corner, while the reference spur of a 1 ns up pulse stays near -65 dBc. A smaller R3 buys phase and costs spur. The element values below were measured by an operating point and an AC run of each device at tt.

| Element | Drawn | Value at tt | Reason |
|---|---|---|---|
| C1 | cap_cmim 34 x 34 um, m=2 | 3.48 pF | (C1 + C2)/42, pole at 6.5 fc |
| R2 | rppd 1 x 32.4 um | 8.39 kOhm | zero at fc/6.5 |
| C2 | cap_cmim 30 x 30 um, m=106 | 143.6 pF | sets the loop gain at fc |
| R3 | rppd 1 x 13.35 um | 3.50 kOhm | third pole with C3 and the load |
| C3 | cap_cmim 20 x 20 um | 0.60 pF | with R3, -65 dBc reference spur |
| MIM in all | | 147.7 pF | limit 150 pF |

Lowering xrt was tried in the same search. At 5 kOhm the best worst-band margin rose by less than 0.5 deg at the same spur, because the feed's own pole also filters the spur that R3 and C3 must otherwise remove. xrt stays at 10 kOhm.

## 2. Phase margin

The table below gives the worst phase margin over every band and every vtune sample, computed by the model (model/loop.py) from the AC runs of each corner, the committed tuning tables (model/curves) and the nominal pump currents. The pump currents are first-cut values (60, 90, 120, 180 uA) and not the measured incremental gain.

| Pump table (band: icp_sel) | tt | slow | fast |
|---|---|---|---|
| 0-3: 00, 4-8: 01, 9-12: 10, 13-15: 11 (sequencer now) | 55.0 deg, band 13 | 48.8 deg, band 13 | 58.4 deg, band 13 |
| 0-9: 01, 10-15: 10 (proposed) | 59.6 deg, band 10 | 55.7 deg, band 10 | 60.4 deg, band 9 |

Kvco at the typical corner spans 109 to 197 MHz/V, far less than the f cubed spread the pump table was drawn for, so the 180 uA step puts bands 13 to 15 at a crossover of 1.1 to 1.35 MHz, where the third pole takes the margin. With the proposed table the crossover spans 0.62 to 0.87 MHz at tt, 0.56 to 1.01 MHz at slow and 0.50 to 0.92 MHz at fast.

The kit's slow and fast corners move rppd and cap_cmim by +9.9 % and -9.9 % together (measured at 27 C), so the corner runs above already hold R and C at +-10 %. With R and C each at 0.9, 1.0 and 1.1 times typical on the tt tuning tables, the worst band keeps 56.8 deg (band 10, R and C +10 %) in the analytic network. Stacked a further 10 % beyond the kit's own corner it keeps 51.7 deg at slow and 57.7 deg at fast.

The margin falls with the load. Growing the load at slow in the analytic network, the worst band keeps 56.0, 53.5 and 51.1 deg at 1.6, 2.0 and 2.4 pF at vtune 0.30 V, and reaches 50 deg near 2.6 pF. The -3 dB frequency of vt against vcp is then 6.35, 5.12, 4.29 and 3.97 MHz, and the third pole 11.0, 9.9, 9.2 and 9.0 MHz.

## 3. Reference spur

A rectangular up pulse of Icp for the zero-charge lead (0.955 and 1.068 ns, the span over the corners) through the transfer to vt of each AC run, with the local Kvco of every band and vtune sample and the proposed pump table, gives -66.4 dBc at tt, -69.9 dBc at slow and -64.4 dBc at fast, worst of three harmonics (model/spurs.py). This is an estimate from an ideal pulse. The measured locked current of the pump bench replaces it in the model bench.
