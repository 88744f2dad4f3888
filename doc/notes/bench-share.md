# Model bench: oscillator and pump runs shared

The model bench now runs the tuning curves of all 16 bands once a corner, at the five vtunes 0.30, 0.45, 0.60, 0.75 and 0.85 V, and takes from the same runs its own figures and those that the vco bench printed. It also runs the pump sweep at vctrl 0.4, 0.6 and 0.8 V at each corner that its option `--pulse-corners` names (tt in signoff/clkgen.toml), prints the pulse figures, and takes the 0.6 V curve for the loop from that sweep. At a corner that the option leaves out it runs the 0.6 V curve alone, as before, and prints no pulse figure. The benches `vco` and `pulse` are gone from signoff/clkgen.toml. The bench `pulse_corners` remains for `make pump-pulse`, which runs the sweep alone at slow and fast with benches/pump_curve.py, now sharing its sweep function with the model bench.

## What is shared

The table below lists the runs of one corner before and after the change.

| Run | Before | After |
|---|---|---|
| Tuning curves, 16 bands | model bench at 3 vtunes (48 transients) and vco bench at 5 (80) | model bench at 5 vtunes (80) |
| Bands near the output range at the temperature extremes, 4 vtunes | vco bench | model bench, unchanged |
| Start run of the bias lines | vco bench | model bench, unchanged |
| Oscillator noise at vmid, highest and lowest band used | vco bench | model bench, unchanged |
| Oscillator noise at the band nearest 2.97 GHz, at its lock vtune | model bench | model bench, unchanged |
| vtune load | vco bench at the highest band, model bench at the band nearest 2.97 GHz | model bench, once, at the band nearest 2.97 GHz |
| Pump sweep at vctrl 0.6 V | model bench | model bench, from its whole sweep where named |
| Static up current and pump sweep at vctrl 0.4 and 0.8 V | pulse bench (CI at tt only) | model bench where named |

The run at the lock vtune (0.477, 0.417 and 0.498 V at tt, slow and fast) differs from the two at vmid (near 0.60 V) at every corner run here, so all three stay. A run of the same band and vtune would be made once. The vtune load came out the same at different bands: in the runs before the change at slow, band 3 (model bench) and band 1 (vco bench) both gave 0.536346 and 1.56848 pF.

The rows that read the vco bench's figures now read the model bench's, with vco_ put before each name that lacks it (model.vco_drift_vtune_max_v, model.vco_pn_1m_dbc and so on). The row vco_overlap reads model.band_overlap_mhz, which the same function computes from the same table, and the pump rows read model.pulse_slope_error_pct, model.pulse_zero_lead_min_ns and model.pulse_zero_lead_max_ns. The margin bench keeps its own three vtunes (0.30, 0.60 and 0.85 V), so its figure does not move.

## CPU

Every run shared the machine with other benches, at a load average of 2 to 14 on 8 cores. Under that load the benches took 1.8 to 2.3 times the CPU that the whole CI run of d02d8cf recorded (model 341 to 364 s, vco 331 to 349 s, pulse 625 s, in Run with the extracted divider cells of the CI CPU budget note), so only figures from the same hour compare well. CPU is the bench's own cpu_s, its children included.

| Corner | Model before | vco before | Pulse before | Model after, whole sweep | Model after, 0.6 V curve only |
|---|---|---|---|---|---|
| tt | 807.8 s | 749.4 s | 1392 s | 2101.6 s | 1155.8 s |
| tt, second set | 708.8 s | 659.7 s | 1144 s | 1992.4 s | not run |
| slow | 753.6 s | 678.3 s | 1194 s (pulse_corners) | 2047.1 s | about 1246 s, estimate |
| fast | 706.9 s | 567.4 s | not run | 1837.9 s | about 1141 s, estimate |

The estimates at slow and fast take the run with the whole sweep, less its sweep stage, plus the pump curve stage of the model bench before the change at the same corner (381.4 and 377.7 s). The stages of the runs after the change took the CPU below (seconds, as the bench prints them).

