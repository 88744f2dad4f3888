# Charge pump: gate line filters against the reference noise

## 1. Design

The pump's up sources, its dummy sources and the replica's pmos take their gates from vbpf, a copy of vbp through
2.5 MOhm of rppd (w 0.5 um, 49 bends) with 55 pF of cap_cmim to vdd. The bleed takes vbnf, a copy of vbn through the same
resistor with 55 pF to vss, and its three segments get gate lines of their own (gla, glb, glc) from vbnf. The down sources
stay on vbn. Because the replica sits behind the filter, the servo copies the filtered up current into vbn, so the down
current carries the same filtered noise. A switch across each resistor shorts it while preset is high: an nmos of 2 um on
vbnf, and an nmos of 2 um with a pmos of 4 um on vbpf (all 0.13 um long). The added capacitance is 110 pF.

The down sources were first put on the filtered vbnf as well, with the replica's nmos on vbn. The pump bench at tt
then gave a nominal mismatch of 1.72 % (0.13 % before) and 3.03 % in the worst of the 20 mismatch samples, which fails the
3 % row. Leakage into each filtered line flows through its resistor and offsets the line from its source, by up to
1.6 mV at tt and fast and 4.6 mV at slow, and the replica did not see that offset. The gates of the large sources and the
small switches on the line were not separated as sources of that leakage.

The filter response from the raw line to the filtered line, taken from an AC run of the pump alone (ideal 20 uA
reference, icp_sel 10, out at 0.6 V, preset low), is given below with the static offset of each filtered line.

| Corner | vbpf corner (kHz) | vbnf corner (kHz) | vbpf offset (mV) | vbnf offset (mV) |
|--------|-------------------|-------------------|------------------|------------------|
| tt     | 1.05              | 1.14              | +1.44            | -0.17            |
| slow   | 0.86              | 0.93              | +4.56            | +0.46            |
| fast   | 1.27              | 1.42              | +1.61            | -0.01            |

The bleed's line sits above 1 kHz at tt and fast, because it carries less gate capacitance than vbpf.

## 2. Start and release

The lines were run from en with the bias cell (schematic with estimated wire loads, trap, largest step 5 ns), en and
preset rising at 0.2 us and preset falling at 12.2 us, out held at 0.6 V. The table gives the time from en until each
filtered line stays within 0.2 mV of its value at the release, and the step of the line over the 1.5 us after the
release, which includes the switch's charge.

| Corner | vbpf settled (us) | vbnf settled (us) | vbpf step (mV) | vbnf step (mV) |
|--------|-------------------|-------------------|----------------|----------------|
| tt     | 3.17              | 3.20              | +0.032         | -0.032         |
| slow   | 4.78              | 4.88              | +0.051         | -0.021         |
| fast   | 2.26              | 2.36              | +0.044         | -0.039         |

While preset is high, each filtered line equals its source, so after the release it moves to its static offset with the
filter's time constant of about 150 us. The up current at tt is 118.8 uA without the filters and 116.5 uA with them
(pump bench), so it falls by about 2 % after the release. At slow the offset of vbpf is three times larger, and the
current there was not run. Whether the closed loop follows this drift without a slip was not simulated. With
band_override the preset lasts only the bias wait and the settle wait (about 2.2 us at the reset values), so at tt and
slow the lines are still settling when the loop closes. These runs are check decks outside CI, and no bench row holds
the settling yet.

## 3. Results

Every run below is from `signoff sim signoff/clkgen.toml BENCH --corner tt -j 1` on the schematic with estimated wire
loads. The rows of the pump and detector benches before and after the filters are listed here.

| Figure                                   | Before | After | Limit      |
|------------------------------------------|--------|-------|------------|
| pump.mismatch_pct (%)                    | 0.13   | 0.98  | at most 3  |
| pump.mismatch_pct, 20 samples, worst (%) | 1.53   | 1.98  | at most 3  |
| pump.mismatch_all_pct, 20 samples (%)    | 1.58   | 2.30  | at most 3  |
| pump.iup_ua                              | 118.8  | 116.5 | 108 to 132 |
| pump.ibleed_ua                           | 14.87  | 14.52 | 13 to 17   |
| pfd.reset_delay_ps                       | 218.2  | 218.2 | 150 to 300 |
| pfd.gain_p100_ps                         | 101.7  | 101.6 | 80 to 140  |
| pfd.gain_m100_ps                         | 118.0  | 118.0 | 80 to 140  |
| pfd.locked_charge_pct                    | 4.09   | 4.87  | -20 to 20  |

In operating points of each state at tt, vbn moved by 0.45 mV between the idle state and the state with the down
sources held on, in which the dummy node rises to 1.13 V. With the old cell vbn did not move. The dummy sources on vbpf
are the suspect, since their drains follow the dummy, but the path was not isolated. In the detector's pulses the
follower holds the dummy near out.

The pulse bench (`signoff sim signoff/clkgen.toml pulse --corner tt -j 1`) gave the figures below. Its static up
current was 116.88, 116.52 and 115.08 uA at vctrl 0.4, 0.6 and 0.8 V.

| Figure                     | Before | After  | Limit       |
|----------------------------|--------|--------|-------------|
| pulse.slope_error_pct (%)  | 8.38   | 8.31   | at most 10  |
| pulse.zero_lead_min_ns     | 0.9725 | 0.9663 | at least 0.9 |
| pulse.zero_lead_max_ns     | 1.041  | 1.036  | at most 1.1 |

The model bench's pump .noise deck holds preset low, so it sees the filters. Its pump output noise at icp_sel 10 is
given below in pA/rtHz, with up on and with every source off (bleed).

| Frequency | Up on, before | Up on, after | Off, before | Off, after |
|-----------|---------------|--------------|-------------|------------|
| 10 kHz    | 232           | 49           | 38          | 6.2        |
| 100 kHz   | 119           | 11.9         | 19.5        | 2.0        |
| 1 MHz     | 90            | 9.7          | 15.0        | 1.7        |
| 10 MHz    | 14.1          | 9.2          | 4.2         | 1.7        |

The model bench at tt then estimates the jitter as below. The jitter is a model estimate from ngspice .noise, not a
measured figure. The earlier run fitted the tuning curves at five vtunes a band and the later one at three. Between
them the pump gain fell from 113.1 to 110.7 uA and the phase margin moved from 62.7 to 62.9 degrees.

| Figure (ps)         | Before | After |
|---------------------|--------|-------|
| jitter_ps           | 3.16   | 0.58  |
| jitter_pump_ps      | 3.12   | 0.34  |
| jitter_oscillator_ps| 0.27   | 0.28  |
| jitter_filter_ps    | 0.24   | 0.24  |
| jitter_modulator_ps | 0.30   | 0.29  |

The model bench took 517 CPU s, the pump bench 206 s, the detector bench 77 s and the pulse bench 843 s. The model bench was not run at slow or
fast.

## 4. Status

The filtered cell is not in this release. The closed loop with it has not been run at any corner, and a loop bench run at
fast that picked up an earlier version of it from the working tree stopped at the operating point of its divider run
(source stepping failed, then "Transient op failed, timestep too small" in loop_divider). The same run with the unfiltered
cell passes that point. Whether the filtered version caused the stop was not isolated. The filtered cell is kept in the
project's history (the commit that adds this note), and the jitter row stays in signoff/pending until the loop bench,
the model bench at slow and fast, and the pump bench's mismatch samples at slow and fast pass with it.
