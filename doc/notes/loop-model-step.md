# Loop bench: model step response against the settling run

The settling run takes a 100 ps reference step after lock, and the bench compares its quantization-corrected detector error with the model's step response (model/loop.py, step_response, with the nominal Icp of the pump setting, Kvco from the fitted band at the locked vctrl, N 23.76 and the AC run of the filter with the vco's vtune input to the varactor node). The figure is the largest difference over the first microsecond after the step, as a share of the step.

At tt (settling run of the first rebuilt loop bench, step at 3 us) the difference came to 71 % when the model also replayed the divider's quantization through T(f) from the first commanded cycle. The quantization there carries an offset of 3.4 ns from the acquisition, and T's slowest mode turned it into a drift of 20 ps over the compared span. Replayed from 1 us before the lock window, the difference was 21 %, and the spread of the difference before the step rose from 3.8 ps without the replay to 6.1 ps with it. The replay with the opposite sign lowered that spread to 3.1 ps, which the loop's equations do not explain, and the cause is not found. The bench therefore compares the step response alone, after removing a line fitted to the run's own drift over the lock window before the step. This gave 16.1 % on that run, and 13.3 %, 15.2 % and 8.3 % at tt, slow and fast on the runs with the step at 3.5 us.
