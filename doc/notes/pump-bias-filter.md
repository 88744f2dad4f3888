# Charge pump: gate line filters against the reference noise

## 1. Design

Most of the pump's output noise came from the bias chain (ib_cp, the pump's reference mirror and the vbn servo), carried
to the sources on their gate lines (model-pump-bias-noise.md). Each gate line is therefore split into a raw line and a
filtered copy. The up sources, the dummy's sources and the replica's pmos take vbpf, a copy of vbp through rppd with
cap_cmim to vdd. The bleed takes vbnf, a copy of vbn through the same resistor with cap_cmim to vss, and its three
segments get gate lines of their own (gla, glb, glc) from vbnf. The down sources stay on vbn. Because the replica sits
behind the filter, the servo copies the filtered up current into vbn, so the down current carries the same filtered
noise and the up/down match holds. A switch across each resistor shorts it while preset is high, so that the filtered
lines follow their sources while the bias starts: an nmos of 2 um on vbnf, and an nmos of 2 um with a pmos of 4 um on
vbpf (all 0.13 um long). The pump's en is the top's en, so the sources are biased while preset is high.

Two sizes were built. The table gives both.

| Part                          | Attempt 1                | Attempt 2 (in the cell)  |
|-------------------------------|--------------------------|--------------------------|
| Resistor (rppd, w 0.5 um)     | 2.5 MOhm, 49 bends       | 250 kOhm, 4 bends        |
| Capacitor a line (cap_cmim)   | 55 pF (41 of 30 x 30 um) | 55 pF (41 of 30 x 30 um) |
| Corner at tt                  | 1.1 kHz                  | 11 kHz                   |
| Time constant after release   | about 150 us             | about 14 us              |
| Added capacitance, both lines | 110 pF, 0.074 mm2        | 110 pF, 0.074 mm2        |

Attempt 2 keeps the capacitor and cuts the resistor by ten. The corner then sits a decade under the loop's zero (about
150 kHz) and two decades under its 0.6 to 0.9 MHz crossover, where the pump's noise sets the jitter. Leakage into a
filtered line flows through the resistor, so the static offset of each line and its time constant after the release both
fall by ten. Which devices leak was not separated. The two resistors add about 500 um2.

## 2. Attempt 1: 1 kHz

The first cell (2.5 MOhm) gave a jitter estimate of 0.58 ps at tt, 0.34 ps of it from the pump, in the model bench.
Leakage offset vbpf from vbp by +1.44, +4.56 and +1.61 mV at tt, slow and fast, about 2 % of the up current at tt,
and after the release the lines moved to that offset with a time constant of about 150 us. A first version with the down
sources on vbnf gave 3.03 % in the worst of the 20 mismatch samples at tt, because the replica did not see the offset of
the down sources' line, so the down sources went back to vbn. A loop bench run at fast that picked up an early version of
this cell from the working tree stopped at the operating point of its divider run, and the cause was not isolated. The
closed loop and the slow and fast corners were not run, so that cell was taken out again.

## 3. Attempt 2: 11 kHz

The filter response from the raw line to the filtered line comes from an AC run of the pump alone (ideal 20 uA reference,
icp_sel 10, out at 0.6 V, preset low). The table gives the corner and the static offset of each filtered line.

| Corner | vbpf corner (kHz) | vbnf corner (kHz) | vbpf offset (mV) | vbnf offset (mV) |
|--------|-------------------|-------------------|------------------|------------------|
| tt     | 10.6              | 11.5              | +0.146           | -0.002           |
| slow   | 8.7               | 9.3               | +0.460           | +0.044           |
| fast   | 13.0              | 14.3              | +0.164           | -0.018           |

The model bench's pump .noise deck holds preset low, so it sees the filters. Its pump output noise at icp_sel 10 and tt
is given below in pA/rtHz, with up on and with every source off (bleed only).

