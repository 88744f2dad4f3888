# Oscillator: three rows missed at the crossings

The short oscillator bench (benches/vco_short.py) ran once at each crossing in `make crossings` on commit 72642cb, schematic with estimated wire loads. It missed one row at each of three crossings. Each suspect below was moved in a copy of the run's own deck, one change at a time, by hand on one core (build/cross-exp/start and build/cross-exp/osc).

## 1. Bias lines settle late at ff_hot

vco_start_settle_us was 2.656 us at ff_hot (ff, bcs, 1.14 V and 1.425 V, 125 C), against at most 2.05 us. The line vg2 sits 1.93 mV above its final value while start shorts its 125 kOhm filter resistor. The release adds 0.3 mV, and the line then falls back through the filter's 2.5 us time constant, so it is inside the 2 mV band only at 2.67 us. The final value lies below the bypassed one, which fits a DC current drawn from the line through the filter resistor.

| Start deck at ff_hot | Settled (us) | vg2 less its final value at 1.99 us (mV) |
|---|---|---|
| as run | 2.656 | 1.93 |
| 27 C | 0.966 | 1.30 |
| mos_ss | 1.439 | 0.17 |
| res_wcs | 3.141 | 2.07 |

The offset falls with the MOS corner and the temperature and rises with the resistance, as a MOS leakage current through the filter resistor would. Which device on vg2 leaks was not found.

## 2. Clock common mode low at ss_cold

vco_buf_cm_v was 0.515 V at ss_cold (ss, wcs, 1.14 V and 1.425 V, -40 C), against at least 0.55 V. The lowest point is band 9 at vtune 0.30 V.

| Band 9, vtune 0.30 V, ss_cold | Clock common mode (V) |
|---|---|
| as run | 0.514 |
| 27 C | 0.565 |
| vcc 1.5 V | 0.588 |
| hbt_typ | 0.525 |
| mos_tt | 0.514 |
| res_typ | 0.510 |

The common mode follows vcc one for one and rises by 51 mV from -40 to 27 C, the followers' Vbe. The MOS and resistor corners leave it in place. It is the low supply and the cold Vbe together, which no sign-off corner pairs. Whether the divider's first cell and the output buffer still work from 0.515 V was not run.

## 3. Peak Vce at ss_rc_fast

vco_vce_peak_v was 1.4022 V at ss_rc_fast (ss, bcs resistors and capacitors, wcs HBT, 1.14 V and 1.425 V, 125 C), against the least BVCEO of 1.4 V. The peak is in band 0 at vtune 0.85 V, at 3.448 GHz.

| Band 0, vtune 0.85 V, ss_rc_fast | Frequency (GHz) | Tank amplitude (V) | Peak Vce (V) |
|---|---|---|---|
| as run | 3.448 | 0.718 | 1.402 |
| res_wcs | 3.443 | 0.584 | 1.357 |
| cap_wcs | 3.144 | 0.592 | 1.371 |
| hbt_bcs | 3.448 | 0.700 | 1.230 |
| 27 C | 3.444 | 0.873 | 1.420 |

The bcs resistors and capacitors raise the tank's amplitude, and the weak HBT's larger Vbe lowers the emitters, so the two add. The same point at 27 C gives 1.420 V, so the peak is no property of the hot end alone.

## Mends

Each case was mended on commit 9f3b4f6, and the short bench was rerun at the four crossings and at tt, slow and fast. The notes "Oscillator: peak Vce of the core pair with fast passives", "Oscillator: clock common mode at ss and -40 C" and "Oscillator: bias lines settle late at ff and 125 C" give the runs. The last of them found that the DC current suspected in section 1 flows from nf, the tail transistor's gate line, and not from vg2.