| Stage | tt | tt, 0.6 V only | slow | fast |
|---|---|---|---|---|
| Tuning, 80 transients | 275.4 | 264.5 | 302.1 | 319.1 |
| Temperature extremes | 208.3 | 195.3 | 111.5 | 95.9 |
| Start run | 4.6 | 3.5 | 4.8 | 3.8 |
| Filter | 11.7 | 10.5 | 18.1 | 9.9 |
| Bias and pump noise | 16.0 | 13.8 | 18.7 | 17.8 |
| Pump sweep, 3 vctrls (or 0.6 V only) | 1277.4 | 405.4 | 1183.0 | 1074.3 |
| Oscillator noise, 3 runs, and vtune load | 276.3 | 231.8 | 380.4 | 288.8 |
| Loop and jitter | 7.6 | 8.3 | 5.3 | 7.6 |
| Spurs | 17.4 | 15.4 | 16.2 | 14.5 |
| Lock time | 6.6 | 6.5 | 6.4 | 5.9 |

At tt the three benches before the change took 2949 s and the model bench after it 2102 s, 29 % less, with every oscillator and pulse figure unchanged. The second set at tt, whose four runs started within 20 minutes of each other, gave 2512 s against 1992 s, 21 % less. At slow and fast CI ran no pulse bench, so the model bench with the whole sweep costs more there (2047 s against 1432 s, and 1838 s against 1274 s) while it brings the pulse rows at slow and fast into CI. Over the three corners under this load, the CI share of these benches was 5655 s before, and is 5987 s with the whole sweep at every corner or about 4489 s with it at tt only. The vctrl 0.4 and 0.8 V runs and the static run are about two thirds of the sweep's cost (872 of 1277 s at tt).

The first run at tt with the whole sweep reached the former time-out of 35 minutes in its lock stage (build/model-tt-timeout). The runs here had 60 minutes, and the run that replaced it took 41 minutes of wall time under this load. signoff/clkgen.toml now gives the bench 110 minutes.

## Figures

The table below gives every figure of the three benches before the change and of the model bench after it. The vco bench's band_low_ghz, band_high_ghz and band_overlap_mhz equalled the model bench's, and its vtune_c_min_pf and vtune_c_max_pf equalled vtune_load_min_pf and vtune_load_max_pf, at every corner before and after, so they are not repeated. The pulse bench printed four digits.

