# Charge pump: zero-charge lead at slow, third attempt

## 1. Symptom

The pulse bench at slow gave a largest zero-charge lead of 1.103 ns at vctrl 0.8 V, against at most 1.10 ns for
pump_zero_lead_high. The two earlier attempts changed the dummy follower, and over five follower versions the lead
stayed between 1.101 and 1.117 ns ("Charge pump: charge slope at slow, third attempt (not landed)", section 4). This
attempt started from the release cell with `signoff sim signoff/clkgen.toml pulse_corners --corner slow -j 1`, which
gave a slope error of 12.87 % and zero-charge leads of 1.012, 1.030 and 1.103 ns at 0.4, 0.6 and 0.8 V in 582 CPU s.

## 2. Cause

In the steady state the charge a cycle is zero when the up pulse returns the bleed's charge over one 8 ns period, so the
zero-charge lead lies near 8 ns times the bleed's share of the up current. The static deck of the pulse bench, with a
zero-volt source in the bleed's drains, gives that share in under 1 CPU s. The table compares it with the leads of the
pulse bench for the release cell (schematic, icp_sel 10). The tt and fast leads are those of the pulse bench runs
recorded in "Charge pump: gate line filters against the reference noise", section 6, with the same cell.

| Corner | Bleed share 0.4 / 0.6 / 0.8 V (%) | 8 ns times share (ns)   | Pulse bench lead (ns)   |
|--------|-----------------------------------|-------------------------|-------------------------|
| tt     | 12.22 / 12.52 / 13.09             | 0.978 / 1.001 / 1.047   | 0.971 / 0.980 / 1.041   |
| slow   | 12.98 / 13.37 / 13.90             | 1.038 / 1.069 / 1.112   | 1.012 / 1.030 / 1.103   |
| fast   | 11.80 / 11.96 / 12.47             | 0.944 / 0.957 / 0.998   | 0.946 / 0.949 / 0.993   |

The share explains the lead within 40 ps, and it rises by 0.7 to 0.9 points from 0.4 to 0.8 V at every corner. The
bleed's drains sat on out, so they took the whole of vctrl. The down sources' drains sit behind their segment and
steering switches, whose gates are at vdd, and at high vctrl these switches saturate and hold the drains. At slow the
drain of the base down segment sits at 0.323, 0.405 and 0.425 V for vctrl 0.4, 0.6 and 0.8 V. vbn is at 0.29 V, so both
the down sources and the bleed work in weak inversion, where the drain voltage moves the current strongly. The servo
sets vbn for the down sources, and the bleed then rose by 5.5 % from 0.4 to 0.8 V (15.03 to 15.86 uA) while the up
current fell by 1.5 % (115.82 to 114.09 uA).

The runs below moved one suspect each in the pulse bench's 0.8 V deck at slow, run alone with the bench's own functions
and corner header. The table gives each run against the release. The CPU of the first row is that of the whole bench,
with three vctrl.

| Change to the release cells                                  | Zero lead (ns) | Slope error (%) | Charge at 0.2 ns (fC) | CPU (s) |
|--------------------------------------------------------------|----------------|-----------------|-----------------------|---------|
| None, 0.8 V deck of the whole bench run                      | 1.103          | 12.87           | -91.10                | 582     |
| Cascode of 0.75 um in the bleed's drain, bleed units 2.6 um  | 0.998          | 13.03           | -80.55                | 192     |
| Cascode of 0.75 um, bleed units 2.7 um                       | 1.048          | 12.70           | -85.71                | 215     |
| Reset resistor of the detector halved, 22 to 11 um long      | 1.065          | 12.75           | -87.45                | 217     |

