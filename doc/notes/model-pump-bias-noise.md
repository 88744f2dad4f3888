# Model: bias cell noise through the charge pump sets the jitter

The model bench at tt (signoff sim, schematic with estimated wire loads) gives a jitter estimate of 3.16 ps from 10 kHz to 30 MHz, of which 3.12 ps comes from the pump, and 3.34 and 3.13 ps at slow and fast. The pump's output current noise at icp_sel 10, up on and vctrl 0.6 V, was 90 pA/rtHz at 1 MHz in the bench's pump .noise deck at tt (bias cell, pump, output held through a noiseless 100 Ohm sense resistor). The per-device contributions of that run put the bias cell's devices first (xbias.xm_ia and xm_ib, then xm_la, xm_lb, xm_b and the resistors xr1a to xr1d), ahead of every pump device.

The pump's reference was then fed from an ideal, noiseless 20 uA source in place of the bias cell's ib_cp, every other line unchanged. The output noise at 1 MHz fell from 90 to 19 pA/rtHz, and the largest contributors became the pump's own reference devices (xcp.xm4, xm25, xm3). The bias cell's noise therefore reaches the pump output unfiltered through ib_cp and the pump's reference mirror, scaled by the mirror ratio.

The fix is in the pump or the bias cell and is not made here: an RC filter on the pump's reference gate lines (vbr and vbp) with its corner well below the loop bandwidth, as the oscillator's tail and varactor lines got (vco-bias-line-noise.md), or a quieter ib_cp. By the ratio above, the pump's share of the jitter would fall to about 0.65 ps with the reference noise removed. That figure is scaled from the two .noise runs, not simulated through the model.

A pump with 1 kHz filters on its gate lines and a preset bypass was built afterwards and gave 0.58 ps at tt in the model bench, but its leakage offsets and 150 us time constant were too large. The pump in the release filters the same lines at about 11 kHz (250 kOhm and 55 pF a line) with the preset bypass. The model bench gave 0.776, 0.818 and 0.760 ps at tt, slow and fast with it, 0.59 to 0.66 ps of it from the pump, all model estimates (pump-bias-filter.md).
