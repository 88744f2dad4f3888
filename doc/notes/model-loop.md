# Model: loop, noise and spurs

The loop model is phase-domain Python beside the modulator (model/filter.py, loop.py, noise.py, spurs.py). It takes the filter as the transfer Z(f) from pump current to the varactor node vt, read from an AC run of lpf with the oscillator's vtune input at the corner, because the varactor's feed adds a pole at 9 to 24 MHz that the impedance at vtune does not show. The analytic network of filter.py (lpf, xrt and a capacitive load at vt) serves the sizing, the resistor noise and the reference-rate simulation, fitted to the AC table where one exists.

## 1. Equations

The open loop is G(f) = Icp Z(f) Kvco / (N j 2 pi f), with Icp in A and Kvco in Hz/V. The phase margin is 180 deg plus the phase of G at the highest frequency where |G| falls through 1. T = G / (1 + G) carries the reference, pump and modulator to the output (the reference and pump with a further N), and S = 1 / (1 + G) carries the oscillator and any noise at vt.

L(f) is the single-sideband phase noise, equal to the two-sided PSD of the phase. Jitter is sqrt(2 int L df) / (2 pi f0) from 10 kHz to 30 MHz, integrated as a power law between points. Every jitter figure is an estimate.

The step response is that of a reference phase step. A positive step moves the reference edge earlier, so the reference's lead on the divider grows and vt rises. It is taken by FFT of T on a 5 kHz grid to 1 GHz.

The reference spur of harmonic k is 20 log10(Kvco |I_k Z(k f_ref) S| / (2 k f_ref)), I_k the Fourier amplitude of the pump's locked current over one reference period.

The fractional spur comes from a reference-rate simulation. The pump's charge Q(lead) lands on the filter at each reference edge, the filter state moves by exp(A T) and the oscillator phase by Kvco / f0 times the integral of vt over the cycle, and the lead is L0 plus the divider's running quantisation c / f0 less that phase. The pump curve is split into a straight line inside the loop, solved by convolution with the closed loop's impulse response, and the rest, iterated until the lead moves less than 1e-17 s. A word runs 8192 cycles to settle and then a whole number of modulator periods (65521, three of them or more), so the line at f_ref / 65521 sits on its own bin. A line is a bin whose five-bin Hann lobe holds 10 dB more than the noise expected there.

## 2. Inputs

The table below lists what the model bench passes in.

| Input | Kind | From |
|---|---|---|
| Z(f) to vt | AC table freq_hz, re_v_a, im_v_a | AC run of lpf with the vco's vtune input |
| Kvco, N | local slope, target over f_ref | tuning tables |
| Icp | pump gain, A | pump curve slope at the locked lead |
| Oscillator | L(f) by source | .noise at the cycle's bias points weighted by the impulse sensitivity |
| Pump and bleed | current PSD, A^2/Hz, duty weighted | .noise at the locked duty |
| Filter | voltage PSD at vt, V^2/Hz | .noise of the AC deck, or resistor_noise of the network |
| Reference | floor, dBc/Hz at 125 MHz | assumed -150 dBc/Hz |
| Modulator | order 3 formula, or the pump-curve simulation | model/mash.py |

## 3. First-cut estimates

The figures below come from the model with first-cut inputs at tt (band 8, Icp 120 uA, Kvco 140 MHz/V, N 23.76, the drawn filter with 1.13 pF at vt). The oscillator is the -108 dBc/Hz at 1 MHz of the budget with a 100 kHz flicker corner, the pump and the bleed are 4kT gm at 0.18 and 0.15 mS, none of them measured. They are not plotted. The plot of section 4 replaces them.

| Source | Jitter, 10 kHz to 30 MHz |
|---|---|
| Oscillator | 505 fs |
| Pump | 155 fs |
| Bleed | 141 fs |
| Filter resistors | 203 fs |
| Reference | 77 fs |
| Modulator, shaped formula | 327 fs |
| Total | 0.67 ps rms |

The modulator term holds only for a straight pump curve. A curve whose slope moves 5 % over the modulator's lead range folds the modulator noise into the loop band (see model-pump-folding.md). The modulator term is then 0.57 ps, and 1.3 ps with the curve measured before the pump's repair.

Over the word sweep (1, 2, 3, 16, 255, 4096, 16380, 32760, 32761, 49141, 65504, 65519, 65520 at n_int 23), a straight pump curve of 117.6 uA gives no line above -89 dBc. The line at f_ref / 65521 (1.908 kHz) stands at -90.1 dBc for the words one LSB above and below an integer, where the modulator's running phase averaged over its own period gives -90.3 dBc. With a curve whose slope moves 5 % no line stands clear of the folded noise at word 32761, whose loudest five-bin lobe is -65.1 dBc. Each word costs about 0.6 CPU s.

The phase margin and the reference spur with the resized filter are in lpf-varactor-load.md.

## 4. Estimate from the model bench at tt

The model bench writes the closed-loop phase noise of each source and the total, in dBc/Hz from 10 kHz to 30 MHz, as phase_noise.csv in its run folder. Its first line names the corner, the carrier and the band. The sources are those of section 2 at the middle of the output range, with the pump and the bleed together in one column gated at the locked duty. model/noise_plot.py reads that table and draws doc/phase_noise_tt.png, a model estimate on the schematic with estimated wire loads.

The plot comes from `signoff sim signoff/clkgen.toml model --corner tt -j 1` on commit 301fa4b, at 2.970 GHz in band 7. Every figure that run printed equals, to the digits given there, the tt figure of the datasheet from the whole sign-off run on commit 33fd87a, and the run took 366 CPU s. The table below gives the jitter of each source, integrated from the table as the plot's legend does.

| Source | Jitter, 10 kHz to 30 MHz |
|---|---|
| Oscillator | 273 fs |
| Pump and bleed | 616 fs |
| Filter resistors | 238 fs |
| Reference, assumed -150 dBc/Hz | 65 fs |
| Modulator, measured pump curve | 294 fs |
| Total | 0.776 ps rms |

The pump and the bleed give most of the jitter, and they are the largest source at every offset up to 2.2 MHz.
