# Model: pump curvature folds the modulator noise into the loop band

The modulator moves the divider edge over about 0.7 ns either side of the locked lead, so the pump works across 0.3 to 1.8 ns of its charge curve every few cycles. In the reference-rate simulation (model/spurs.py, word 32761, n_int 23, band 8 at tt with the drawn filter) a straight curve leaves the modulator's noise where the shaped formula puts it, -162 dBc/Hz at 100 kHz. Bending the curve alone, with every other input held, raises the noise inside the loop band as listed below, so the cause is the curvature. The loudest lobe is the largest five-bin sideband power of the word's record.

| Pump curve, slope over 0.2 to 2.0 ns | L(100 kHz) | Modulator jitter, 10 kHz to 30 MHz | Loudest lobe |
|---|---|---|---|
| Straight, 118 uA | -161.7 dBc/Hz | 0.32 ps | -96.1 dBc (a line at 1.908 kHz) |
| 124 to 112 uA (+-5 %) | -107.1 dBc/Hz | 0.57 ps | -65.1 dBc (noise) |
| 130 to 106 uA (+-10 %) | -101.2 dBc/Hz | 0.98 ps | -59.2 dBc (noise) |
| 115, 103 and 82 uA at 0.2, 1.1 and 2.0 ns | -97.8 dBc/Hz | 1.30 ps | -55.9 dBc (noise) |

The last row is the curve measured at tt before the dummy-node repair. A pump at the edge of its own slope row (every slope within 10 % of the static current) would take most of the 1.5 ps jitter limit by this term alone. The jitter figure of the model bench must therefore take the modulator term from the simulation with the measured curve (spurs.fractional_noise, passed as a noise.Output source), not from the shaped formula. The spur figure is not at risk, since the folded noise carries no line.
