# Charge pump: dummy follower drive at slow and high vctrl (not kept)

## 1. Symptom

The pulse bench at slow gave a charge slope error of 12.87 % (worst slope 99.4 uA at vctrl 0.8 V and 0.7 ns of lead,
against 114.1 uA static) and a largest zero-charge lead of 1.103 ns, against limits of 10 % and 1.10 ns. That run
(`signoff sim signoff/clkgen.toml pulse_corners --corner slow -j 1`) had the gate line filters of pump-bias-filter.md
and the dummy follower xa2 at drive 4.

## 2. Cause and change

An ideal unity buffer in place of xa2 had raised the slope at slow and 0.8 V by about 7 points (pump-dynamic-gain.md).
At 0.8 V and 1.14 V the follower's pmos input pair has no headroom, so only its nmos half drives the output, with half
of the 80 uA that the output stage gives at drive 4. Doubling the input current (tails 4) had not helped. The output
stage was therefore doubled (drive 8), so that the nmos half alone gives 80 uA. The pump's supply current at slow with up
on rose from 308 to 354 uA (operating point with the bias cell).

## 3. Results

The same bench at slow with drive 8 gave the figures below. Both runs are on the schematic with estimated wire loads.

| Figure                          | Drive 4 | Drive 8 | Limit        |
|---------------------------------|---------|---------|--------------|
| pump_slope (%)                  | 12.87   | 9.00    | at most 10   |
| Worst slope at 0.8 V (uA)       | 99.4    | 103.8   |              |
| pump_zero_lead_low (ns)         | 1.012   | 1.013   | at least 0.9 |
| pump_zero_lead_high (ns)        | 1.103   | 1.101   | at most 1.1  |
| CPU (s)                         | 562     | 631     |              |

The slope row is met at slow. The zero-charge lead at 0.8 V barely moved and still exceeds 1.10 ns by 1.4 ps, so that
row is not fixed by the follower. Its cause is not found. The bleed at slow is 15.4 uA at 0.6 V (pump bench), 13.5 % of
the static up current at 0.8 V against 12.5 % by design, which would lengthen the lead, but no run has moved the bleed
to confirm it. A later attempt moved it and found the cause ("Charge pump: zero-charge lead at slow, third attempt").

## 4. Closed loop and status

The loop bench at fast (`signoff sim signoff/clkgen.toml loop --corner fast -j 1`, commit 94d2274) with drive 8 stopped
in its settling run: "Timestep too small; time = 3.94783e-07 ... trouble with xbias.xq4". The settling deck of that run,
rerun alone with ngspice and stopped at 0.6 us, stopped at the same time with drive 8 and ran through with drive 4, every
other line the same (138 CPU s). The change of drive therefore moves the stop. The bias cell's npn named in the message
is only the first node that did not converge, and why the larger output stage stalls the step was not found.

Drive 8 was therefore taken out again, and the cell keeps drive 4. With drive 8 the other benches had stayed met: the
model bench at tt gave 0.770 ps of jitter (0.608 ps from the pump), 62.76 deg of phase margin and 114.4 uA of pump gain,
the pump bench gave a worst mismatch sample of 1.02, 0.81 and 1.09 % at tt, slow and fast, and the detector bench's rows
moved by under 1 ps (locked charge 4.94, -1.58 and 8.94 %). The pump_slope row at slow stays open.
