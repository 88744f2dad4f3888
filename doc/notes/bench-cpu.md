# Bench CPU: model, vco and divider benches

When these cuts were made, the model bench ran six times in one CI run (three corners, and again under the filter fault), and the vco and divider benches three times. The filter fault now reruns the short margin bench in its place (ci-cpu-budget.md), so the model bench runs three times. Their CPU was cut by shorter oscillator transients, fewer time steps in the oscillator noise runs and a locked pump current taken from the pump sweep. Every printed figure stays within the tolerances of section 3, apart from two choices among nearly equal candidates explained there.

## 1. Changes

The changes are listed in the table below, with the bench each one serves.

| Change | Bench | Before | After |
|---|---|---|---|
| Tuning transient (vco.py, also the model's tuning stage) | vco, model | 4.5 ns, frequency after 2.0 ns | 3.5 ns, frequency after 1.2 ns |
| Oscillator kick run and sampled cycle (vco_noise.py) | vco, model | 200 steps a cycle | 100 steps a cycle |
| Locked pump current for the reference spur (model.py, pump_curve.py) | model | own transient of 40 cycles at the zero-charge lead | steady last periods of the sweep's two leads around the zero-charge lead, interpolated linearly in the lead |

The tuning transients keep 50 steps a cycle at 3.4 GHz, so the trapezoidal frequency error is unchanged. Cut from the waveforms of the vco bench at tt (run before the change), the frequency over 1.2 to 3.5 ns differed from that over 2.0 to 4.5 ns by at most 0.23 MHz at the corner, 0.34 MHz at 125 C and 0.17 MHz at -40 C, and the amplitude by at most 1.3 %. The amplitude still rises by about 1 % between 2 and 4.5 ns, so neither window gives its settled value exactly. A window of 1.0 to 3.3 ns saved 5 % more of the transient but moved the model's vctrl_max_v at slow by 6.3 mV (from 0.7849 to 0.7785 V), against 0.1 mV for 1.2 to 3.5 ns, and was not kept. The loop bench's oscillator fit calls the same runs (run_band), so its band frequencies move by the same few hundred kHz. It was not run here.

In the kick run, 100 steps a cycle moved the phase noise of band 7 (tt, vtune 0.48 V) by at most 0.06 dB between 10 kHz and 32 MHz, and its free-running frequency at the sampled cycle by 0.5 MHz. 24 kicks in place of 32 saved 1 s and moved the phase noise by 0.21 dB, so the kick count is unchanged.

The locked current's first three harmonics, from the interpolated periods, were within 0.08 dB of those from the locked run's own last period in the model runs at tt, slow and fast before the change. The nearest lead alone gave up to 0.40 dB.

The pulse bench shares pump_curve.py. Its decks are unchanged (the generated deck text is identical), and its charge measurement is the same code, so its figures do not move.

## 2. Runs

Before the change the benches ran from a clean checkout of commit 6304898. After it they ran from the bench files of commit df9a31a with the cells of 6304898 (cells/ at commit 307fd2b in both), so that a pump cell change made meanwhile by another branch of work does not enter the comparison. Every run is `signoff sim signoff/clkgen.toml BENCH --corner CORNER -j 1 --out build/sim-cpu-BENCH-CORNER` (the last vco pair at tt in build/sim-cpu-vco-tt2) on the shared machine (schematic with estimated wire loads). Their logs are kept in build/bench-cpu/before and build/bench-cpu/after. CPU is the user and system time of the run and its children. The machine's load average varied between 3 and 8, and the CPU of one run moved by up to 25 % with it (the model's pump curve stage took 158 and 216 s in two identical runs at slow). A run marked as paired started within two minutes of its counterpart, so both met about the same load.

The table below gives the CPU of each run.

| Bench | Corner | Before (s) | After (s) | Change | Paired |
|---|---|---|---|---|---|
| model | tt | 448.6 | 377.0 | -16 % | yes |
| model | slow | 371.8 | 355.6 | -4 % | no |
| model | fast | 393.2 | 312.4 | -21 % | yes |
| vco | tt | 431.5 | 350.1 | -19 % | yes |
| vco | slow | 401.4 | 313.0 | -22 % | yes |
| vco | fast | 362.2 | 253.5 | -30 % | yes |
| divider | tt | 331.7 | unchanged | | |

Two earlier pairs ran with only part of the change. The model at tt, with the 1.0 to 3.3 ns window and the interpolated locked current but the kick run at 200 steps, took 387.0 and 314.9 s (-19 %). The vco bench at tt with the 1.0 to 3.3 ns window and the kick run at 100 steps took 333.4 and 252.5 s (-24 %). The model at slow with the 1.0 to 3.3 ns window took 371.8 and 313.5 s (-16 %).