| Frequency | Up on, no filter | Up on, 1 kHz | Up on, 11 kHz | Off, no filter | Off, 1 kHz | Off, 11 kHz |
|-----------|------------------|--------------|---------------|----------------|------------|-------------|
| 10 kHz    | 232              | 49           | 193           | 38             | 6.2        | 24.9        |
| 100 kHz   | 119              | 11.9         | 21.2          | 19.5           | 2.0        | 2.6         |
| 1 MHz     | 90               | 9.7          | 9.9           | 15.0           | 1.7        | 1.7         |
| 10 MHz    | 14.1             | 9.2          | 9.3           | 4.2            | 1.7        | 1.7         |

Above 1 MHz both filters leave the sources' own noise.

## 4. Start and release

The lines were run from en with the bias cell in a check deck outside CI (schematic with estimated wire loads, trap,
largest step 10 ns, up held on, out held at 0.6 V). en and preset rise at 0.2 us, preset falls at 12.2 us, and the run
ends 80 us later. A normal start holds preset through the bias wait, the band search and the settle wait, about 12.4 us
at the reset values (256 + 5 x 256 + 13 reference cycles), so the release at 12 us after en stands for it. The table
gives the time from en until each line stays within 1 mV and within 0.2 mV of its value at the release.

| Corner | vbp 1 mV (us) | vbpf 1 mV (us) | vbn 1 mV (us) | vbnf 1 mV (us) | vbpf 0.2 mV (us) | vbnf 0.2 mV (us) |
|--------|---------------|----------------|---------------|----------------|------------------|------------------|
| tt     | 2.67          | 2.74           | 3.07          | 3.10           | 3.15             | 3.19             |
| slow   | 3.77          | 3.97           | 4.08          | 4.14           | 4.74             | 4.83             |
| fast   | 1.90          | 1.93           | 2.29          | 2.25           | 2.05             | 2.36             |

With the bypass, each filtered line settles within 0.2 us of its raw line, and every line is settled well inside the
12.4 us of a normal start. After the release each filtered line steps by the switch's charge and then drifts to its
leakage offset. The table gives the step over the first 1.5 us, the drift over 80 us, the time to 63 % of the drift, and
the change of the output current (up minus bleed) from 1.5 us after the release to the end.

| Corner | vbpf step (mV) | vbpf drift (mV) | vbpf 63 % (us) | vbnf step (mV) | vbnf drift (mV) | Current drift (%) |
|--------|----------------|-----------------|----------------|----------------|-----------------|-------------------|
| tt     | +0.029         | +0.144          | 13.1           | -0.032         | -0.160          | -0.17             |
| slow   | +0.048         | +0.442          | 17.5           | -0.022         | -0.422          | -0.51             |
| fast   | +0.040         | +0.173          | 10.6           | -0.038         | -0.163          | -0.12             |

vbn drifts with vbnf, because the servo follows the replica on vbpf. The current moves by at most 0.5 % over about
20 us, which the loop follows as a slow change of its gain.

With band_override set, preset lasts only the bias wait and the settle wait (2.15 us at the reset values). The same
deck with the release at 2.35 us (2.15 us after en) gives the net current below, with and without the filters. The raw
lines are not settled at that release either, but without a filter they catch up within 0.5 us.

| Corner | Error 0.5 us after release, no filter (%) | Error 0.5 us after release, filtered (%) | Filtered, within 1 % after (us) |
|--------|-------------------------------------------|-------------------------------------------|---------------------------------|
| tt     | +0.02                                     | -1.83                                     | 2.8                             |
| slow   | -0.03                                     | -43.0                                     | 60                              |
| fast   | -0.07                                     | -0.93                                     | 0.04                            |

At slow the up current starts 43 % low after a short preset and needs about 35 us to come within 5 %. A start with
band_override therefore needs a bias wait of at least 5 us (bias_wait 40 or more at 125 MHz), so that the lines settle
while preset is high. The reset value of bias_wait was 16 (2.05 us). It is now 40 (640 reference cycles, 5.1 us,
rtl/clkgen_regs.sv), against the 4.8 us that vbnf took at slow to come within 0.2 mV in the start run above. The start
deck was not rerun with its release at 5.2 us.

## 5. Results of attempt 2

Every run below is from `signoff sim signoff/clkgen.toml BENCH --corner C -j 1` on the schematic with estimated wire
loads, with the cell of commit b89237d. The figures before are those of the whole CI run of commit 0c80798, which had the
unfiltered cell. The model bench gives the jitter estimates below, by source. They are model estimates from ngspice
.noise, not measured figures.

