# Oscillator: peak Vce of the core pair with fast passives

## 1. Failure

The short oscillator bench gave a peak Vce of 1.4022 V at ss_rc_fast (ss, bcs resistors and capacitors, wcs HBT, 1.14 V and 1.425 V, 125 C) in band 0 at vtune 0.85 V, against the least BVCEO of 1.4 V. The same point gave 1.420 V at 27 C (Oscillator: three rows missed at the crossings).

## 2. Cause

The core transistor whose collector is at its peak is off, and the common emitter then follows the other transistor, whose base is at its own peak. The peak Vce is therefore about the base drop below vcc, plus Vbe, plus (1 - k) of the single-ended swing, where k (about 0.6) is the share of the tank swing that the coupling capacitors bring to the base. The amplitude enters with a weight of only 0.4, so the tail current and the bank's bias, which move the amplitude, move the peak little. A 30 % cut of the amplitude would be needed for 50 mV.

Band 0 at vtune 0.85 V was run alone, with the bias cell's operating point, at each corner and at -40, 27 and 125 C (build/exp in the work tree, schematic with estimated wire loads, about 1.5 CPU s a run). The base drop was 0.364 to 0.386 V at every corner. With the cell as it stood, the table gives the peak Vce (V).

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.368 | 1.329 | 1.273 |
| slow | 1.384 | 1.361 | 1.332 |
| fast | 1.363 | 1.314 | 1.242 |
| ss_rc_fast | 1.441 | 1.420 | 1.402 |
| ff_rc_slow | 1.328 | 1.279 | 1.206 |

The weak HBT's Vbe and the cold end add. ss with bcs passives at -40 C, which no crossing names but the specification allows, is the worst point.

## 3. Fix

The base bias resistor xrb is 9 um long instead of 11.5 um, so the base drop is 0.28 V instead of 0.36 V, and the emitters rise by the same amount. The drop was tried at three lengths with the larger clock followers in place (the table gives the peak Vce in V and the largest forward collector-base voltage in V, band 0, vtune 0.85 V).

| xrb length | ss_rc_fast -40 C | ss_rc_fast 27 C | ss_rc_fast 125 C | fast -40 C, Vbc forward |
|---|---|---|---|---|
| 11.5 um | 1.440 | 1.419 | 1.401 | 0.611 |
| 9.5 um | 1.377 | 1.352 | 1.325 | 0.678 |
| 9 um | 1.363 | 1.336 | 1.306 | 0.696 |
| 8.5 um | 1.349 | 1.319 | 1.288 | 0.711 |

The 9 um resistor holds every corner and crossing under 1.37 V at -40, 27 and 125 C. The forward collector-base voltage rises by the same 80 mV. It is largest at fast and -40 C (0.70 V), where the core's own Vbe at 2.5 mA is 0.90 V, and at the hot corners it stays under 0.37 V. The tail node rises by about 60 mV, which gives the tail transistor more headroom. Against the 11.5 um resistor the amplitude of band 0 moved by -2.3 % (ss_rc_fast, 125 C) to +1.8 % (ff_rc_slow).

## 4. Check

The short bench on commit 9f3b4f6 gave a peak Vce of 1.306 V at ss_rc_fast and at most 1.309 V (ss_cold) over the four crossings and tt, slow and fast, each at its own temperature. The model bench at slow, which also runs both temperature ends, gave 1.307 V. The phase noise at 1 MHz moved by less than 0.15 dB at every corner and crossing. The runs and their figures are in the datasheet's crossings section (section 3, the oscillator's tables).