The cascode alone lowered the static bleed at 0.8 V by 1.34 uA, which is 10.7 fC a period. In the pulse deck it raised
the charge at every lead by 10.6 to 10.8 fC and lowered the zero-charge lead by 105 ps, and the slopes moved by under
0.5 uA. The bleed's drain voltage is therefore the cause of the rise of the lead with vctrl, and the bleed's share at
slow sets its level. The up and down currents at slow and 0.8 V differ by 0.01 uA in the static deck, under 0.1 ps of
lead over a reset overlap, so their ratio was not moved in a run. The dummy node was moved by the five follower versions
of the earlier attempts without moving the lead.

The pulse bench's leads lie 9 to 39 ps under 8 ns times the share at slow, and within 21 ps of it at tt and fast. This
remainder stayed the same within 6 ps with the new cell. Halving the detector's reset resistor lowered the lead at slow
and 0.8 V by 38 ps with the bleed unchanged, so the reset width acts through a dynamic charge of about 3.7 fC that no
run has separated. The reset delay has rows of its own in the detector bench, and it was not changed.

## 3. Change

The bleed's four segments now drain into a node bl, which a cascode nmos (xm80, 0.75 by 0.13 um) joins to out. At code
10 its width gives it the current density of the down steering switch, so bl sits near the down sources' drains. The
cascode makes the share flat over vctrl but lowers it by 0.1 to 1.2 points, so the bleed's quarter units were widened
from 2.6 to 2.7 um, which returns the share at tt to 12.6 %. A wire load of 10 fF sits on bl.

The first version took the cascode's gate from en, as the down segment switch does. The loop bench's divider deck holds
en low, so bl then floated between two off devices. That deck at fast, run alone as an operating point with the cell
swapped in, failed after gmin and source stepping in 259 CPU s, where the release cell found it in 71 s. With the gate
at vdd, bl follows out while en is low, and the same deck found its operating point in 11 s. While en is high, both
versions see vdd on the gate. The pulse bench gave the same figures with either at slow and fast, and at tt its slope
error moved from 7.70 to 7.74 %.

The static deck gives the shares below at every code for the release cell and the new one. The pulse bench runs code 10
only.

| Code | Release, 0.4 to 0.8 V, three corners (%) | New cell, 0.4 to 0.8 V, three corners (%) |
|------|------------------------------------------|-------------------------------------------|
| 00   | 11.80 to 14.00                           | 12.27 to 13.59                            |
| 01   | 11.80 to 13.94                           | 12.23 to 13.42                            |
| 10   | 11.80 to 13.90                           | 12.19 to 13.28                            |
| 11   | 11.80 to 13.89                           | 12.05 to 13.15                            |

## 4. Results

Every figure below is from `signoff sim signoff/clkgen.toml BENCH --corner C -j 1` on the schematic with estimated wire
loads. The runs with the new cell used a copy of the project with the cell in place. The pulse bench figures are given
below for the release and the new cell.

| Figure                              | tt before | tt after | slow before | slow after | fast before | fast after | Limit        |
|-------------------------------------|-----------|----------|-------------|------------|-------------|------------|--------------|
| pump_slope (%)                      | 8.32      | 7.74     | 12.87       | 12.69      | 6.26        | 6.00       | at most 10   |
| Zero lead at 0.4 V (ns)             | 0.971     | 1.001    | 1.012       | 1.037      | 0.946       | 0.979      |              |
| Zero lead at 0.6 V (ns)             | 0.980     | 0.987    | 1.030       | 1.023      | 0.949       | 0.969      |              |
| Zero lead at 0.8 V (ns)             | 1.041     | 0.999    | 1.103       | 1.048      | 0.993       | 0.970      |              |
| pump_zero_lead_low (ns)             | 0.971     | 0.987    | 1.012       | 1.023      | 0.946       | 0.969      | at least 0.9 |
| pump_zero_lead_high (ns)            | 1.041     | 1.001    | 1.103       | 1.048      | 0.993       | 0.979      | at most 1.1  |
| CPU (s)                             | 496       | 628      | 582         | 607        | 692         | 653        |              |

Over the three corners the zero-charge lead spans 0.969 to 1.048 ns, 69 ps inside the lower limit and 52 ps inside the
upper one. The worst slope stays at 0.8 V and 0.7 ns of lead at slow (99.6 uA against 114.1 uA static), so pump_slope at
slow is not moved by this change.

