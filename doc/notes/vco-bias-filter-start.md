# Oscillator bias filters at start-up

## 1. Failure

The noise filters of the oscillator's bias lines (125 kOhm rppd and 20 pF cap_cmim on the tail mirror's gate line nf and
on the varactor gate lines vg1 and vg2) settle far more slowly than the sequencer's bias wait of 2.05 us. The band search
would then count an oscillator whose tail current and varactor bias are still moving.

The cold start was run without a bypass on the cell as it stood before the fix, at tt, from en of the bias cell with the
supplies already up. The run used gear with steps of at most 5 ns, which damps the tank, so only the bias lines move.
The table gives the time from en until each line stays within 1 mV and 2 mV of its final value, and its value at the
end of the bias wait.

| Line | Final (V) | Within 1 mV (us) | Within 2 mV (us) | At 2.06 us (V) |
|------|-----------|------------------|------------------|----------------|
| nf   | 0.514     | 19.1             | 16.9             | 0.248          |
| vg1  | 0.854     | 26.5             | 24.0             | 0.493          |
| vg2  | 1.244     | 31.0             | 28.6             | 0.494          |

## 2. Cause

Each filter has a time constant of about 2.5 us, and a line needs about seven of them to come within 1 mV. A first
bypass that only shorted the three resistors was run at tt: vg2 was still 65 mV and vg1 19 mV short of final at 2 us.
The two 20 pF capacitors of vg1 and vg2 hold about 42 pC, which the 25 uA varactor bias string delivered in no less than
1.7 us, and vg2 then approached its final value with 20 pF on the string's 20 kOhm.

## 3. Fix

A port start (vdd level) closes three switches across the filter resistors: an nmos on nf (4 um by 0.13 um) and pmos
on vg1 (8 um) and vg2 (4 um) whose gates swing to vcc from a small inverter inside the cell, because vg2 sits above vdd.
The varactor bias string runs at 100 uA instead of 25 uA, with every resistor four times as wide and the diode four
times as large, so its voltages and temperature law stay the same (vg1 +2.3 mV, vg2 +0.7 mV at tt). It costs 75 uA
from vcc. The logic drives start with vco_start, high from enable through the bias wait.

The start run with the bypass (the same kind of run, start high from en for 2.0 us, then low) gave the times below,
from en to within 2 mV (at tt also 1 mV).

| Corner | nf (us) | vg1 (us) | vg2 (us) | tt, 1 mV: nf, vg1, vg2 (us) |
|--------|---------|----------|----------|-----------------------------|
| tt     | 0.76    | 1.15     | 1.28     | 0.80, 1.24, 1.36            |
| slow   | 1.06    | 1.69     | 1.84     |                             |
| fast   | 0.58    | 0.83     | 0.92     |                             |

At slow an nmos switch of 1 um left nf 2.6 mV short at 2 us, since its source sits 0.55 V above its body, so it was
widened to 4 um.

When start falls, the lines step by 0.3 to 0.7 mV at tt. A trap run of the oscillating cell at band 0 and vtune 0.6 V
(3226.6 MHz), started from the operating point with start high and released at 30 ns, measured 3226.2 and 3226.3 MHz
over the two 20 ns windows after the release, so the step is about -0.4 MHz. This includes whatever drift the lines
have from the oscillation's own start, which was not separated.

With start low the switches are off: a pmos switch of the cell's size at 1.30 V with its gate at vcc measured 1.5 GOhm
at fast and 125 C. An AC run from each source node to its line, start low, gave the filter corners below.

| Line | tt (kHz) | slow (kHz) | fast (kHz) |
|------|----------|------------|------------|
| nf   | 51       | 40         | 63         |
| vg1  | 54       | 44         | 67         |
| vg2  | 53       | 43         | 66         |

## 4. Check

The vco bench runs the start from en with the bias cell and prints vco.start_settle_us, the time from en until nf, vg1
and vg2 stay within 2 mV of their operating point with en high and start low, held by the row vco_start_settle to the
bias wait of 2.05 us. The figure is from the schematic with estimated wire loads. The frequency criterion (within 1
MHz) is not used in the bench, because a resolved transient of 2.5 us would cost about 1000 CPU s a corner. Each varactor
section tunes with the difference of vtune and its gate line, so by calculation 2 mV on vg1 or vg2 moves the oscillator
by at most 0.4 MHz at the largest Kvco of about 200 MHz/V, a twentieth of one count of the search's 256-cycle window
(7.8 MHz).

The vco bench (`signoff sim signoff/clkgen.toml vco --corner CORNER -j 1`) gave the figures below. Every other vco row
stayed met at the three corners.

| Corner | start_settle_us | start_step_mv | Bench CPU (s) | Bench CPU before the fix (s) |
|--------|-----------------|---------------|---------------|------------------------------|
| tt     | 1.28            | 0.34          | 529           | 423                          |
| slow   | 1.85            | 0.28          | 529           | 503                          |
| fast   | 0.91            | 0.44          | 501           | 410                          |

The five switches add about 10 % to the tuning runs: one band of five vtunes took 14.4 s with the old cell and 15.7 to
16.5 s with the new one, run one after the other. The rest of the rise at tt and fast is not explained, and the machine
was shared by other runs.
