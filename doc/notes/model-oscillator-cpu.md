# Model bench: CPU of the oscillator runs

The model bench runs the oscillator's tuning curves at each corner (16 bands at five vtunes, 80 transients of 3.5 ns in one ngspice run), the bands near the output range at -40 and 125 C (28 transients at each extreme that differs from the corner's own temperature), the start of the bias lines, and the phase noise estimate at three bands (a kick run, three free runs and .noise at 32 bias points of the cycle). In the CI run of f71575e these parts took 196 / 217 / 261 CPU s (tuning), 174 / 87 / 84 s (extremes) and 268 / 351 / 281 s (oscillator noise) at tt / slow / fast. One change cuts the tuning and extreme runs by about half. A second change, a closer kick spacing in the noise runs, was landed, run at every corner and taken back, because at fast it moved the phase noise by more than the estimate's scatter.

## 1. Changes

| Change | Part | Before | After |
|---|---|---|---|
| Reference currents of the oscillator and buffer (benches/vco.py) | tuning, extremes | bias cell in every transient | bias cell in an operating point of its own, its two output currents held by ideal sources in the transients |

The bias cell has 75 devices against 82 in the oscillator and buffer, so it cost about half of every time point of the tuning runs, and each transient's operating point needed dynamic gmin stepping because of it. Its outputs are DC through a run of 3.5 ns. run_points now runs a bias deck first (the same bias cell, oscillator, buffer and diode loads, at the same temperature), which prints vmid and the currents into ib_vco and ib_buf through two ammeters, and the tuning deck feeds those currents from vcc by current sources. vmid, the supplies, the band code inverters, the vtune feed, the kick and the time steps are unchanged. The margin, loop and crossings benches call the same run_points and gain the same cut.

The noise runs are unchanged. A kick every 5 cycles in place of 8, with 2 cycles skipped after each in place of 4, made the kick run 65 % as long (17 773 points against 27 370 for band 7 at tt), and it ran in the bench at all three corners as commit 9b0fbe6. It was taken back in commit e629b5a for the reason in section 2.

## 2. Trials

Every trial ran on copies of the CI run's header and cells at the corner (build/trial/CORNER, schematic with estimated wire loads), with the signoff .spiceinit, on one core of the shared machine at a load average of 0.5 to 11. CPU under that load moves by up to a factor of two, so time points are given where they compare.

### Tuning runs

| Trial | Result | Taken |
|---|---|---|
| Bias currents held by sources (band 7 at 0.30, 0.45, 0.60 and 0.75 V, tt) | 10.3 CPU s against 4.6 s for the four runs, frequencies within 0.2 kHz, amplitude and buffer swing within 0.001 %, buffer current -0.018 % | yes |
| Same, all 80 runs at tt, against the CI run's tuning.csv | frequency within 29 kHz (band 0 at 0.85 V, median 0.12 kHz), amplitude within 0.08 %, peak Vcb within 0.09 %, buffer current within 0.023 % | yes |
| Kick of 0.15 V in place of 0.04 V | the tank starts at 1.3 to 1.7 V and falls back to its 0.45 to 0.72 V over more than 5 ns, so the 1.2 to 3.5 ns window reads 2.5 to 4.6 MHz higher | no |
| Kick of 0.30 V | time step too small in xvco.xq1 at 8 ps | no |
| Window 1.0 to 2.5 ns in place of 1.2 to 3.5 ns (cut from 8 ns runs of bands 0, 7 and 15 at 0.30 and 0.85 V) | frequencies move by -246 to +41 kHz, because the frequency still drifts by a few hundred kHz over 2 to 8 ns | no |

The window trial would save 29 % of each transient. Its moves are as large as those of the last window cut (Bench CPU, section 1) and would add to them, and at the local Kvco of 111 MHz/V they move a vtune figure by up to 2 mV, while the kept change moves none by more than 0.23 mV at any corner (section 3). It was not taken. The runs already share one ngspice run a corner and temperature, parsed once. Stepping vtune inside one transient was not tried, because the varactor feed's pole near 9 MHz and the vtune filter would need tens of ns to settle after each step. The 50 steps a cycle at 3.4 GHz stay, since the trapezoidal frequency error depends on the step and would move every frequency.

