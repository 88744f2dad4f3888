# clkgen datasheet

## 1. Design

clkgen multiplies a 125 MHz reference to 2.90 to 3.04 GHz in steps of 1.908 kHz. A cross-coupled npn13G2 LC oscillator with a 4-bit cap_cmim bank and a MOS varactor is divided by a chain of four 2/3 cells, and a 16-bit third-order HK-MASH sets the ratio between 20 and 28 on every divider cycle. The stages of the modulator use the moduli 65521, 65519 and 65497, so a constant word repeats only after their product and even one LSB from an integer gives no short cycle. The mean ratio is N + X/65521.

The tristate detector drives a replica-fed charge pump whose bleed of Icp/8 keeps the reference about 1 ns ahead of the divider in lock. Every comparison then lands on the up side, the pump works on one branch, and its up/down mismatch cannot fold the modulator noise into spurs. The filter is passive and third order, from rppd and cap_cmim.

Every figure below is from a schematic simulation with the kit's device models, junction areas computed from the drawn widths and finger counts, and estimated wire loads as cparasitic. No block is drawn yet. Each table names the bench that made it. The benches are run by `signoff run signoff/clkgen.toml` at the corners of section 3, and doc/signoff_table.md holds the full table of the last whole run.

## 2. Pins

The analog top (cells/clkgen.spice) has the pins below. The logic that drives the control pins is not built yet, so the benches drive them.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.2 V | detector, pump, CMOS divider cells, output buffer |
| vcc | supply | 1.5 V | oscillator, buffer, CML divider cells, bias |
| vss | supply | 0 V | ground |
| ref_clk | in | CMOS | 125 MHz reference |
| div | out | CMOS | divider output, clock of the modulator |
| clk_out | out | CMOS | output clock, 50 fF load |
| p0 to p3 | in | CMOS | ratio less 16, from the modulator |
| b0 to b3 | in | CMOS | band, 0 is the highest frequency |
| sel0, sel1 | in | CMOS | pump current 60, 90, 120 or 180 uA |
| en | in | CMOS | bias, detector, pump and output buffer on |
| preset | in | CMOS | ties the filter to vmid (0.6 V) |
| vctrl | out | analog | filter output, for test |

## 3. Operating conditions

The sign-off corners are listed below. The crossings of the ranges (slow process cold, fast process hot at low supply) are run outside CI.

| Corner | MOS | R, C, HBT | vdd | vcc | Temperature |
|---|---|---|---|---|---|
| tt | tt | typ | 1.20 V | 1.500 V | 27 C |
| slow | ss | wcs | 1.14 V | 1.425 V | 125 C |
| fast | ff | bcs | 1.26 V | 1.575 V | -40 C |

## 4. Oscillator

