# Loop bench: model agreement at slow close to its limit

The ten-cycle loop bench runs at slow (`signoff sim signoff/clkgen.toml loop --corner slow`, bench at commit ac6a798,
cells at d44dba1) gave model_error_pct 19.04 % against the 20 % of model_agreement. An earlier run at slow on the same
settling deck, before the oscillator runs were shortened (doc/notes/bench-cpu.md), gave 15.5 %. The shorter runs move the
quadratic fit of the locked band, and with it the Kvco that the model takes, but that move alone was not isolated.

The model compared with the settling run took the pump current as the nominal 120 uA of icp_sel 10. The sign runs of the
same bench measure the pump's incremental gain at the locked vctrl, on the detector and pump on transistors: 108.5, 96.0
and 124.4 uA at tt, slow and fast. At slow the pump gives 20 % less than the nominal current, which the model did not see.

The model comparison now takes the measured incremental gain. The comparison was recomputed from the saved settling runs
of the three corners with the bench's own functions (settling_result and model_error_pct on the runs' loop_settle,
loop_fit.csv and loop_filter_ac.txt), without a new simulation. It reproduced the bench's figures with the nominal
current and gave the figures below with the measured gain.

| Corner | Nominal 120 uA (%) | Measured gain (%) |
|--------|--------------------|-------------------|
| tt     | 13.87              | 12.43             |
| slow   | 19.04              | 16.21             |
| fast   | 7.30               | 7.91              |

The whole sign-off runs on clean clones of commits 33fd87a and 744a6b3 then gave 12.43, 16.21 and 7.92 %, as recomputed. Where the sign runs give no positive
gain, the bench prints a note and leaves model_error_pct out, so the row fails.