The extremes keep every band near the output range at four vtunes. vco_drift_vtune_max_v and vco_drift_vtune_min_v read them, the core pair's peaks (vco_vce_peak_v, vco_vcb_peak_v) cover them, and the spread-spectrum figures (ssc_drift_v, ssc_vctrl_min_v, ssc_vctrl_max_v and the refusal counts) sweep the vtunes of each band between the two extremes, so no band or vtune was dropped.

### Oscillator noise

The scatter of the estimate was measured by moving the whole kick train one cycle later (SETTLE 3.836 ns in place of 3.5 ns, kicks every 8 cycles). The table gives the change of the oscillator's phase noise against the unchanged run of the same band, at 1 MHz and the largest over 10 kHz to 31.6 MHz (dB), and the kick run's accepted time points.

| Trial | Band, corner | Kick points | At 1 MHz | Largest |
|---|---|---|---|---|
| Unchanged (8 cycles, skip 4, 32 kicks, 100 steps) | 7 at 0.477 V, tt | 27 370 | -114.89 | |
| Kicks one cycle later (scatter) | 7, tt | 27 472 | -0.01 | 0.02 |
| Every 6 cycles, skip 3 | 7, tt | 20 973 | -0.01 | 0.03 |
| Every 5 cycles, skip 2 | 7, tt | 17 773 | -0.01 | 0.03 |
| Every 4 cycles, skip 2 | 7, tt | | | fails, 2 crossings in a segment |
| Every 6 cycles, skip 3, 70 steps a cycle | 7, tt | 14 759 | 0.00 | 0.03, and the free run's frequency moved 0.7 MHz |
| Every 5 cycles, skip 2, kick run at 70 steps | 7, tt | 12 518 | -0.03 | 0.07 |
| 24 kicks every 6 cycles | 7, tt | 16 051 | +0.10 | 0.27 |
| 20 kicks every 6 cycles | 7, tt | 13 636 | +0.07 | 0.16 |
| Unchanged | 3 at 0.417 V, slow | 27 371 | -110.96 | |
| Kicks one cycle later (scatter) | 3, slow | 27 469 | -0.02 | 0.11 |
| Every 6 cycles, skip 3 | 3, slow | 20 972 | -0.09 | 0.20 |
| Every 5 cycles, skip 2 | 3, slow | 17 770 | -0.07 | 0.11 |
| Kicks one cycle later (scatter), against the CI run | 5 at vmid, tt | 27 502 | +0.02 | 0.07 |
| Every 5 cycles, skip 2, in the bench, against the CI run | 5 at vmid, tt | 17 799 | +0.03 | 0.09 |
| Kicks one cycle later (scatter), against the CI run | 15 at vmid, fast | | -0.02 | 0.03 |
| Every 5 cycles, skip 2, in the bench, against the CI run | 15 at vmid, fast | | -0.16 | 0.36 |
| Kicks one cycle later (scatter), against the CI run | 9 at vmid, fast | | -0.01 | 0.09 |
| Every 5 cycles, skip 2, in the bench, against the CI run | 9 at vmid, fast | | -0.09 | 0.25 |

At tt and slow the spacing of 5 cycles moved the estimate by about as much as the one-cycle shift of the kicks does at the same band, within 0.02 dB of it at the largest, but at fast it moved band 15 by 0.16 dB at 1 MHz against a scatter of 0.02 dB there, so it was not kept. Fewer kicks and 70 steps a cycle moved the estimate by more than the scatter at tt and were not taken. The 24-kick trial repeats one of the Bench CPU note, where it was said to save 1 s; the kick run is now 77 % of an estimate's CPU at tt (34.7 of 45.1 s for band 7), which is why the count was tried again.

At slow the .noise runs at the bias points cost as much as a third of the estimate (32.6 of 94.2 s for band 3), because every operating point there (six a bias point, 192 a run) goes through dynamic gmin stepping, and at tt none does. `.option noopiter` cut one slow bias point from 1638 to 1032 iterations, with densities within 4e-6, but raised four tt bias points from 336 to 1584 iterations, so it was not taken.

## 3. Runs and figures

