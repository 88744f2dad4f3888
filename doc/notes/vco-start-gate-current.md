# Oscillator: bias lines settle late at ff and 125 C

## 1. Failure

The bias lines settled in 2.656 us from en at ff_hot (ff, bcs, 1.14 V and 1.425 V, 125 C), against at most 2.05 us. vg2 sat 1.93 mV above its final value while start was high and fell back through its filter after the release (Oscillator: three rows missed at the crossings). A DC current drawn from vg2 through its own 125 kOhm filter resistor was suspected there.

## 2. Cause

The start deck was rerun at ff_hot with more lines written (nf, vg1, vg2, vs1, vs2, pd, ng and vmid), and its operating point with start low was rerun with a 0 V source in series with each gate on nf and on vg2 (build/exp in the work tree, schematic with estimated wire loads, under 2 CPU s a run). The table gives each line less its final value at 1.99 us, the end of the bypass.

| Line | ng | nf | pd | vs2 | vg2 | vg1 | vmid |
|---|---|---|---|---|---|---|---|
| Offset (mV) | 0.000 | +0.773 | -0.447 | +1.732 | +1.926 | +0.428 | 0.000 |

The varactor gates on vg2 draw 0.9 nA each, which leaves only 0.19 mV across vg2's own filter resistor. The offset comes from nf instead. The tail transistor xmt (400 um by 1 um) draws 6.43 nA of gate current at ff and 125 C, against 0.11 nA each for xmb and xmn. With start low this current drops 0.78 mV across the tail line's filter resistor xrl, and the bypass shorts xrl, so nf sits that much above its final value until the release. Through xmn, pd and the varactor bias mirror the offset reaches vs2 and vg2 about 2.2 times larger. The gate current of xmt was 1.03 nA at tt, 0.67 nA at slow, 0.95 nA at ss_rc_fast and 1.81 nA at fast, so only the fast MOS with 125 C brings the step near the 2 mV band.

## 3. Attempts

Three changes of the tail line's filter were run in the start deck at ff_hot, slow, ss_cold and tt, each with the lower base drop and the larger clock followers, which leave these lines in place. The table gives vg2 less its final value at 1.99 us (end of the bypass) and at 2.2 us (after the release), in mV.

| Filter | ff_hot | ff_hot after | slow | slow after | ss_cold | tt after |
|---|---|---|---|---|---|---|
| 125 kOhm, 20 pF, as it stood | +1.926 | +2.155 | -0.761 | -0.457 | -0.070 | +0.727 |
| 62.5 kOhm, 40 pF | +1.020 | +1.260 | -4.420 | -3.796 | -2.880 | +0.510 |
| 62.5 kOhm, 40 pF, nf switch 8 um | +1.026 | +1.251 | -2.241 | -1.780 | -0.053 | +0.505 |
| 62.5 kOhm, 20 pF | +1.020 | +1.249 | -0.874 | -0.572 | -0.052 | +0.520 |

Doubling the capacitor kept the corner, but the bypass switch xssl then charged 40 pF too slowly at slow and ss_cold, and a switch twice as wide still left vg2 2.2 mV short at slow. Halving the resistor alone halves the step and leaves the bypassed settling as it was.

## 4. Fix

xrl is 62.5 kOhm (rppd, 0.5 um by 125 um) with the same 20 pF. During the bypass nf now sits 0.37 mV above its final value at ff_hot. The corner of the tail line rises from about 60 kHz to about 125 kHz by calculation (the mirror's gate capacitance lowers it a little). The tail reference's contribution to the phase noise at 1 MHz, -151.8 dBc/Hz with the 60 kHz filter in the dc noise run of the varactor drive (Oscillator: noise of the varactor gate bias and the tail mirror line), rises by about 6 dB by the same calculation, still more than 35 dB below the row. The phase noise runs of the short bench at every corner and crossing include the tail line.

## 5. Check

The short bench on commit 9f3b4f6 gave 1.044 us at ff_hot (2.656 us before) and 0.93 to 1.85 us at tt, slow, fast and the other crossings. At slow, the longest, it gave 1.851 us against 1.846 us before, and the model bench at slow gave the same 1.851 us. The phase noise at 1 MHz moved by less than 0.15 dB at every corner and crossing.