| Figure (model.) | Figure before | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| band_low_ghz | model.band_low_ghz | 2.73564 | 2.73564 | 2.61961 | 2.61961 | 2.87371 | 2.87371 |
| band_high_ghz | model.band_high_ghz | 3.27151 | 3.27151 | 3.13937 | 3.13937 | 3.42664 | 3.42664 |
| band_overlap_mhz | model.band_overlap_mhz | 44.0596 | 44.0596 | 41.0574 | 41.0574 | 26.2874 | 26.2874 |
| vctrl_min_v | model.vctrl_min_v | 0.435329 | 0.431751 | 0.426366 | 0.413026 | 0.418282 | 0.433193 |
| vctrl_max_v | model.vctrl_max_v | 0.754713 | 0.749143 | 0.784772 | 0.769202 | 0.743393 | 0.745533 |
| third_pole_mhz | model.third_pole_mhz | 7.6219 | 7.6219 | 8.47005 | 7.61595 | 6.9415 | 7.18621 |
| third_pole_max_mhz | model.third_pole_max_mhz | 11.596 | 11.596 | 15.6876 | 13.7234 | 11.4155 | 11.4155 |
| bias_start_us | model.bias_start_us | 0.649943 | 0.649943 | 0.677889 | 0.677889 | 0.552523 | 0.552523 |
| icp0_ua | model.icp0_ua | 59.8346 | 59.8346 | 53.2701 | 53.2701 | 68.2016 | 68.2016 |
| icp1_ua | model.icp1_ua | 89.727 | 89.727 | 79.8774 | 79.8774 | 102.255 | 102.255 |
| icp2_ua | model.icp2_ua | 119.595 | 119.595 | 106.47 | 106.47 | 136.273 | 136.273 |
| icp3_ua | model.icp3_ua | 179.296 | 179.296 | 159.66 | 159.66 | 204.233 | 204.233 |
| bleed_ua | model.bleed_ua | 15.0771 | 15.0771 | 14.0481 | 14.0481 | 16.8182 | 16.8182 |
| zero_lead_ns | model.zero_lead_ns | 0.986779 | 0.986779 | 1.02311 | 1.02311 | 0.968871 | 0.968871 |
| pump_gain_ua | model.pump_gain_ua | 112.993 | 112.993 | 109.506 | 109.506 | 116.68 | 116.68 |
| vtune_load_min_pf | model.vtune_load_min_pf | 0.740121 | 0.740121 | 0.536346 | 0.536346 | 1.09243 | 1.09243 |
| vtune_load_max_pf | model.vtune_load_max_pf | 1.77399 | 1.77399 | 1.56848 | 1.56848 | 1.89163 | 1.89163 |
| phase_margin_deg | model.phase_margin_deg | 62.8182 | 62.7338 | 62.5377 | 61.3924 | 61.2042 | 61.3411 |
| phase_margin_band | model.phase_margin_band | 5 | 5 | 1 | 1 | 12 | 10 |
| crossover_min_mhz | model.crossover_min_mhz | 0.608857 | 0.618187 | 0.623075 | 0.595227 | 0.62556 | 0.63968 |
| crossover_max_mhz | model.crossover_max_mhz | 0.83679 | 0.825294 | 0.749051 | 0.771738 | 0.873593 | 0.877734 |
| jitter_ps | model.jitter_ps | 0.775812 | 0.778878 | 0.814408 | 0.821455 | 0.763969 | 0.766466 |
| jitter_oscillator_ps | model.jitter_oscillator_ps | 0.272961 | 0.272523 | 0.381826 | 0.385988 | 0.18833 | 0.185494 |
| jitter_pump_ps | model.jitter_pump_ps | 0.616062 | 0.616942 | 0.583874 | 0.587751 | 0.667003 | 0.667955 |
| jitter_filter_ps | model.jitter_filter_ps | 0.237461 | 0.239521 | 0.293232 | 0.302765 | 0.168331 | 0.170208 |
| jitter_reference_ps | model.jitter_reference_ps | 0.0650776 | 0.0655259 | 0.0688068 | 0.0702732 | 0.0685861 | 0.0691749 |
| jitter_modulator_ps | model.jitter_modulator_ps | 0.2953 | 0.300136 | 0.292944 | 0.289345 | 0.265019 | 0.270423 |
| phase_noise_1mhz_dbc | model.phase_noise_1mhz_dbc | -108.37 | -108.269 | -105.796 | -105.458 | -109.637 | -109.522 |
| ref_spur_dbc | model.ref_spur_dbc | -69.4629 | -69.5934 | -71.6175 | -72.7535 | -66.1303 | -66.0857 |
| frac_spur_dbc | model.frac_spur_dbc | -52.3622 | -52.3518 | -60.0248 | -60.0279 | -56.9507 | -56.9225 |
| frac_spur_mhz | model.frac_spur_mhz | 0.486485 | 0.486485 | 0.0324323 | 0.0324323 | 0.486485 | 0.486485 |
| frac_spur_word | model.frac_spur_word | 255 | 255 | 65504 | 65504 | 255 | 255 |
| fit_g_var_ns | model.fit_g_var_ns | 15.929 | 15.929 | 5.22012 | 6.97536 | 58.4811 | 58.4811 |
| fit_c1_f | model.fit_c1_f | 3.51214e-12 | 3.51214e-12 | 3.86337e-12 | 3.86338e-12 | 3.16164e-12 | 3.16164e-12 |
| fit_r2_ohm | model.fit_r2_ohm | 8394.13 | 8394.13 | 9407.74 | 9407.74 | 7494.29 | 7494.29 |
| fit_c2_f | model.fit_c2_f | 1.43631e-10 | 1.43631e-10 | 1.58002e-10 | 1.58002e-10 | 1.29289e-10 | 1.29289e-10 |
| fit_r3_ohm | model.fit_r3_ohm | 3499.65 | 3499.65 | 3913.47 | 3913.49 | 3131.59 | 3131.59 |
| fit_c3_f | model.fit_c3_f | 6.25257e-13 | 6.25257e-13 | 6.87502e-13 | 6.87497e-13 | 5.63117e-13 | 5.63117e-13 |
| fit_r_feed_ohm | model.fit_r_feed_ohm | 10295.7 | 10295.7 | 11527.3 | 11527.4 | 9201.52 | 9201.52 |
| fit_c_var_f | model.fit_c_var_f | 1.32493e-12 | 1.32493e-12 | 1.20556e-12 | 1.34186e-12 | 1.66905e-12 | 1.66905e-12 |
| lock_time_us | model.lock_time_us | 28.5 | 30.548 | 30.548 | 30.548 | 28.5 | 30.548 |
| vco_kvco_min_mhz_v | vco.kvco_min_mhz_v | 111.098 | 111.098 | 82.7921 | 82.7921 | 94.9772 | 94.9772 |
| vco_kvco_max_mhz_v | vco.kvco_max_mhz_v | 204.872 | 204.872 | 176.247 | 176.247 | 229.235 | 229.235 |
| vco_tuning_steps_min | vco.tuning_steps_min | 2.47114 | 2.47114 | 2.20308 | 2.20308 | 2.6195 | 2.6195 |
| vco_amplitude_v | vco.amplitude_v | 0.448133 | 0.448133 | 0.283443 | 0.283443 | 0.651622 | 0.651622 |
| vco_current_ma | vco.vco_current_ma | 5.19792 | 5.19792 | 4.39185 | 4.39185 | 6.03368 | 6.03368 |
| vco_buf_cm_v | vco.buf_cm_v | 0.647899 | 0.647899 | 0.647687 | 0.647687 | 0.676708 | 0.676708 |
| vco_buf_swing_v | vco.buf_swing_v | 0.880617 | 0.880617 | 0.555753 | 0.555753 | 1.28304 | 1.28304 |
| vco_amplitude_range_v | vco.amplitude_range_v | 0.494843 | 0.494843 | 0.358937 | 0.358937 | 0.664657 | 0.664657 |
| vco_buf_swing_range_v | vco.buf_swing_range_v | 0.972101 | 0.972101 | 0.704096 | 0.704096 | 1.30746 | 1.30746 |
| vco_buf_current_ma | vco.buf_current_ma | 2.36123 | 2.36123 | 2.10617 | 2.10617 | 2.66076 | 2.66076 |
| vco_vce_peak_v | vco.vce_peak_v | 1.36008 | 1.36008 | 1.38248 | 1.38248 | 1.36295 | 1.36295 |
| vco_vcb_peak_v | vco.vcb_peak_v | 1.0758 | 1.0758 | 1.02893 | 1.02893 | 1.32347 | 1.32347 |
| vco_amplitude_top_v | vco.amplitude_top_v | 0.63879 | 0.63879 | 0.445157 | 0.445157 | 0.88204 | 0.88204 |
| vco_amplitude_bottom_v | vco.amplitude_bottom_v | 0.482766 | 0.482766 | 0.299719 | 0.299719 | 0.706518 | 0.706518 |
| vco_pn_1m_dbc | vco.pn_1m_dbc | -114.763 | -114.763 | -110.936 | -110.936 | -118.154 | -118.154 |
| vco_pn_1m_high_dbc | vco.pn_1m_high_dbc | -114.763 | -114.763 | -110.936 | -110.936 | -118.154 | -118.154 |
| vco_pn_1m_low_dbc | vco.pn_1m_low_dbc | -116.088 | -116.088 | -111.801 | -111.801 | -119.21 | -119.21 |
| vco_pn_band_high | vco.pn_band_high | 5 | 5 | 1 | 1 | 9 | 9 |
| vco_pn_band_low | vco.pn_band_low | 11 | 11 | 7 | 7 | 15 | 15 |
| vco_vmid_v | vco.vmid_v | 0.599526 | 0.599526 | 0.597296 | 0.597296 | 0.601896 | 0.601896 |
| vco_vmid_cold_v | vco.vmid_cold_v | 0.599464 | 0.599464 | 0.598153 | 0.598153 | 0.601896 | 0.601896 |
| vco_vmid_hot_v | vco.vmid_hot_v | 0.597489 | 0.597489 | 0.597296 | 0.597296 | 0.598223 | 0.598223 |
| vco_drift_vtune_max_v | vco.drift_vtune_max_v | 0.765878 | 0.765878 | 0.795099 | 0.795099 | 0.749633 | 0.749633 |
| vco_drift_vtune_min_v | vco.drift_vtune_min_v | 0.431345 | 0.431345 | 0.394808 | 0.394808 | 0.434597 | 0.434597 |
| vco_start_settle_us | vco.start_settle_us | 1.27597 | 1.27597 | 1.84605 | 1.84605 | 0.913223 | 0.913223 |
| vco_start_step_mv | vco.start_step_mv | 0.344877 | 0.344877 | 0.27988 | 0.27988 | 0.443361 | 0.443361 |
| pulse_slope_error_pct | pulse.slope_error_pct | 7.74 | 7.74031 | 12.69 | 12.6853 | not run | 6.00203 |
| pulse_zero_lead_min_ns | pulse.zero_lead_min_ns | 0.9868 | 0.986779 | 1.023 | 1.02311 | not run | 0.968871 |
| pulse_zero_lead_max_ns | pulse.zero_lead_max_ns | 1.001 | 1.00131 | 1.048 | 1.04779 | not run | 0.978721 |
| pulse_iup_ua | pulse.iup_ua | 118.56 | 118.562 | 115.49 | 115.495 | not run | 122.8 |