The whole-bench runs below were made at commit 9b0fbe6, which carried both the held bias currents and the kick spacing of 5 cycles. The landed state (commit e629b5a) has the held bias currents only, so its tuning and extreme parts and their figures are those of these runs, and its noise part is that of the run before the change. No whole-bench run was made at e629b5a.

The bench ran unchanged and changed side by side at tt, one core each, started within three minutes of each other at a load average of 10 to 11 on 8 cores. The run before the change is `signoff sim signoff/clkgen.toml model --corner tt -j 1 --out build/model-before-tt` in an export of commit 7333021 (build/before-tree), the run after it the same command with `--out build/model-after-tt` in the work tree at commit 9b0fbe6. Both simulate the schematic with estimated wire loads, and the cells are those of the CI run of f71575e. The run before the change printed every figure of that CI run to the last digit.

| Part (CPU s, tt) | CI run of f71575e | Before | After | Change |
|---|---|---|---|---|
| Tuning | 195.6 | 262.0 | 111.4 | -57 % |
| Oscillator extremes | 173.9 | 198.7 | 97.0 | -51 % |
| Oscillator start | 3.6 | 3.9 | 4.0 | |
| Oscillator noise, kick spacing since taken back | 268.1 | 291.0 | 222.8 | -23 % |
| Whole bench (cpu_s) | 1884.7 | 2095.3 | 1791.0 | -15 % |

The tuning and extreme parts, which the landed state keeps, took 208.4 s in these runs against 460.7 s before the change under the same load (-55 %). The noise part of the landed state is that of the run before the change.

The tuning and extreme transients kept their time points (49 627 and 34 856 lines of waveform before, 49 634 and 34 861 after), so their cut is the cost of a point. The three kick runs fell from 82 105 to 53 313 points (-35 %). The noise part also holds the vtune load, the free runs and the .noise runs at the bias points, which are unchanged.

The figures below moved at tt. Every other figure that the bench printed, the pulse, pump, filter, loop, spur, lock and spread-spectrum figures among them, equals the CI run's to the digits printed.

| Figure | CI run and before | After |
|---|---|---|
| band_high_ghz | 3.27151 | 3.27154 |
| band_overlap_mhz | 44.0596 | 44.0594 |
| vco_kvco_max_mhz_v | 204.872 | 205.041 |
| vco_tuning_steps_min | 2.47114 | 2.47188 |
| vco_amplitude_v | 0.448133 | 0.448131 |
| vco_buf_cm_v | 0.647899 | 0.647908 |
| vco_buf_swing_range_v | 0.972101 | 0.972099 |
| vco_buf_current_ma | 2.36123 | 2.36081 |
| vco_vce_peak_v | 1.36008 | 1.35995 |
| vco_vcb_peak_v | 1.0758 | 1.07602 |
| vco_amplitude_bottom_v | 0.482766 | 0.482767 |
| vco_drift_vtune_min_v | 0.431345 | 0.431352 |
| vctrl_min_v | 0.431751 | 0.431749 |
| vctrl_max_v | 0.749143 | 0.749141 |
| vco_pn_1m_dbc, vco_pn_1m_high_dbc | -114.763 | -114.731 |
| vco_pn_1m_low_dbc | -116.088 | -116.058 |
| jitter_ps | 0.778878 | 0.778733 |
| jitter_oscillator_ps | 0.272523 | 0.272109 |
| jitter_reference_ps | 0.0655259 | 0.065526 |
| phase_noise_1mhz_dbc | -108.269 | -108.271 |
| ssc_drift_v | 0.0127859 | 0.0128203 |
| ssc_vctrl_all_min_v | 0.378583 | 0.378594 |
| ssc_vctrl_all_max_v | 0.825941 | 0.82594 |
| ssc_vctrl_min_v | 0.410088 | 0.410086 |

The vtune figures moved by at most 0.03 mV (ssc_drift_v), the peaks and amplitudes by at most 0.09 %, and Kvco by 0.08 %, all from the top bands near 3.27 GHz, whose frequencies moved most (29 kHz). The phase noise at 1 MHz moved by 0.03 dB and the oscillator's jitter by 0.15 %, from the kick spacing since taken back. The band chosen at every lock point, the bands of the noise runs and every count of the spread-spectrum sweep stayed the same.