| Figure (ps)          | tt before | tt after | slow before | slow after | fast before | fast after |
|----------------------|-----------|----------|-------------|------------|-------------|------------|
| jitter_ps            | 3.142     | 0.776    | 3.299       | 0.818      | 3.105       | 0.760      |
| jitter_pump_ps       | 3.106     | 0.616    | 3.249       | 0.588      | 3.083       | 0.662      |
| jitter_oscillator_ps | 0.274     | 0.274    | 0.384       | 0.384      | 0.189       | 0.189      |
| jitter_filter_ps     | 0.237     | 0.237    | 0.293       | 0.293      | 0.168       | 0.169      |
| jitter_modulator_ps  | 0.294     | 0.293    | 0.294       | 0.291      | 0.260       | 0.265      |
| jitter_reference_ps  | 0.065     | 0.065    | 0.069       | 0.069      | 0.069       | 0.069      |

The other rows of the model bench stay met. They are listed here as before and after.

| Row                 | tt before | tt after | slow before | slow after | fast before | fast after | Limit        |
|---------------------|-----------|----------|-------------|------------|-------------|------------|--------------|
| phase_margin (deg)  | 62.83     | 62.84    | 62.30       | 62.53      | 61.21       | 61.20      | at least 50  |
| frac_spur (dBc)     | -53.37    | -53.36   | -57.21      | -60.24     | -65.45      | -56.89     | at most -40  |
| ref_spur (dBc)      | -69.55    | -69.58   | -71.40      | -71.60     | -66.26      | -66.31     | at most -45  |
| lock_time (us)      | 27.48     | 27.48    | 27.48       | 27.48      | 27.48       | 27.48      | at most 40   |
| third_pole (MHz)    | 7.62      | 7.62     | 7.62        | 8.47       | 6.94        | 6.94       | at least 5   |
| vctrl_low (V)       | 0.435     | 0.435    | 0.425       | 0.425      | 0.418       | 0.419      | at least 0.35 |
| vctrl_high (V)      | 0.755     | 0.755    | 0.785       | 0.779      | 0.744       | 0.744      | at most 0.8  |
| pump_gain_ua        | 113.1     | 112.7    | 109.9       | 109.2      | 117.0       | 116.5      |              |

The model bench changed between the two commits, which moved third_pole and frac_spur at slow. To separate the cell from
the bench at fast, the bench of the same commit was run on a copy of the project with the unfiltered cell. It gave
-65.44 dBc of fractional spur (same word 255 and line at 0.486 MHz) and 3.110 ps of jitter, so the 8.5 dB rise of the
fractional spur at fast comes with the filtered cell. The pump's charge against lead in the two runs differs by under
0.6 fC at every lead, and its step between 0.6 and 0.8 ns of lead is 23.11 fC against 23.30 fC. Which feature of the
curve the spur follows was not isolated. It stays 16.9 dB inside its limit.

The pump bench with 20 mismatch samples and the detector bench give the rows below.

| Row                          | tt before | tt after | slow before | slow after | fast before | fast after | Limit      |
|------------------------------|-----------|----------|-------------|------------|-------------|------------|------------|
| pump_mismatch (%)            | 0.132     | 0.066    | 0.094       | 0.062      | 0.172       | 0.104      | at most 3  |
| pump_mismatch, worst sample  | 1.534     | 1.051    | 1.310       | 0.821      | 1.793       | 1.222      | at most 3  |
| pump_mismatch_codes, worst   | 1.576     | 1.141    |             | 0.943      |             | 1.281      | at most 3  |
| pump_current (uA)            | 118.79    | 118.56   | 116.09      | 115.49     | 123.11      | 122.80     | 108 to 132 |
| pump_bleed (uA)              | 14.87     | 14.84    | 15.51       | 15.44      | 14.73       | 14.69      | 13 to 17   |
| pfd_reset_delay (ps)         | 218.20    | 218.18   | 282.82      | 282.78     | 164.13      | 164.12     | 150 to 300 |
| pfd_gain_up (ps)             | 101.65    | 101.62   | 103.03      | 102.99     | 100.52      | 100.51     | 80 to 140  |
| pfd_gain_down (ps)           | 118.01    | 118.03   | 126.01      | 126.03     | 113.74      | 113.75     | 80 to 140  |
| pfd_locked_charge (%)        | 4.09      | 4.36     | -1.50       | -1.35      | 8.10        | 8.42       | -20 to 20  |

