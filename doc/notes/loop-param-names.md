# Loop bench: a parameter named after an ngspice function

The behavioural loop ran its oscillator at a tenth of the intended frequency and never locked (vctrl ran up to 6 V in 6 us). The word was passed as `.param nint=23`, and ngspice reads nint in an expression as its nearest-integer function, so the ratio came out as 0.76 in place of 23.76. The parameters are now word_int and word_frac, and the rerun locked with a settled error of 0.06 ppm (loop_behavioural, HK-MASH through d_cosim, filter cell lpf at tt).
