# clkgen whole loop on transistors

## 1. Run

The loop-full bench (benches/loop_full.py) runs the whole loop once at tt (mos_tt, res_typ, cap_typ, hbt_typ, 1.2 V and 1.5 V, 27 C) with every analog block on transistors: bias, pfd, cpump, lpf, vco with its coil, vco_buf, mmd, and obuf into 50 fF. The modulator acts through d_cosim in Icarus, and its program bits reach the divider through kit inverters. The figures are from the schematic (transistors, estimated wire loads as cparasitic), and the run holds no noise source.

The oscillator is fitted at the corner first (band 7, Kvco 139 MHz/V, icp_sel 10), and the filter starts at the vctrl where the fit gives 2.970 GHz (0.6354 V). The pump is enabled from the operating point. The detector is enabled at 5.83 ns, after the divider's reset count has begun and before the first reference edge, so that it never pairs an edge of the reset count. The reference is placed so that the divider would lag it by 1.1 ns on average over the run, which is the loop bench's locked lead of 1.0 ns plus 100 ps. No settling run of the present netlist had finished, so the reference lead is the loop bench's design value and not a measured one.

The stop time is 0.65 us. The whole deck costs about 4.7 CPU seconds for each simulated nanosecond at tt (ten-cycle runs of the loop bench), and 0.65 us keeps the run within about one hour. This is shorter than the specification's 1 MHz loop needs to settle a 100 ps step to 10 ps, so the run shows the start of the transient only.

## 2. Results

The table below gives the figures of the run. The settled figures are taken over the last quarter of the compared divider cycles (0.48 to 0.64 us), the detector time error is corrected for the modulator's quantization, and the frequency error is the drift of that error.

| Figure | Value |
|---|---|
| Stop time | 0.65 us |
| Divider cycles compared | 80 |
| Detector time error, first cycle | 1.798 ns |
| Detector time error, last cycle | 1.964 ns |
| Frequency error, last quarter | -151 ppm |
| Mean reference lead, last quarter | 1.19 ns |
| Settled within 10 ps | no, not within 0.65 us |
| Count errors | 0 of 80 cycles |
| Power, last 8 reference cycles | 20.56 mW |
| vctrl, start and end | 0.6354 V, 0.6377 V |
| CPU, closed-loop pass | 3195 s |
| CPU, whole bench | 3457 s |

The run ended at its stop time without a simulator error but has not settled. The detector error first held near 1.80 ns for 0.13 us, then grew by about 170 ps as vctrl fell to 0.627 V at 0.26 us. vctrl then climbed back to 0.637 V, and the growth of the error slowed from about -480 ppm to -151 ppm in the last quarter. The loop was still pulling in at 0.65 us, so the settling time to 10 ps is not measured. The detector error against time, one row for each divider cycle with vctrl, is in loop_full_error.csv in the run folder.

## 3. Command

The run was made with the header and netlist that `signoff sim signoff/clkgen.toml loop --corner tt` writes, copied to the run folder first.

```
SIGNOFF_HEADER=/tmp/run/loopfull/header.spice SIGNOFF_NETLIST=/tmp/run/loopfull/cells.spice \
SIGNOFF_DIR=/tmp/run/loopfull/data SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_VCC=1.5 SIGNOFF_TEMP=27 \
python3 benches/loop_full.py --stop-us 0.65
```

The bench exits with 3 when the error has not settled, after writing every figure to loop_full_figures.csv, and with 1 when a simulation fails or a figure cannot be measured.

`make loop-full` runs the same bench through `signoff sim signoff/clkgen.toml loop_full --corner tt` (bench loop_full, no row uses it), which writes its own header and netlist, at the default stop time of 0.65 us. That target was not run again after the run above.
