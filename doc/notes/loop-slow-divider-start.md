# Loop bench: divider delay run at the slow corner gives too few edges

In the first whole sign-off run the loop bench stopped at the slow corner before its settling run, with "divider gave fewer than two edges after start-up". The divider delay deck (bias, vco with coil at band 3, vco_buf, mmd and obuf, 22 ns) counted rising div edges from 10 to 22 ns only. That window of 12 ns is shorter than two divider periods of 7.77 ns at the commanded ratio 23, so one edge fell in it and the bench stopped. The divider was not at fault. It divides by 23 from its second cycle and counts 15 clocks in its first, from its DC state (review run of the same deck at slow). The earlier reading of this note, a period near 15 ns, misread the waveform.

The divider run now lasts the start-up allowance, the two cycles of the reset ratio and one modulator cycle, from the oscillator's frequency at the preset vctrl (30 ns at tt). Every cycle from the first commanded one is checked against the ratio the modulator logged for it, and a run with too few edges stops the bench with the number of rising edges it found in the run's length.