The pump bench with 20 mismatch samples and the detector bench give the rows below. The pump bench's before figures are
those of the gate line filter record, section 5, with the same cell, and the shares and detector figures before come
from runs of the present benches on the release cell. The pump bench now also prints the bleed's share of the up current
at 0.4 and 0.8 V (bleed_share_low_pct and bleed_share_high_pct), which no row reads.

| Row                          | tt before | tt after | slow before | slow after | fast before | fast after | Limit      |
|------------------------------|-----------|----------|-------------|------------|-------------|------------|------------|
| pump_mismatch (%)            | 0.066     | 0.065    | 0.062       | 0.062      | 0.104       | 0.103      | at most 3  |
| pump_mismatch_seeds, worst   | 1.051     | 1.050    | 0.821       | 0.821      | 1.222       | 1.221      | at most 3  |
| pump_mismatch_codes, worst   | 1.141     | 1.141    | 0.943       | 0.943      | 1.281       | 1.281      | at most 3  |
| pump_current (uA)            | 118.56    | 118.56   | 115.49      | 115.49     | 122.80      | 122.80     | 108 to 132 |
| pump_bleed (uA)              | 14.84     | 14.93    | 15.44       | 15.33      | 14.69       | 14.98      | 13 to 17   |
| bleed_share_low_pct (%)      | 12.22     | 12.58    | 12.98       | 13.28      | 11.80       | 12.19      |            |
| bleed_share_high_pct (%)     | 13.08     | 12.59    | 13.90       | 13.28      | 12.47       | 12.20      |            |
| pfd_reset_delay (ps)         | 218.18    | 218.18   | 282.78      | 282.78     | 164.12      | 164.12     | 150 to 300 |
| pfd_gain_up (ps)             | 101.62    | 101.62   | 102.99      | 102.99     | 100.51      | 100.51     | 80 to 140  |
| pfd_gain_down (ps)           | 118.03    | 118.03   | 126.03      | 126.03     | 113.75      | 113.75     | 80 to 140  |
| pfd_locked_charge (%)        | 4.36      | 3.71     | -1.35       | -0.67      | 8.42        | 6.26       | -20 to 20  |

The margin bench at slow gave 63.175 deg (phase_margin_mid, at least 50) in 26 CPU s, against 63.177 deg with the
release cell. The pump's noise was checked with the model bench's pump .noise deck at tt, run alone with each cell (5 to
9 CPU s). At code 10 the rms output noise current from 10 kHz to 32 MHz was 53.98 nA with up on and 9.94 nA with every
source off for the release cell, against 53.96 and 9.73 nA for the new one. The gate line filters are unchanged.

The loop bench's divider and settling decks of each corner, run alone with the new cell up to their first time steps,
found their transient operating points at tt, slow and fast (1.5 to 19 CPU s each).

## 5. Pulse bench at tt

The first run of the pulse bench at tt with the first version of the cell stopped with "curve_800mv.dat: time does not
increase". Near 1.014 us, at a falling edge of the reference, ngspice took steps of about 10 fs, which wrdata prints
with nine significant digits as equal times (5 of 27505 rows). The same figures came from that run's data with the
repeated rows dropped. With `set numdgt=14` in the control section of the transient deck, a scratch line in a copy of
benches/pump_curve.py, the bench ran through with those figures, and every run of section 4 with the new cell used that
line. The line was then landed in benches/pump_curve.py (commit b8e8cc1).

## 6. Status

The new cell meets pump_zero_lead_low and pump_zero_lead_high at the three corners on the schematic, and the pump,
detector and margin rows stay met. pump_slope at slow stays open at 12.69 %. The loop and model benches, which read the
pump, were not run in this work. They were run later with the new cell in the whole sign-off run of commit 31af289,
where every loop and model row stayed met at the three corners (doc/signoff_table.md).