The changed bench then ran alone at slow and at fast, side by side with each other, as `signoff sim signoff/clkgen.toml model --corner CORNER -j 1 --out build/model-after-CORNER` at commit 9b0fbe6 (schematic with estimated wire loads). No unchanged run was made there at the same time, so their CPU compares with the CI run, which met a different load, and only roughly.

| Part (CPU s) | slow, CI run | slow, after | fast, CI run | fast, after |
|---|---|---|---|---|
| Tuning | 217.4 | 137.4 | 261.0 | 168.0 |
| Oscillator extremes | 86.6 | 46.4 | 84.3 | 53.1 |
| Oscillator noise, kick spacing since taken back | 351.3 | 318.2 | 280.9 | 248.1 |
| Pump curve (unchanged) | 355.0 | 440.6 | 375.2 | 438.6 |
| Whole bench (cpu_s) | 1072.3 | 1016.6 | 1063.6 | 983.3 |

The unchanged pump curve took 17 to 24 % more than in the CI run, so these runs met a higher load, and the cut against the same load was not measured at slow or fast. The figures that moved at slow and fast are below. The others equal the CI run's to the digits printed.

| Figure | slow, CI run | slow, after | fast, CI run | fast, after |
|---|---|---|---|---|
| band_high_ghz | 3.13937 | 3.13937 | 3.42664 | 3.42653 |
| band_overlap_mhz | 41.0574 | 41.0573 | 26.2874 | 26.2873 |
| vco_kvco_min_mhz_v | 82.7921 | 82.7921 | 94.9772 | 94.9566 |
| vco_kvco_max_mhz_v | 176.247 | 176.247 | 229.235 | 229.62 |
| vco_tuning_steps_min | 2.20308 | 2.20307 | 2.6195 | 2.61858 |
| vco_current_ma | 4.39185 | 4.39185 | 6.03368 | 6.03364 |
| vco_buf_cm_v | 0.647687 | 0.647693 | 0.676708 | 0.676712 |
| vco_buf_swing_v | 0.555753 | 0.555752 | 1.28304 | 1.28303 |
| vco_amplitude_range_v | 0.358937 | 0.358937 | 0.664657 | 0.664658 |
| vco_buf_swing_range_v | 0.704096 | 0.704094 | 1.30746 | 1.30742 |
| vco_buf_current_ma | 2.10617 | 2.10596 | 2.66076 | 2.66032 |
| vco_vce_peak_v | 1.38248 | 1.38249 | 1.36295 | 1.363 |
| vco_vcb_peak_v | 1.02893 | 1.02869 | 1.32347 | 1.32297 |
| vco_amplitude_top_v | 0.445157 | 0.445157 | 0.88204 | 0.88206 |
| vco_drift_vtune_max_v | 0.795099 | 0.79504 | 0.749633 | 0.749402 |
| vctrl_min_v | 0.413026 | 0.413026 | 0.433193 | 0.433192 |
| vctrl_max_v | 0.769202 | 0.769203 | 0.745533 | 0.745739 |
| vco_pn_1m_dbc | -110.936 | -110.994 | -118.154 | -118.242 |
| vco_pn_1m_high_dbc | -110.936 | -110.994 | -118.154 | -118.242 |
| vco_pn_1m_low_dbc | -111.801 | -111.78 | -119.21 | -119.367 |
| phase_margin_deg | 61.3924 | 61.3924 | 61.3411 | 61.3413 |
| crossover_min_mhz | 0.595227 | 0.595226 | 0.63968 | 0.639355 |
| crossover_max_mhz | 0.771738 | 0.771736 | 0.877734 | 0.877855 |
| jitter_ps | 0.821455 | 0.820052 | 0.766466 | 0.766319 |
| jitter_oscillator_ps | 0.385988 | 0.382994 | 0.185494 | 0.184659 |
| jitter_pump_ps | 0.587751 | 0.587751 | 0.667955 | 0.667971 |
| jitter_filter_ps | 0.302765 | 0.302764 | 0.170208 | 0.17024 |
| jitter_reference_ps | 0.0702732 | 0.0702731 | 0.0691749 | 0.069185 |
| jitter_modulator_ps | 0.289345 | 0.289344 | 0.270423 | 0.270516 |
| phase_noise_1mhz_dbc | -105.458 | -105.482 | -109.522 | -109.528 |
| ref_spur_dbc | -72.7535 | -72.7535 | -66.0857 | -66.0844 |
| frac_spur_dbc | -60.0279 | -60.0279 | -56.9225 | -56.9221 |
| ssc_peak_reduction_db | 19.138 | 19.138 | 19.2416 | 19.2417 |
| ssc_tracking_ppm | 148.898 | 148.899 | 136.299 | 136.356 |
| ssc_tracking_ns | 0.131142 | 0.131142 | 0.0807456 | 0.080791 |
| ssc_drift_v | 0.0315004 | 0.031587 | 0.023963 | 0.023963 |
| ssc_vctrl_all_min_v | 0.350005 | 0.350005 | 0.376504 | 0.376508 |
| ssc_vctrl_all_max_v | 0.853689 | 0.853923 | 0.804456 | 0.804456 |
| ssc_vctrl_min_v | 0.386494 | 0.386495 | 0.39823 | 0.39823 |
| ssc_vctrl_max_v | 0.721835 | 0.721807 | 0.729464 | 0.729464 |