The accepted time points, which do not depend on the load, fell as in the table below (model at tt, counted in the written waveforms).

| Stage | Before | After | Change |
|---|---|---|---|
| Tuning transients | 37994 | 29795 | -22 % |
| Pump sweep and locked run | 33778 | 27359 | -19 % |
| Oscillator kick run | 54351 | 27372 | -50 % |
| Oscillator free runs | 5176 | 3479 | -33 % |

In the vco bench at tt the tuning and drift transients fell from 107744 to 84483 points (-22 %) and the two kick runs from 108683 to 54734 (-50 %).

## 3. Figures

The tolerances are band edges and overlaps within 1 MHz, Kvco within 2 %, vtune figures (vctrl and drift) within the 1 MHz of the band edges at the local Kvco (about 10 mV), crossover frequencies and tuning steps within 1 %, phase margin within 0.5 deg, jitter within 3 %, spurs and phase noise within 1 dB, lock time within 1 us, pump gain and zero-charge lead within 1 %, amplitudes, swings and peak voltages within 2 %, and the divider's ratio errors and coverage identical with its duty within 1 %. Every figure holds its tolerance at every corner run, with the two exceptions below, which are choices among nearly equal candidates and not changes of accuracy.

At slow, third_pole_mhz moved from 7.616 to 8.470 MHz. The figure takes, for each lock point, the AC table whose varactor node voltage is nearest the point's vtune, on a 50 mV grid. Before the change the lowest lock point lay at 0.4246 V, 0.4 mV from the midpoint between the 0.40 and 0.45 V tables, and a shift of 1.7 mV moved it to the 0.45 V table. The same flip follows from any window tried (1.5 to 3.8 ns moved vctrl_max_v by only 1.2 mV and still flipped it), as computed from the waveforms of the run before the change. The row third_pole (at least 5 MHz) holds either way.

The largest shift of a vtune figure was the vco bench's drift_vtune_max_v at slow, from 0.8013 to 0.7951 V (6.2 mV, where Kvco is 83 MHz/V), against the row's limit of 0.85 V. At 125 C the frequency still rises by a few hundred kHz between the two windows, so the later window of the run before the change lies nearer the settled value.

At slow, phase_margin_band moved from 4 to 1, because the margins of the bands differ by less than the change (62.30 and 62.51 deg at the worst band).

