# Oscillator: clock common mode at ss and -40 C

## 1. Failure

The clock common mode from vco_buf was 0.515 V at ss_cold (ss, wcs, 1.14 V and 1.425 V, -40 C), against at least 0.55 V. The divider's first cell and the output buffer are designed and run for 0.55 to 0.8 V (Oscillator: three rows missed at the crossings).

## 2. Cause

The followers sit one Vbe below the tank's common mode, which is vcc. Their Vbe at 1 mA with Nx=2 was 0.912 V at ss_cold, and the run with one change at a time showed that the level follows vcc and temperature and not the MOS or resistor corner.

## 3. Fix

The followers xq1 and xq2 have Nx=10 instead of Nx=2, at the same 1 mA. Band 9 at vtune 0.30 V and band 0 at vtune 0.85 V were run alone with the bias cell's operating point (build/exp in the work tree, schematic with estimated wire loads). The table gives the common mode (V) of band 9 at the corner's own temperature.

| Followers | ss_cold | fast | ff_rc_slow |
|---|---|---|---|
| Nx=2 | 0.514 | 0.676 | 0.682 |
| Nx=4 | 0.538 | 0.697 | 0.702 |
| Nx=8 | 0.557 | 0.715 | 0.719 |
| Nx=10 | 0.562 | 0.720 | 0.724 |

The gain is more than the ratio of areas alone gives (VT ln 5 is 32 mV at -40 C, the run gave 48 mV), and the rest was not separated. The larger followers load the tank a little more and lower band 0 by about 5 MHz. The short bench's highest frequency fell by 5 to 11 MHz with both changes of the cell, and it stays 74 MHz or more above 3.04 GHz. With the lower base drop of the core (Oscillator: peak Vce of the core pair with fast passives) the common mode at the seven corners and crossings lies between 0.56 and 0.74 V at each one's own temperature.

The short bench on commit 9f3b4f6 gave 0.563 V at ss_cold and 0.704 to 0.733 V at tt, slow, fast and the other three crossings, and the model bench 0.720 V at slow (0.648 V before).

## 4. Limits of the fix

The level still rises by about 1 mV/K with temperature (0.644 V at -40 C and 0.803 V at 125 C at tt in band 0) and follows vcc one for one. At ff with 1.575 V and 125 C, a combination the specification allows but no corner or crossing holds, band 0 gave 0.883 V, over the 0.8 V that the divider and the output buffer assume. The Nx=2 followers gave 0.814 V there, so that combination was already over before the change.

The drawn divider cell's bench takes its clock from vco_buf itself and still counted 0 cycles off at every corner and crossing. The divider bench drives the chain at a fixed 0.675 V and the output buffer bench at 0.55 and 0.8 V, so neither was rerun.

## 5. Level shift

The followers now reach the clock outputs through a shift resistor whose current grows with vcc - Vbe - Vgs, against a fixed pull-up (Oscillator: clock level shift over temperature and supply). The level then holds 0.63 to 0.74 V over process, -40 to 125 C and vcc 1.425 to 1.575 V, and the short bench on commit ac0de45 gives 0.635 V at ff_cold_low and 0.734 V at ss_hot_high, the two new ends, and 0.700 V at ff with 1.575 V and 125 C.