The mismatch samples draw over a different set of devices with the new cell, so the worst samples before and after are
not the same draws. The bias bench does not include the pump (its preset switch is a copy in the bench), and its rows
are unchanged at the three corners.

## 6. Closed loop

The loop bench was run at fast with the filtered cell (`signoff sim signoff/clkgen.toml loop --corner fast -j 1`), first
with the bench of commit 5b579e0 and again with that of commit d44dba1, whose cell is the same. In both runs the divider
run passed its operating point and counted its cycles, so the stop met with the early version of attempt 1 did not recur.
Every row of the bench was met, as listed below.

| Figure                                    | fast, 5b579e0   | fast, d44dba1   | Limit          |
|-------------------------------------------|-----------------|-----------------|----------------|
| Settled frequency error (ppm)             | 4.12            | 4.09            | at most 10     |
| Divider cycles off the commanded ratio    | 0 of 2          | 0 of 2          | 0              |
| Net charge at +400 / -400 ps (fC)         | +494.7 / -501.0 | +495.8 / -499.9 | opposite signs |
| Model against transistors, phase step (%) | 10.8            | 7.3             | at most 20     |
| Locked reference lead, settling run (ns)  | 0.951           | 0.951           |                |
| vctrl in lock, settling run (V)           | 0.692           | 0.692           |                |
| Incremental pump gain (uA)                | 124.5           | 124.5           |                |
| Power of the locked loop (mW)             | 25.3            | 25.3            | at most 90     |
| CPU and wall time (s)                     | 1141, 904       | 1574, 1265      |                |

The second run shared the machine with more runs, hence its longer time. The bench holds preset low from its operating
point, so the start and release of section 4 are not part of it. It was not run at tt or slow by this work.

The pulse bench at tt (`signoff sim signoff/clkgen.toml pulse --corner tt -j 1`) gives the rows below, before from the
CI run of commit 0c80798. The bench itself changed between the two runs (838 CPU s then, 497 s now).

| Row                            | Before | After  | Limit        |
|--------------------------------|--------|--------|--------------|
| pump_slope (%)                 | 8.11   | 8.32   | at most 10   |
| pump_zero_lead_low (ns)        | 0.973  | 0.971  | at least 0.9 |
| pump_zero_lead_high (ns)       | 1.041  | 1.041  | at most 1.1  |

The same sweep at slow and fast (`signoff sim signoff/clkgen.toml pulse_corners --corner C -j 1`) gave a slope error of
12.87 and 6.26 %, and zero-charge leads of 1.012 to 1.103 ns and 0.946 to 0.993 ns, against 13.0 %, 1.012 to 1.103 ns and
0.947 to 0.994 ns without the filters (make pump-pulse). The slope at slow and the largest lead at slow stay missed, as
before the filters (pump-follower-drive.md).

The CPU time of each run, user and system, is given below in seconds.

| Bench            | tt  | slow | fast       |
|------------------|-----|------|------------|
| model            | 377 | 335  | 313        |
| pump, 20 samples | 151 | 151  | 155        |
| pfd              | 54  | 54   | 50         |
| bias             | 10  | 8    | 8          |
| pulse            | 497 | 562  | 695        |
| loop             |     |      | 1141, 1574 |

## 7. Status

The filtered cell is in the release. The jitter row is met at the three corners in the model bench (0.776, 0.818 and
0.760 ps, model estimates) and left signoff/pending. The pump, detector, bias and model rows stay met at the three
corners, the pulse rows at tt, and the loop bench at fast. Not run with this cell by this work: the loop bench at tt and
slow. A start with band_override and the old reset bias_wait (2.05 us) left the up current 43 % low at slow for tens of
microseconds after the release (section 4), so the reset value of bias_wait is now 40 (5.1 us). The drift after release
and this case are shown by check decks outside CI, and no bench row holds them.