Every oscillator and pulse figure is unchanged to the digits printed, at every corner run.

The model bench's own figures move because its tuning curves now hold five points a band in place of three. The quadratic fit of Kvco and the linear interpolation of the lock vtunes between samples change, and with them the lock points, the loop at each and the AC table nearest each lock vtune. The largest moves are at slow: vctrl_max_v from 0.7848 to 0.7692 V, phase_margin_deg from 62.54 to 61.39 deg, ref_spur_dbc from -71.6 to -72.8 dBc, and third_pole_mhz from 8.470 to 7.616 MHz. The last is the flip between two nearly equal AC tables that section 3 of the Bench CPU note describes: the lowest lock point moves from 0.4264 to 0.4130 V and takes the table 50 mV lower. At fast the worst band moves from 12 to 10. The cause was checked by recomputing the lock points and loops from the data of each run after the change with its table cut to 0.30, 0.60 and 0.85 V. That gave the figures of the run before the change (phase margin 62.8182, 62.5378 and 61.2042 deg at tt, slow and fast against 62.8182, 62.5377 and 61.2042) and with all five points those of the run after it. At the worst lock point at slow, Kvco is 164.4 MHz/V from five points and 158.4 MHz/V from three.

lock_time_us moved from 28.5 to 30.548 us at tt and fast, and was 30.548 us at slow in both. This comes from the lock detector RTL of commits 3bd1bad and 26c7824, which landed between the two sets of runs, and not from the table. The lock run, repeated with the same loop parameters, gave 28.5 us with the RTL of 7e1ee0c and 30.548 us with that of 26c7824, from either the three-point or the five-point table of the tt run.