The model bench printed the figures below.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| band_low_ghz | 2.73576 | 2.73564 | 2.61952 | 2.61961 | 2.87379 | 2.87371 |
| band_high_ghz | 3.2714 | 3.27151 | 3.13972 | 3.13937 | 3.42621 | 3.42664 |
| band_overlap_mhz | 43.8595 | 44.0596 | 41.1791 | 41.0574 | 26.2112 | 26.2874 |
| vctrl_min_v | 0.43468 | 0.435329 | 0.424621 | 0.426366 | 0.418119 | 0.418282 |
| vctrl_max_v | 0.754966 | 0.754713 | 0.784886 | 0.784772 | 0.743838 | 0.743393 |
| third_pole_mhz | 7.6219 | 7.6219 | 7.61595 | 8.47005 | 6.9415 | 6.9415 |
| third_pole_max_mhz | 11.596 | 11.596 | 15.6876 | 15.6876 | 11.4155 | 11.4155 |
| bias_start_us | 0.649943 | 0.649943 | 0.677889 | 0.677889 | 0.552523 | 0.552523 |
| icp0_ua | 59.9154 | 59.9154 | 53.5318 | 53.5318 | 68.3216 | 68.3216 |
| icp1_ua | 89.8592 | 89.8592 | 80.2646 | 80.2646 | 102.466 | 102.466 |
| icp2_ua | 119.793 | 119.793 | 106.99 | 106.99 | 136.6 | 136.6 |
| icp3_ua | 179.634 | 179.634 | 160.42 | 160.42 | 204.833 | 204.833 |
| bleed_ua | 15.0202 | 15.0202 | 14.1948 | 14.1948 | 16.57 | 16.57 |
| zero_lead_ns | 0.981349 | 0.981349 | 1.03 | 1.03 | 0.949804 | 0.949804 |
| pump_gain_ua | 113.057 | 113.057 | 109.872 | 109.872 | 117.04 | 117.04 |
| vtune_load_min_pf | 0.740121 | 0.740121 | 0.536346 | 0.536346 | 1.09243 | 1.09243 |
| vtune_load_max_pf | 1.77399 | 1.77399 | 1.56848 | 1.56848 | 1.89163 | 1.89163 |
| phase_margin_deg | 62.8302 | 62.8166 | 62.3044 | 62.5064 | 61.2063 | 61.2006 |
| phase_margin_band | 5 | 5 | 4 | 1 | 12 | 12 |
| crossover_min_mhz | 0.607356 | 0.60907 | 0.623339 | 0.625001 | 0.624156 | 0.627298 |
| crossover_max_mhz | 0.834914 | 0.837226 | 0.754012 | 0.751302 | 0.877605 | 0.876074 |
| jitter_ps | 3.14189 | 3.14404 | 3.29877 | 3.29578 | 3.10504 | 3.10793 |
| jitter_oscillator_ps | 0.273992 | 0.272903 | 0.384168 | 0.38124 | 0.188709 | 0.187991 |
| jitter_pump_ps | 3.10633 | 3.10851 | 3.24911 | 3.24656 | 3.08307 | 3.08594 |
| jitter_filter_ps | 0.237117 | 0.23742 | 0.293395 | 0.292816 | 0.167841 | 0.168098 |
| jitter_reference_ps | 0.0650224 | 0.0650885 | 0.0690244 | 0.0689129 | 0.0685949 | 0.0686757 |
| jitter_modulator_ps | 0.294273 | 0.294984 | 0.294456 | 0.293391 | 0.259686 | 0.260422 |
| phase_noise_1mhz_dbc | -92.878 | -92.8599 | -92.7832 | -92.809 | -92.422 | -92.4011 |
| ref_spur_dbc | -69.5495 | -69.5235 | -71.4022 | -71.5677 | -66.258 | -66.2786 |
| frac_spur_dbc | -53.3736 | -53.372 | -57.2131 | -57.2141 | -65.4465 | -65.4424 |
| frac_spur_mhz | 0.486485 | 0.486485 | 0.486485 | 0.486485 | 0.486485 | 0.486485 |
| frac_spur_word | 255 | 255 | 255 | 255 | 255 | 255 |
| fit_g_var_ns | 15.929 | 15.929 | 5.22012 | 5.22012 | 58.4811 | 58.4811 |
| fit_c1_f | 3.51214e-12 | 3.51214e-12 | 3.86337e-12 | 3.86337e-12 | 3.16164e-12 | 3.16164e-12 |
| fit_r2_ohm | 8394.13 | 8394.13 | 9407.74 | 9407.74 | 7494.29 | 7494.29 |
| fit_c2_f | 1.43631e-10 | 1.43631e-10 | 1.58002e-10 | 1.58002e-10 | 1.29289e-10 | 1.29289e-10 |
| fit_r3_ohm | 3499.65 | 3499.65 | 3913.47 | 3913.47 | 3131.59 | 3131.59 |
| fit_c3_f | 6.25257e-13 | 6.25257e-13 | 6.87502e-13 | 6.87502e-13 | 5.63117e-13 | 5.63117e-13 |
| fit_r_feed_ohm | 10295.7 | 10295.7 | 11527.3 | 11527.3 | 9201.52 | 9201.52 |
| fit_c_var_f | 1.32493e-12 | 1.32493e-12 | 1.20556e-12 | 1.20556e-12 | 1.66905e-12 | 1.66905e-12 |
| lock_time_us | 27.476 | 27.476 | 27.476 | 27.476 | 27.476 | 27.476 |
| cpu_s | 448.6 | 377.0 | 371.8 | 355.6 | 393.2 | 312.4 |