The tank is a 1 nH coil (pi model outside the cell, series resistance for a Q of 12 at 27 C with the top metal's temperature coefficient) with 2.08 pF of fixed MIM, a binary bank of 16 bands and two varactor sections biased 0.38 V apart to flatten Kvco over vtune. The 5 mA tail is a mirror of the 100 uA bias current. The varactor gates sit one Vbe above ground plus fixed offsets, so they fall about 1.1 mV/K. That cancels the drift of the varactor threshold and of the coil's Q, and a band found at one temperature extreme still reaches its word at the other with vmid held flat at 0.60 V.

The table below gives the figures of the bench `vco` (benches/vco.py), which runs every band at vtune 0.30, 0.45, 0.60, 0.75 and 0.85 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest frequency of the set (GHz) | 2.725 | 2.607 | 2.861 |
| Highest frequency of the set (GHz) | 3.233 | 3.099 | 3.378 |
| Least band overlap inside 2.90 to 3.04 GHz (MHz) | 43.8 | 40.8 | 39.3 |
| Kvco, least and largest (MHz/V) | 109 / 192 | 80 / 173 | 92 / 204 |
| Least band tuning, in band steps | 2.53 | 2.29 | 2.65 |
| vtune after a full temperature swing, up / down (V) | 0.775 / 0.428 | 0.805 / 0.407 | 0.760 / 0.430 |
| Oscillator current (mA) | 4.92 | 4.09 | 5.75 |

The tuning curves at tt are plotted in vco_tuning_tt.png (generator benches/vco_plot.py). Phase noise has not been simulated yet.

## 5. Detector, pump and filter

The detector uses kit flip-flops (sg13g2_dfrbp_1) with a reset delay of an rppd and gate delays, and its outputs are gated by the reset line so that a pulse ends before the flip-flops' own slow reset. The pump is built of 5 uA fingers switched in segments for the four currents, with a servo amplifier that sets the nmos bias from a replica at vctrl and a second amplifier that holds the dummy node at vctrl.

The filter values are given below for Icp 120 uA, Kvco 130 MHz/V, N 24 and a 1 MHz crossover.

| Element | Value | Purpose |
|---|---|---|
| C1 | 2.36 pF | pole at 7 times the crossover, with C2 in series |
| R2 | 9.78 kOhm | zero at a seventh of the crossover |
| C2 | 113.8 pF | 84 units of 1.35 pF |
| R3 | 52.8 kOhm | pole near 5 MHz against the bleed's reference spur |
| C3 | 0.60 pF | C1/4 |

The benches `pump` and `pfd` give the figures below. Mismatch is the worst over vctrl 0.3 to 0.85 V, and the seed figure is the worst of 20 mismatch seeds.

| Figure | tt | slow | fast |
|---|---|---|---|
| Up/down mismatch at icp_sel 10 (%) | 0.13 | 0.09 | 0.17 |
| Worst of 20 seeds (%) | 1.53 | 1.31 | 1.79 |
| Up current at 0.6 V (uA) | 118.8 | 116.1 | 123.1 |
| Bleed at 0.6 V (uA) | 14.9 | 15.5 | 14.7 |
| Reset delay (ps) | 218.6 | 283.6 | 164.4 |

## 6. Divider

The first two cells are CML on vcc, with one level of npn13G2 pairs over sg13_lv_nmos clock switches, and the clock is AC-coupled into them. The last two are static CMOS. Each cell reads its program bit only during its own modulus pulse and holds it for the rest of the cycle, so a bit may change anywhere from the div edge to 3.36 ns after it (worst corner, ratio 16). A word that arrives after div edge k sets the cycle from edge k+1 to k+2. The output is set by the first cell's modulus output and cleared from the last cell, so it is stretched to 45 to 61 % over ratios 20 to 28 before it leaves the CML domain through emitter followers into cml2cmos.

The bench `divider` clocks the chain at 3.5 GHz and drives the program bits from kit flip-flops clocked by div, through every ratio from 16 to 31 and every change of ratio between 20 and 28. Its figures are below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Cycles off the commanded ratio, of 98 | 0 | 0 | 0 |
| Mean div duty (%) | 56.8 | 61.2 | 53.8 |
| Power at 3.5 GHz (mW) | 5.88 | 5.38 | 6.37 |
| cml2cmos delay, worst common mode (ps) | 266 | 358 | 215 |

## 7. Bias and output buffer

The bias is a current-mode bandgap on vcc, because Vbe at -40 C leaves too little of a 1.14 V supply. It sources every block's reference current from pmos mirrors and gives vmid through a buffer strong enough to preset the filter. The output buffer takes the CML clock through two CML stages and a CMOS chain into 50 fF.

| Figure | tt | slow | fast |
|---|---|---|---|
| vmid (V) | 0.600 | 0.597 | 0.602 |
| Start from en (us) | 0.64 | 0.83 | 0.55 |
| Output duty at 3.04 GHz (%) | 50.9 to 51.0 | 49.2 to 50.7 | 50.8 to 50.9 |
| Output buffer current (mA) | 2.30 to 2.38 | 1.95 to 2.05 | 2.62 to 2.68 |

## 8. Modulator

The modulator (rtl/hk_mash.sv, rtl/hk_efm.sv) holds three Hosseini-Kennedy error-feedback stages. Stage i forms v = x + e + a_i y from its input, its stored error and its last output, gives y = 1 where v reaches 2^16 and keeps e = v - 2^16 y, which makes its modulus 2^16 - a_i (after "Study of Spur Reduction Technique for MASH Delta-Sigma Modulator", section II.2). The outputs are combined as y1 + (1 - z^-1) y2 + (1 - z^-1)^2 y3 in -3 to +4, and the ratio register holds n_int + y. One register sits between the stages, so y[n] reaches the ratio on div edge n + 4. Mode 1 is the conventional MASH 1-1-1 (modulus 2^16) and modes 2 and 3 give the integer n_int. The stage registers hold v in three bits above the word, because a later stage's input can take v past twice the modulus.

The bench `mash` runs the Python model (model/mash.py) and the RTL in Icarus. The 8-bit model with a one-LSB input repeats after 14,457,349 cycles (251 x 241 x 239), where the conventional MASH repeats after 512. Over nine 16-bit words of 100,000 cycles each from reset, and five conventional words, the RTL and the model gave no differing word.

## 9. Closed loop

The bench `loop` (benches/loop.py) runs the two loop runs at each corner. It first fits the oscillator on transistors at the corner (the band nearest 2.970 GHz at vmid and its tuning curve) and measures the divider's clock-to-output delay. The settling run then keeps the bias, detector, pump and filter on transistors, with a phase-domain oscillator and divider fitted from those runs and no carrier, and the HK-MASH acting through d_cosim. It starts from the preset band and vctrl with a phase error, locks, and takes a 100 ps reference step at 4 us. The second run puts every block on transistors for ten reference cycles at the locked offset plus 100 ps and ten more at the locked offset less 100 ps. The target word is n_int 23 with frac 49796 (2.970 GHz).

The table below gives the figures of the whole sign-off run at commit c6b1ea7 at tt (schematic). The settled frequency error is the drift of the detector time error over 2.5 to 4 us, after each divider edge is corrected for the modulator's accumulated quantization. No noise source is in either run.

| Figure | tt |
|---|---|
| Settled frequency error | 1.44 ppm |
| Locked reference lead | 1.139 ns |
| vctrl in lock | 0.635 V |
| Band, icp_sel | 7, 10 |
| Divider cycles off the commanded ratio | 0 of 21 |
| Net charge, offset +100 ps and -100 ps | -2.9 fC and -99.6 fC |
| Power of the locked loop | 20.6 mW |
| CPU of fit, settling run and ten cycles | 67 s, 1024 s, 1128 s |

The net charge at +100 ps should be positive, so the sign row is missed at tt (doc/notes/loop-correction-sign.md). At the slow corner the divider delay run gave too few divider edges, and at the fast corner the settling run stopped at 1.99 us on a time step too small, so neither corner has loop figures yet (doc/notes/loop-slow-divider-start.md, doc/notes/loop-fast-settle-timestep.md).

The whole loop on transistors at tt (make loop-full) was run once for 0.65 us from the fitted vctrl with the reference 100 ps from the design lead. It did not settle within that time. Its figures and CPU time are in loop_full.md.

## 10. Not characterised yet

The figures below are not simulated yet, and each stands in signoff/pending: phase noise and jitter, phase margin, reference and fractional spurs, lock time through the band search, and the model comparison. The logic, the layout of the CML divider cells and the four planted faults are not built yet, and no bench has been run at the crossings except cml2cmos, bias and obuf.