## Runs

The runs before the change used a copy of commit 7e1ee0c with the extracted divider netlist of the work tree, as `signoff sim signoff/clkgen.toml BENCH --corner CORNER -j 1 --out build/model-old-BENCH-CORNER` for the model and vco benches at tt, slow and fast, the pulse bench at tt and pulse_corners at slow. The second set at tt went to build/model-old-BENCH-tt2. The runs after the change used the benches of commit 231cc5a with the time-out of e8345b4, as `signoff sim signoff/clkgen.toml model --corner CORNER -j 1 --out build/model-CORNER`, and build/model-tt2 for the second set. The cells are the same in both (cells/ is unchanged between 7e1ee0c and e8345b4), and every simulated cell is the schematic with estimated wire loads. The run at tt with the 0.6 V curve only ran benches/model.py `--pulse-corners slow,fast` directly, outside signoff, with the header and cells of build/model-tt into build/model-tt-nopulse. It ran with a start-up file of its own that loads the kit's device models. Its figures equal those of build/model-tt except the filter fit and jitter_reference_ps, which differ in the fifth or sixth digit (fit_c3_f 6.25272e-13 against 6.25257e-13 F). The cause of that difference was not looked for.

The margin bench at tt printed 63.5721 deg with band 7 both before and after the change (build/model-old-margin-tt and build/model-margin).
