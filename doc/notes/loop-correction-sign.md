# Loop bench: correction sign

## 1. First attempt, one sign at tt

The first ten-cycle run on transistors at tt (band 7, icp_sel 10) placed each reference edge 1.239 ns ahead of its divider edge for ten cycles, the locked offset of the settling run plus 100 ps, and then 1.039 ns ahead for ten more, in one run. The net charge into the filter was -2.9 fC over the first ten cycles and -99.6 fC over the second, so correction_sign was 0. The run started after about 20 ns of bleed alone with the detector off, its second window inherited the first one's state, and the locked offset came from the settling run, whose divider edge is a behavioural one through a kit inverter.

## 2. Rebuilt runs

The sign is now judged on runs that share one start and differ only in their offset.

1. The zero-charge lead is found with the divider's own edge. The divider run (every block on transistors, detector and pump off) gives the shape of div, and four short runs of the bias, detector, pump and filter with the vco's vtune input, driven by that shape, give the net charge a cycle at leads 0.7, 1.0, 1.3 and 1.6 ns (mean of the last 4 of 12 cycles). The lead where it crosses zero is interpolated.
2. Two runs with every block on transistors start from the same operating point. Each places its reference edges ahead of the divider edges predicted from the divider run and the modulator's words, ten cycles at the zero-charge lead with the detector on, then ten at that lead plus or minus 400 ps. They run side by side.
3. The sign holds where the net charge of the ten offset cycles, bleed included, is positive for the lead and negative for the lag. Their difference over the difference of the measured leads is the incremental gain. The same two runs give the count of divider cycles off their ratio and the power over the ten preconditioning cycles.

## 3. Results

The first run of this method at tt (band 8, icp_sel 10, signoff sim of the loop bench) found the zero-charge lead at 1.012 ns, with -43.3, -7.6, +28.4 and +64.1 fC a cycle at 0.649, 0.949, 1.249 and 1.549 ns. The leads reached in the two runs were 1.204 and 0.452 ns, not 1.412 and 0.612 ns, because the divider run then kept the pump on and its bleed alone pulled vtune down by 70 mV in 38 ns, so the frequency from its end was 5.7 MHz low and the predicted edges came late. The charges were +240.8 and -633.7 fC, correction_sign 1, incremental gain 116 uA, 0 of 44 divider cycles off their ratio and 20.8 mW. The divider run now holds the pump off, so vctrl holds and the offsets come out of equal size.

At slow (band 4, icp_sel 10, signoff sim of the loop bench, charges measured again after a fix to the bench's power window) the zero-charge lead was 1.023 ns, the two runs reached 1.392 and 0.632 ns, and the charges were +360.1 and -398.3 fC, correction_sign 1, incremental gain 99.7 uA, with every divider edge within 72 ps of its prediction.

At fast (band 13, icp_sel 10, measured in the same way) the zero-charge lead was 0.968 ns, the two runs reached 1.370 and 0.628 ns, and the charges were +527.9 and -460.2 fC, correction_sign 1, incremental gain 133 uA, with every divider edge within 118 ps of its prediction.

The rerun at tt with the pump held off in the divider run found the zero-charge lead at 1.008 ns and gave +425.2 and -445.6 fC, correction_sign 1, incremental gain 115.6 uA, 0 of 41 divider cycles off their ratio and 21.1 mW.