The vco bench printed the figures below.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| band_low_ghz | 2.73576 | 2.73564 | 2.61952 | 2.61961 | 2.87379 | 2.87371 |
| band_high_ghz | 3.2714 | 3.27151 | 3.13972 | 3.13937 | 3.42621 | 3.42664 |
| band_overlap_mhz | 43.8595 | 44.0596 | 41.1791 | 41.0574 | 26.2112 | 26.2874 |
| kvco_min_mhz_v | 111.043 | 111.098 | 83.7857 | 82.7921 | 95.2753 | 94.9772 |
| kvco_max_mhz_v | 205.088 | 204.872 | 175.764 | 176.247 | 229.672 | 229.235 |
| tuning_steps_min | 2.46278 | 2.47114 | 2.20161 | 2.20308 | 2.60654 | 2.6195 |
| amplitude_v | 0.449237 | 0.448133 | 0.279546 | 0.283443 | 0.655786 | 0.651622 |
| vco_current_ma | 5.19583 | 5.19792 | 4.37355 | 4.39185 | 6.03297 | 6.03368 |
| buf_cm_v | 0.647949 | 0.647899 | 0.647719 | 0.647687 | 0.676791 | 0.676708 |
| buf_swing_v | 0.88234 | 0.880617 | 0.548335 | 0.555753 | 1.29171 | 1.28304 |
| amplitude_range_v | 0.496576 | 0.494843 | 0.359436 | 0.358937 | 0.668302 | 0.664657 |
| buf_swing_range_v | 0.975053 | 0.972101 | 0.704764 | 0.704096 | 1.31754 | 1.30746 |
| buf_current_ma | 2.36155 | 2.36123 | 2.10492 | 2.10617 | 2.66258 | 2.66076 |
| vce_peak_v | 1.36281 | 1.36008 | 1.38569 | 1.38248 | 1.36612 | 1.36295 |
| vcb_peak_v | 1.08551 | 1.0758 | 1.03647 | 1.02893 | 1.34068 | 1.32347 |
| amplitude_top_v | 0.642348 | 0.63879 | 0.446995 | 0.445157 | 0.890137 | 0.88204 |
| amplitude_bottom_v | 0.485051 | 0.482766 | 0.298625 | 0.299719 | 0.713802 | 0.706518 |
| pn_1m_dbc | -114.775 | -114.763 | -110.935 | -110.936 | -118.21 | -118.154 |
| pn_1m_high_dbc | -114.775 | -114.763 | -110.935 | -110.936 | -118.21 | -118.154 |
| pn_1m_low_dbc | -116.071 | -116.088 | -111.78 | -111.801 | -119.218 | -119.21 |
| pn_band_high | 5 | 5 | 1 | 1 | 9 | 9 |
| pn_band_low | 11 | 11 | 7 | 7 | 15 | 15 |
| vtune_c_max_pf | 1.77399 | 1.77399 | 1.56848 | 1.56848 | 1.89163 | 1.89163 |
| vtune_c_min_pf | 0.740121 | 0.740121 | 0.536346 | 0.536346 | 1.09243 | 1.09243 |
| vmid_v | 0.599526 | 0.599526 | 0.597296 | 0.597296 | 0.601896 | 0.601896 |
| vmid_cold_v | 0.599464 | 0.599464 | 0.598153 | 0.598153 | 0.601896 | 0.601896 |
| vmid_hot_v | 0.597489 | 0.597489 | 0.597296 | 0.597296 | 0.598223 | 0.598223 |
| drift_vtune_max_v | 0.766161 | 0.765878 | 0.801331 | 0.795099 | 0.748347 | 0.749633 |
| drift_vtune_min_v | 0.431377 | 0.431345 | 0.393376 | 0.394808 | 0.43382 | 0.434597 |
| start_settle_us | 1.27597 | 1.27597 | 1.84605 | 1.84605 | 0.913223 | 0.913223 |
| start_step_mv | 0.344877 | 0.344877 | 0.27988 | 0.27988 | 0.443361 | 0.443361 |
| cpu_s | 431.46 | 350.11 | 401.37 | 312.97 | 362.15 | 253.46 |

The divider deck and its check are unchanged. The divider at tt printed div_power_mw 5.8782, ratio_errors 0, ratios_checked 98, div_duty_pct 56.839, div_duty_min_pct 36.669 and div_duty_max_pct 67.308 (sim-cpu-divider-tt).

## 4. Tried and not kept

The table below lists the settings that were tried and not kept.

| Setting | Bench | Result |
|---|---|---|
| Largest step 40 or 45 ps in place of 30 ps | divider | timestep too small in xdut.x1.xqa1 at 1.2 to 1.3 ns |
| Largest step 40 ps with supplies ramped over 2 ns | divider | timestep too small at 3.5 ns |
| trtol 7 | divider | ngspice sets trtol to 1 for XSPICE devices whatever the option says, so the run was identical |
| reltol 6e-3 in place of 3e-3 | divider | timestep too small at 1.7 ns |
| reltol 1e-2 in place of 3e-3 | divider | at tt 275 CPU s against 312 and 331, duty 56.851 against 56.839 %, no ratio error, but with 6e-3 failing at the start it was not kept without a run at every corner |
| 12 cycles a lead in place of 15 | model pump curve | at tt zero-charge lead -0.11 %, gain +0.05 %. In an earlier fast run of the model bench (pump cell before its gate line filter) the ringing left the last two groups of five cycles 0.49 fC apart after 12 cycles, against the steadiness limit of 0.5 fC |
| 24 kicks in place of 32 | vco noise | 1 s saved, phase noise moved 0.21 dB |
