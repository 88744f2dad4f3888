# Charge pump: bleed noise comes from the reference chain

The bleed is always on, so it sets the pump's output noise between pulses. A .noise run of the pump alone at tt (schematic, icp_sel 10, up and down off, ib from an ideal 20 uA source, output held at 0.6 V through 10 kOhm) gave 9.4, 4.5 and 3.7 pA/rtHz at 10 kHz, 100 kHz and 1 MHz, and 4 to 6 pA/rtHz from 1 to 10 MHz. The device contributions are listed below at 10 kHz and 1 MHz.

| Devices | 10 kHz | 1 MHz |
|---|---|---|
| pmos reference diode xm4 | 6.6 pA/rtHz | 2.1 pA/rtHz |
| replica pmos xm7 and nmos xm11 | 4.3 pA/rtHz | 1.5 pA/rtHz |
| nmos reference xm1 and xm3 | 3.8 pA/rtHz | 1.6 pA/rtHz |
| bleed xm58 and xm60 | 3.4 pA/rtHz | 1.7 pA/rtHz |

About three quarters of the noise power reaches the bleed through vbn from the reference chain, mostly as flicker, and the rest is the bleed's own channel noise. Degenerating the bleed is not open, because vbn sits at 0.30 V at tt and a source resistor would leave the bleed in deep weak inversion. Feeding the bleed gate from vbn through an RC filter was tried in the same run. Weighted by a second-order loop response at 0.9 MHz over 10 kHz to 10 MHz, the idle noise power was 1.66e-17 A2 without the filter, 2.19e-17 A2 with 200 kOhm and 10 pF (corner 80 kHz), 1.48e-17 A2 with 100 kOhm and 20 pF, and 9.7e-18 A2 with 50 kOhm and 80 pF. A filter with its corner near 80 kHz adds the resistor's noise below the corner and passes the chain's flicker, so it gains at most 0.5 dB at an area that can be built. A corner near 1 kHz (2 MOhm of rhigh and 80 pF) gave 2.2e-19 A2, but settles in about 1 ms and left the bleed gate unsettled in ngspice's transient operating point, so it needs a bypass switch for start-up. None of these filters was kept, and the bleed is fed from vbn as before.

The same chain carries the bias cell's noise into the up and down currents (model-pump-bias-noise). A filter on the reference gate lines vbr and vbp, with a switch that shorts its resistor while preset is high, would quiet the bleed, the replica and every pump segment at once. Such a filter is in the release: the bleed's segments take vbnf, a copy of vbn through 250 kOhm with 55 pF (about 11 kHz), shorted while preset is high (pump-bias-filter.md).