Against the CI runs' tuning.csv the frequencies moved by at most 0.2 kHz at slow and 106.5 kHz at fast (median 3.8 kHz). The vtune figures moved by at most 0.23 mV (vco_drift_vtune_max_v at fast), Kvco by 0.17 % and the peaks by 0.04 %. The phase noise at 1 MHz moved by up to 0.06 dB at slow and 0.16 dB at fast (band 15), and the oscillator's jitter by 0.8 % at slow. Those moves come from the kick spacing, which was then taken back (section 2). The noise runs take only a band and a vtune from the tuning runs, and with the held currents vmid moved by 1e-9 V and the middle lock vtune at tt by 0.8 uV, so in the landed state the noise and jitter figures are expected to equal the CI run's. The estimate of band 7 at tt at the landed state's middle lock vtune (0.476769 V, build/trial/tt/final_middle, benches of e629b5a) gave -114.889 dBc/Hz at 1 MHz against -114.888 dBc/Hz (build/trial/tt/nbase_middle) from the benches of 7333021 at the CI run's 0.476769 V, and the two written tables, in steps of 0.01 dB, are identical.

The margin bench ran after the change as `signoff sim signoff/clkgen.toml margin --corner tt -j 1 --out build/margin-after-tt` and printed 63.5721 deg at band 7, as in the CI run, with vtune_v 0.480132 V against 0.480133 V.

## 4. Loop bench

The loop bench fits its phase-domain oscillator to the runs of one band made through the same run_points, so the held currents reached its settling run too. In the whole CI run on a clean clone of commit 5b1f815 the loop bench's figures moved against the run of f71575e as listed below, while the model bench's figures moved only as in section 3.

| Figure | tt | slow | fast |
|---|---|---|---|
| Settled frequency error (ppm), f71575e | 5.52161 | 4.31724 | 4.18159 |
| Settled frequency error (ppm), 5b1f815 | 5.94753 | 4.74783 | 3.97429 |
| Model against transistors (%), f71575e | 11.5953 | 10.863 | 10.5687 |
| Model against transistors (%), 5b1f815 | 12.2062 | 11.741 | 9.44359 |

The frequency error stayed within its tolerance of 1.0 ppm, but the model error moved by 0.61 to 1.13 points against the 0.3 points of the loop bench note (Loop bench: CPU of the sign and settling runs, section 5.2). The fit's band runs cost about 25 CPU s a corner, so the loop bench keeps the bias cell in them (held_bias=False in fit_oscillator), and the model, margin and crossing benches keep the cut. With that change the deck of band 8 at tt is identical to that of the run of f71575e, and `signoff sim signoff/clkgen.toml loop --corner tt -j 1 --out build/fitcheck` on commit d8e8de4, stopped after the fit, wrote a loop_fit.csv identical to that run's.
