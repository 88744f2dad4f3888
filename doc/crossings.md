# clkgen datasheet: crossings

The sign-off corners pair the slow process with heat and low supply and the fast process with cold and high supply, and move the resistors, capacitors and HBTs with the MOS corner. The specification allows every combination inside its ranges (vdd 1.2 V and vcc 1.5 V each within 5 %, -40 to 125 C), so the shortest bench of each block also runs once, outside CI, at four crossings of those ranges. This section gives their figures against the rows of each bench. Every figure comes from the schematic with estimated wire loads, except the CML divider cell div23_cml, which every bench simulates from its extracted layout (capacitance only, `make extracted`).

## 1. Crossings

| Crossing | MOS | R | C | HBT | vdd | vcc | Temperature |
|---|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | wcs | 1.14 V | 1.425 V | -40 C |
| ff_hot | ff | bcs | bcs | bcs | 1.14 V | 1.425 V | 125 C |
| ss_rc_fast | ss | bcs | bcs | wcs | 1.14 V | 1.425 V | 125 C |
| ff_rc_slow | ff | wcs | wcs | bcs | 1.26 V | 1.575 V | -40 C |

The first two cross temperature with process. The last two set the passives against the transistors at the temperature and supplies of the slow and the fast corner. In these two the HBT corner follows the MOS corner, since the HBT is an active device like the MOS. Its gain and Vbe set the oscillator core's start margin, the CML swing and the followers' level shift, and the bias cell makes its currents from HBT Vbe and PTAT voltages across rppd resistors. Keeping the HBT with the MOS sets every active device against every passive one. At ss_rc_fast the bcs passives raise the tank's frequency and amplitude against the weakest HBTs, and at ff_rc_slow the wcs passives lower them against the strongest.

The crossings are corners of benches/crossings.toml, which includes the sign-off configuration of the clock generator, and of benches/crossings_div23.toml, which includes that of the drawn divider cell. Both files sit outside signoff/, so CI's whole run does not take these corners. `signoff validate` accepts both.

## 2. Runs

`make crossings` ran benches/crossings.py on commit 72642cb. It runs each bench once at each crossing with `signoff sim CONFIG BENCH --corner CROSSING -j 1 --out build/crossings/BENCH-CROSSING`, two runs at a time, one ngspice thread a run, and writes the CPU of each run and its children to build/crossings/cpu.csv. The pump bench runs with `--samples 0`, so its nominal sample alone is judged and the two rows of 20 mismatch seeds are left out. The obuf bench was rerun at ss_cold and ff_rc_slow on commit 818f1f6 (section 4). The tt column is the same script run with `--corner tt --out build/crossings-tt` on commit 8015ca0 before the crossings, to check each bench's CPU. At tt the short oscillator bench ran from the work tree of 8015ca0 with the vtune option that 72642cb then committed, and with `--vtunes 0.30,0.45,0.60,0.75,0.85` it ran every band at five vtunes, as the model bench does. At the crossings it runs three (0.30, 0.60 and 0.85 V), which gave the same band figures to every digit from the tt run's own points and moved vctrl_min_v and vctrl_max_v by 3.6 and 5.6 mV.

The table below gives the CPU seconds of each run. The machine's other work kept its load near 8 on 8 cores, and earlier notes saw such load raise a run's CPU by up to a quarter.

| Block | Bench | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| bias | bias | 26.3 | 30.4 | 16.2 | 16.9 | 19.5 |
| pfd | pfd | 93.4 | 93.0 | 86.9 | 94.0 | 95.4 |
| cpump | pump | 21.0 | 18.5 | 15.7 | 15.6 | 17.7 |
| obuf | obuf | 105.5 | 104.1 | 103.7 | 98.0 | 99.2 |
| cml2cmos | cml2cmos | 60.8 | 62.6 | 57.9 | 58.5 | 50.9 |
| div23_cml (extracted) | div23_cell | 50.2 | 44.8 | 42.0 | 44.9 | 56.8 |
| div23_cmos, cmos2cml | divider | 1011.2 | 1049.0 | 18.3 | 781.5 | 1341.4 |
| vco, coil, vco_buf, lpf | vco_short | 539.0 | 440.3 | 506.2 | 492.6 | 456.7 |
| all | | 1907.4 | 1842.7 | 846.9 | 1602.0 | 2137.6 |

The 32 runs of `make crossings` took 6429 CPU s, about 54 minutes on two cores. The divider bench takes more than half of each crossing's CPU. It is the only bench that holds div23_cmos and cmos2cml, and no shorter deck of the chain exists. At the crossings the short oscillator bench spent 172 to 212 CPU s on the tuning runs, 13 to 16 s on the filter, 4 to 5 s on the start and 209 to 296 s on the two phase noise runs.

After the mends of section 4, every bench ran again at the four crossings with the same runner, `benches/crossings.py --out build/crossings-final` on commit a7dbdf1 for the bias, pfd, pump, obuf, cml2cmos and divider benches and `--out build/crossings-final2` on commit dd18ef6 for model_crossing, vco_short and div23_cell, five or six runs at once on an otherwise quiet machine. Every row was met at every crossing but the pump slope at ff_hot and ss_rc_fast (section 5). The bias, pfd, obuf and cml2cmos figures equal those of 72642cb to the digits printed, and the pump and divider figures those of the runs named in their tables. The CPU seconds of these runs are given below. The 36 runs took 6222 CPU s, about 104 minutes on one core, or 229 reference units at 27.2 s a unit.

| Bench | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|
| bias | 11.7 | 6.7 | 7.4 | 8.5 |
| pfd | 30.6 | 28.6 | 39.2 | 31.0 |
| pump | 8.5 | 6.9 | 9.3 | 9.3 |
| obuf | 33.5 | 35.4 | 44.4 | 38.7 |
| cml2cmos | 22.1 | 22.2 | 23.5 | 19.7 |
| div23_cell | 24.3 | 21.3 | 20.3 | 28.0 |
| divider | 409.1 | 345.5 | 305.5 | 484.9 |
| vco_short | 154.3 | 192.3 | 178.6 | 156.2 |
| model_crossing | 877.2 | 854.7 | 873.8 | 858.8 |
| all | 1571.3 | 1513.6 | 1502.0 | 1635.1 |

## 3. Figures

Each block's table gives its rows, with the limit and the figure at tt and at each crossing, met or missed, and then every other figure its bench printed. The row names are those of signoff/clkgen.toml and of the drawn cell's configuration. The short oscillator bench's rows are its own, in benches/crossings.toml, with the limits of the model bench's rows that they stand for. Its peak Vce and Vcb cover only the crossing's own temperature, where the model bench's rows also cover runs at both temperature ends. Every figure is from the schematic with estimated wire loads, except div23_cml, which is the extracted layout in every bench. The divider bench holds it with cml2cmos, div23_cmos and cmos2cml as schematic.

### Bias cell, bench bias

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| bias_compliance | at most 10 % | 4.52039 met | 4.68218 met | 3.53015 met | 3.14998 met | 5.96927 met |
| bias_start | at most 2 us | 0.643148 met | 0.761995 met | 0.689363 met | 0.77363 met | 0.623953 met |
| bias_start_ramp | at most 3 us | 1.36849 met | 1.39959 met | 1.21926 met | 1.47057 met | 1.2838 met |
| bias_vmid | at least 0.57, at most 0.63 V | 0.599519 met | 0.598147 met | 0.594384 met | 0.598384 met | 0.601326 met |
| bias_vmid_settle | at most 1 us | 0.105823 met | 0.839213 met | 0.121903 met | 0.165406 met | 0.105394 met |
| bias_current | at most 0.45 mA | 0.363498 met | 0.319898 met | 0.410077 met | 0.40279 met | 0.335253 met |
| bias_off | at most 5 uA | 0.0219159 met | 0.0505801 met | 0.856711 met | 0.35602 met | 0.00914151 met |

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| vbg_v | 1.0877 | 1.0708 | 1.0954 | 1.1124 | 1.0699 |
| vmid_v | 0.59952 | 0.59815 | 0.59438 | 0.59838 | 0.60133 |
| ib_vco_ua | 100.26 | 91.012 | 110.28 | 111.58 | 90.806 |
| ib_buf_ua | 50.637 | 46.112 | 55.685 | 56.464 | 45.834 |
| ib_div_ua | 50.777 | 46.351 | 55.741 | 56.54 | 46.006 |
| ib_cp_ua | 20.191 | 18.402 | 22.177 | 22.5 | 18.276 |
| ib_obuf_ua | 50.127 | 45.448 | 55.209 | 55.891 | 45.356 |
| ib_spread_pct | 1.5532 | 9.1035 | 11.483 | 13.08 | 9.2889 |
| bias_current_ma | 0.3635 | 0.3199 | 0.41008 | 0.40279 | 0.33525 |
| ib_error_pct | 4.5204 | 4.6822 | 3.5301 | 3.15 | 5.9693 |
| t_en | 1.1431e-06 | 1.262e-06 | 1.1894e-06 | 1.2736e-06 | 1.124e-06 |
| t_ramp | 1.3685e-06 | 1.3996e-06 | 1.2193e-06 | 1.4706e-06 | 1.2838e-06 |
| start_us | 0.64315 | 0.76199 | 0.68936 | 0.77363 | 0.62395 |
| start_ramp_us | 1.3685 | 1.3996 | 1.2193 | 1.4706 | 1.2838 |
| vpre0 | 0.00019096 | 0.0001544 | 0.0036791 | 0.00043958 | 0.00016838 |
| vfinal | 0.59952 | 0.59815 | 0.59438 | 0.59838 | 0.60133 |
| t_pre | 4.1058e-06 | 4.8392e-06 | 4.1219e-06 | 4.1654e-06 | 4.1054e-06 |
| vmid_settle_us | 0.10582 | 0.83921 | 0.1219 | 0.16541 | 0.10539 |
| ib_preset_pct | 1.0292 | 1.1116 | 0.77664 | 0.70923 | 1.5669 |
| bias_off_ua | 0.021916 | 0.05058 | 0.85671 | 0.35602 | 0.0091415 |
| ib_vco_off_ua | 0.00066238 | 2.9715e-05 | 0.081762 | 0.01998 | 0.00050944 |

### Detector, bench pfd

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| pfd_reset_delay | at least 150, at most 300 ps | 218.1766 met | 291.0284 met | 180.6341 met | 265.3855 met | 178.8343 met |
| pfd_gain_up | at least 80, at most 140 ps | 101.6188 met | 103.3361 met | 101.4596 met | 104.5491 met | 99.4302 met |
| pfd_gain_down | at least 80, at most 140 ps | 118.0333 met | 119.6861 met | 123.4688 met | 128.9049 met | 112.2134 met |

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| wup_p1000_ps | 1223.7 | 1298.6 | 1188.9 | 1278.5 | 1181 |
| wdn_p1000_ps | 220.8 | 291.97 | 185.51 | 268.49 | 181.55 |
| charge_p1000_fc | 4.6492 | 16.341 | -2.4231 | 1.2411 | 6.6194 |
| wup_p100_ps | 321.63 | 394.31 | 286.06 | 371.65 | 280.5 |
| wdn_p100_ps | 220.02 | 290.97 | 184.6 | 267.1 | 181.07 |
| charge_p100_fc | -101.06 | -86.809 | -98.25 | -102.62 | -102.01 |
| wup_zero_ps | 218.18 | 291.03 | 180.63 | 265.39 | 178.83 |
| wdn_zero_ps | 228.58 | 301.37 | 193.53 | 279.47 | 186.88 |
| charge_zero_fc | -116.14 | -101.15 | -112.57 | -118.36 | -116.94 |
| wup_m100_ps | 205.22 | 275.34 | 166.9 | 245.96 | 169.83 |
| wdn_m100_ps | 323.26 | 395.02 | 290.36 | 374.86 | 282.05 |
| charge_m100_fc | -130.28 | -114.74 | -126.24 | -133.33 | -130.73 |
| wup_m1000_ps | 204.12 | 273.83 | 165.55 | 243.37 | 169.26 |
| wdn_m1000_ps | 1222.9 | 1294.3 | 1190.7 | 1275.2 | 1181.6 |
| charge_m1000_fc | -234.9 | -216.73 | -221.12 | -235.53 | -238.5 |
| reset_delay_ps | 218.18 | 291.03 | 180.63 | 265.39 | 178.83 |
| gain_p100_ps | 101.62 | 103.34 | 101.46 | 104.55 | 99.43 |
| gain_m100_ps | 118.03 | 119.69 | 123.47 | 128.9 | 112.21 |
| skew_up_ps | -12.154 | -15.611 | -14.054 | -15.841 | -10.523 |
| skew_dn_ps | -2.8472 | -7.2139 | -2.3777 | -4.6198 | -2.6847 |

### Charge pump, bench pump

The bleed was rebuilt after `make crossings` of quarter fingers that are stacks of four finger units (note "Charge pump: bleed low at ss and -40 C"). The tables below give the new cell, from `signoff sim benches/crossings.toml pump --corner C -j 1 --out build/pump-C` on commit a6e91f0 with 20 mismatch samples, schematic (pump bench, fixed 20 uA reference in place of the bias cell's ib_cp). The seeded rows give the worst of the 20 samples, and the other figures are those of the nominal sample. With the old cell, `make crossings` gave a bleed of 12.786 uA at ss_cold, which missed its row, and 14.929, 14.829, 15.348 and 14.970 uA at tt, ff_hot, ss_rc_fast and ff_rc_slow. Its other rows differ from those below by less than 0.002 % and 0.001 uA.

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| pump_mismatch | at most 3 % | 0.06488951 met | 0.06310027 met | 0.226518 met | 0.06814029 met | 0.1346932 met |
| pump_mismatch_seeds | at most 3 % | 1.050151 met | 1.330795 met | 1.012082 met | 0.8124516 met | 1.253678 met |
| pump_mismatch_codes | at most 3 % | 1.140942 met | 1.502307 met | 1.07165 met | 0.9413466 met | 1.28295 met |
| pump_current | at least 108, at most 132 uA | 118.5615 met | 114.1044 met | 109.2996 met | 115.6014 met | 122.7306 met |
| pump_bleed | at least 13, at most 17 uA | 14.9569 met | 14.57484 met | 13.65967 met | 15.03166 met | 15.03308 met |

The figures of the nominal sample are listed below.

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| iup_ua | 118.56 | 114.1 | 109.3 | 115.6 | 122.73 |
| idn_ua | 118.52 | 114.08 | 109.09 | 115.59 | 122.62 |
| ibleed_ua | 14.957 | 14.575 | 13.66 | 15.032 | 15.033 |
| ibleed_low_ua | 15.383 | 14.809 | 14.052 | 15.299 | 15.664 |
| ibleed_high_ua | 14.7 | 14.338 | 13.379 | 14.803 | 14.663 |
| iup_low_ua | 118.9 | 114.4 | 109.89 | 115.93 | 123.13 |
| iup_high_ua | 117.18 | 112.62 | 107.79 | 114.2 | 121.18 |
| bleed_share_low_pct | 12.938 | 12.945 | 12.788 | 13.197 | 12.722 |
| bleed_share_high_pct | 12.545 | 12.732 | 12.412 | 12.962 | 12.1 |
| CPU of the run (s) | 151.9 | 158.7 | 162.3 | 133.2 | 192.0 |

The bleed at ff_hot lies 0.66 uA inside its lower limit, and it is an eighth of that corner's up current (109.3 uA), the lowest of all corners.

The model bench's pump sweep, run alone at ss_cold (`signoff sim benches/crossings.toml pulse_corners --corner ss_cold -j 1`), gave a least zero-charge lead of 0.864 ns with the old cell, which misses pump_zero_lead_low (at least 0.90 ns), and 0.991 ns with the new one on commit a6e91f0. Its worst slope was 8.82 and 8.62 % (at most 10 %), and the largest lead 0.879 and 1.014 ns (at most 1.10 ns).

### Output buffer, bench obuf

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| obuf_duty | at least 45, at most 55 % | 50.9884 met | 46.7016 met | 50.8755 met | 50.921 met | 51.0871 met |
| obuf_duty_low | at least 45, at most 55 % | 50.9121 met | 52.5188 met | 50.8354 met | 51.0535 met | 51.046 met |
| obuf_rise | at most 100 ps | 35.97 met | 89.27 met | 34.58 met | 62.18 met | 25.89 met |
| obuf_fall | at most 100 ps | 31.89 met | 70.52 met | 32.47 met | 56.31 met | 23.48 met |
| obuf_current | at most 3 mA | 2.37603 met | 1.9515 met | 2.58733 met | 2.26003 met | 2.4746 met |
| obuf_off | at most 20 uA | 0.0934322 met | 0.000343836 met | 13.7299 met | 1.52869 met | 0.013849 met |

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| r1 | 6.9283e-09 | 8.0162e-09 | 6.9045e-09 | 6.9536e-09 | 6.9073e-09 |
| f1 | 7.1038e-09 | 8.1967e-09 | 7.0798e-09 | 7.1295e-09 | 7.0832e-09 |
| r2 | 7.2731e-09 | 8.361e-09 | 7.2494e-09 | 7.2985e-09 | 7.2521e-09 |
| r3 | 1.2101e-08 | 1.3188e-08 | 1.2077e-08 | 1.2126e-08 | 1.208e-08 |
| f3 | 1.2276e-08 | 1.337e-08 | 1.2252e-08 | 1.2302e-08 | 1.2256e-08 |
| r4 | 1.2446e-08 | 1.3533e-08 | 1.2422e-08 | 1.2471e-08 | 1.2424e-08 |
| t10 | 1.2085e-08 | 1.3162e-08 | 1.2061e-08 | 1.2103e-08 | 1.2068e-08 |
| t90 | 1.2118e-08 | 1.3217e-08 | 1.2093e-08 | 1.215e-08 | 1.2093e-08 |
| u90 | 1.2261e-08 | 1.3345e-08 | 1.2237e-08 | 1.228e-08 | 1.2244e-08 |
| u10 | 1.229e-08 | 1.3395e-08 | 1.2267e-08 | 1.2323e-08 | 1.2267e-08 |
| duty_pct | 50.988 | 51.892 | 50.867 | 50.921 | 51.087 |
| rise_ps | 32.87 | 55.16 | 31.73 | 47.19 | 25.01 |
| fall_ps | 29.28 | 49.78 | 29.69 | 42.83 | 22.9 |
| obuf_current_ma | 2.3404 | 1.9515 | 2.5344 | 2.2492 | 2.4258 |
| duty_2g9_pct | 50.912 | 52.519 | 50.835 | 51.053 | 51.046 |
| obuf_off_ua | 0.093432 | 0.00034384 | 13.73 | 1.5287 | 0.013849 |
| out_off_v | 5.8211e-08 | 1.4902e-09 | 1.8169e-05 | 6.8175e-07 | 4.7588e-08 |

### CML to CMOS converter, bench cml2cmos

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| cml2cmos_duty_low | at least 44 % | 47.2504 met | 48.92 met | 45.7272 met | 47.9606 met | 46.0844 met |
| cml2cmos_duty_high | at most 56 % | 48.2431 met | 50.1431 met | 46.9413 met | 48.8199 met | 47.5501 met |
| cml2cmos_delay | at most 400 ps | 265.887 met | 323.346 met | 256.049 met | 352.066 met | 228.392 met |

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| duty_min_pct | 47.25 | 48.92 | 45.727 | 47.961 | 46.084 |
| duty_max_pct | 48.243 | 50.143 | 46.941 | 48.82 | 47.55 |
| delay_max_ps | 265.89 | 323.35 | 256.05 | 352.07 | 228.39 |

### CML divider cell, extracted, bench div23_cell

The bench drives vco_buf from a tank swing of 0.14 V a side, which gives the cell about 0.52 V peak to peak through the level shift of vco_buf. The table is from `benches/crossings.py --only div23_cell --out build/crossings-final2` on commit dd18ef6 (tt and the four crossings), generated by `python3 benches/crossings_table.py div23_cell`. At the three level extremes of benches/crossings_level_div23.toml on the same commit the cell counted 0 cycles off with a delay of 39.34, 40.77 and 49.97 ps (ff_cold_low, ff_hot_high, ss_hot_high, 18 to 23 CPU s a run).

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| cell_count | at most 0 | 0 met | 0 met | 0 met | 0 met | 0 met |
| cell_delay | at most 140 ps | 42.92 met | 46.24 met | 41.34 met | 49.63 met | 41.54 met |

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| tc1 | 2.5751e-09 | 2.5748e-09 | 2.8616e-09 | 2.862e-09 | 2.5742e-09 |
| tc2 | 8.2893e-09 | 8.2891e-09 | 8.5759e-09 | 8.5762e-09 | 8.2885e-09 |
| clock_swing_v | 0.52783 | 0.52948 | 0.52446 | 0.52368 | 0.53104 |
| ta | 2.8047e-08 | 2.805e-08 | 2.8046e-08 | 2.8054e-08 | 2.8044e-08 |
| tb | 2.8904e-08 | 2.8906e-08 | 2.8903e-08 | 2.8912e-08 | 2.8901e-08 |
| ma | 2.7467e-08 | 2.7469e-08 | 2.7466e-08 | 2.7475e-08 | 2.7464e-08 |
| mb | 2.8324e-08 | 2.8326e-08 | 2.8323e-08 | 2.8332e-08 | 2.8321e-08 |
| tf | 2.7473e-08 | 2.7476e-08 | 2.747e-08 | 2.7476e-08 | 2.7471e-08 |
| tc | 2.7432e-08 | 2.7432e-08 | 2.7433e-08 | 2.7433e-08 | 2.7431e-08 |
| delay_div2_ps | 42.818 | 45.971 | 41.264 | 49.49 | 41.406 |
| delay_div3_ps | 42.92 | 46.24 | 41.34 | 49.63 | 41.54 |
| count_errors | 0 | 0 | 0 | 0 | 0 |
| cycles_checked | 32 | 32 | 32 | 32 | 32 |
| delay_ps | 42.92 | 46.24 | 41.34 | 49.63 | 41.54 |
| cell_current_ma | 1.6313 | 1.5777 | 1.6247 | 1.5648 | 1.6688 |

### Divider chain with div23_cmos and cmos2cml, bench divider

The divider figures below replace those of `make crossings`. The bench now takes its reference from an rppd resistor as the bias cell does, the first cell's tails run at 1.25 times the unit, and only the tail gate lines are preset (doc/notes/divider-crossing-reference.md, doc/notes/divider-crossing-start.md). Each corner ran once with `signoff sim benches/crossings.toml divider --corner C -j 1 --out build/final-C`, two runs at a time, on commit ffaade9 (slow, fast, ss_rc_fast) or f2e72b1 (the others), which differ only in the digits of the printed time. The sign-off corners slow and fast are given too, since the bench's reference moved there as well. The table below gives the rows.

| Row | Limit | tt | slow | fast | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|---|---|
| divider_ratio | at most 0 | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| divider_coverage | at least 98, at most 98 | 98 met | 98 met | 98 met | 98 met | 98 met | 98 met | 98 met |
| divider_duty | at least 40, at most 65 % | 56.874 met | 61.636 met | 53.601 met | 60.377 met | 55.566 met | 60.362 met | 54.564 met |
| divider_duty_min | at least 25 % | 36.798 met | 43.822 met | 32.007 met | 41.982 met | 34.87 met | 41.942 met | 33.434 met |
| divider_power | at most 8 mW | 6.4607 met | 5.2204 met | 7.8974 met | 5.4336 met | 6.5581 met | 6.1071 met | 6.6747 met |

The next table gives the other figures of the same runs, the time at which the last compared cycle closed, and the CPU of each run with its children.

| Figure | tt | slow | fast | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|---|
| div_duty_max_pct | 67.323 | 70.927 | 64.843 | 69.972 | 66.337 | 69.979 | 65.575 |
| bench reference (uA) | 50.76 | 45.32 | 56.82 | 46.61 | 55.28 | 55.28 | 46.61 |
| last compared cycle closes (ns) | 712.7 | 730.8 | 706.6 | 721.0 | 709.5 | 725.6 | 708.3 |
| CPU (s) | 344.1 | 288.6 | 475.8 | 386.3 | 330.1 | 304.9 | 475.8 |

The power at fast is 7.90 mW against 8 mW. With the fixed 50 uA reference the whole sign-off run had given 6.37 mW there. The reference that follows rppd gives 56.8 uA at fast, and the first cell's tails add about 0.3 mW. The bias bench gives ib_div = 56.27 uA at fast (`signoff sim signoff/clkgen.toml bias --corner fast,slow -j 1`, commit f2e72b1), 1 % below the bench's reference, so the row holds 0.10 mW of margin with the bias cell's own current and little more.

### Oscillator, coil, buffer and filter, bench vco_short

The run of 72642cb missed three rows here (section 4). The oscillator and its buffer were then changed on commit 9f3b4f6: the core's base drop is 0.28 V instead of 0.36 V, the clock followers are Nx=10 instead of Nx=2, and the tail line's filter resistor is 62.5 kOhm instead of 125 kOhm. That left the clock common mode at 0.563 V at ss_cold and 0.883 V at ff with vcc 1.575 V and 125 C, so commit ac0de45 gave vco_buf a level shift whose current follows vcc - Vbe - Vgs (Oscillator: clock level shift over temperature and supply). The level shift moves the ends of the common mode to other corners, which benches/crossings_level.toml adds to the crossings, and benches/crossings_level_div23.toml adds to those of the drawn divider cell. The table below gives them.

| Corner | MOS | R | C | HBT | vdd | vcc | Temperature |
|---|---|---|---|---|---|---|---|
| ff_hot_high | ff | bcs | bcs | bcs | 1.26 V | 1.575 V | 125 C |
| ff_cold_low | ff | typ | typ | bcs | 1.14 V | 1.425 V | -40 C |
| ss_hot_high | ss | typ | typ | wcs | 1.26 V | 1.575 V | 125 C |

ff_hot_high gave the highest common mode before the level shift, and ss_cold the lowest. With the level shift, ff_cold_low gives the lowest and ss_hot_high the highest. The tables below are from ac0de45, run one bench at a time on one core at each corner with `signoff sim benches/crossings_level.toml vco_short --corner CORNER -j 1 --out build/vs-CORNER` (schematic with estimated wire loads). Every row is met at all ten corners. The clock common mode lies between 0.635 and 0.734 V, and the peak Vce stays under 1.31 V. The short bench's peak Vce covers only the run's own temperature. Band 0 at vtune 0.85 V, run alone, gave 1.336 V at ss_rc_fast and 27 C and 1.363 V at ss_rc_fast and -40 C (Oscillator: peak Vce of the core pair with fast passives).

| Row | Limit | tt | slow | fast | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow | ff_hot_high | ff_cold_low | ss_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| short_band_low | at most 2.9 GHz | 2.73155 met | 2.61287 met | 2.86996 met | 2.61691 met | 2.86603 met | 2.88178 met | 2.61045 met | 2.8641 met | 2.73196 met | 2.73248 met |
| short_band_high | at least 3.04 GHz | 3.26538 met | 3.12829 met | 3.4207 met | 3.13053 met | 3.42511 met | 3.43611 met | 3.11439 met | 3.42273 met | 3.26279 met | 3.26599 met |
| short_band_overlap | at least 0 MHz | 43.82 met | 40.6565 met | 30.042 met | 42.9151 met | 33.972 met | 18.2204 met | 35.5145 met | 35.9032 met | 44.6396 met | 41.7392 met |
| short_band_steps | at least 2 | 2.47011 met | 2.20383 met | 2.61329 met | 2.29161 met | 2.72047 met | 2.45199 met | 2.09298 met | 2.68625 met | 2.51598 met | 2.32569 met |
| short_clock_swing | at least 0.5 V | 0.960886 met | 0.68597 met | 1.2954 met | 1.02979 met | 0.852772 met | 0.828606 met | 1.06151 met | 0.882047 met | 1.11101 met | 0.774602 met |
| short_clock_cm | at least 0.55, at most 0.8 V | 0.678823 met | 0.665654 met | 0.694531 met | 0.666127 met | 0.638216 met | 0.672633 met | 0.690646 met | 0.700626 met | 0.634707 met | 0.734167 met |
| short_vce_peak | at most 1.4 V | 1.25651 met | 1.24467 met | 1.29454 met | 1.30911 met | 1.16357 met | 1.30625 met | 1.25722 met | 1.1698 met | 1.26479 met | 1.27521 met |
| short_vcb_peak | at most 3.8 V | 0.986096 met | 0.815764 met | 1.26757 met | 0.978888 met | 0.953575 met | 1.03273 met | 0.981907 met | 0.972221 met | 1.0898 met | 0.925533 met |
| short_phase_noise_1m | at most -108 dBc/Hz | -114.781 met | -111.029 met | -118.204 met | -113.988 met | -112.403 met | -111.71 met | -117.635 met | -113.718 met | -116.121 met | -112.447 met |
| short_start_settle | at most 2.05 us | 1.28598 met | 1.85105 met | 0.928131 met | 1.55219 met | 1.0443 met | 1.43349 met | 1.25992 met | 0.933476 met | 1.00289 met | 1.43827 met |
| short_third_pole | at least 5 MHz | 7.62093 met | 7.61527 met | 6.94111 met | 6.51447 met | 8.45391 met | 10.387 met | 5.72439 met | 8.36187 met | 6.32613 met | 9.21845 met |
| short_vctrl_low | at least 0.35 V | 0.435835 met | 0.424921 met | 0.419688 met | 0.421872 met | 0.445357 met | 0.433393 met | 0.403762 met | 0.438741 met | 0.416096 met | 0.442531 met |
| short_vctrl_high | at most 0.8 V | 0.760959 met | 0.784624 met | 0.739621 met | 0.766656 met | 0.744226 met | 0.777098 met | 0.770319 met | 0.748384 met | 0.737769 met | 0.780432 met |

| Figure | tt | slow | fast | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow | ff_hot_high | ff_cold_low | ss_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|
| band_low_ghz | 2.7315 | 2.6129 | 2.87 | 2.6169 | 2.866 | 2.8818 | 2.6105 | 2.8641 | 2.732 | 2.7325 |
| band_high_ghz | 3.2654 | 3.1283 | 3.4207 | 3.1305 | 3.4251 | 3.4361 | 3.1144 | 3.4227 | 3.2628 | 3.266 |
| band_overlap_mhz | 43.82 | 40.657 | 30.042 | 42.915 | 33.972 | 18.22 | 35.514 | 35.903 | 44.64 | 41.739 |
| vco_kvco_min_mhz_v | 112.43 | 100.13 | 107.67 | 104.05 | 129.91 | 109.31 | 90.232 | 126.87 | 102.54 | 107.46 |
| vco_kvco_max_mhz_v | 183.5 | 161.83 | 218.7 | 158.91 | 199.23 | 210.2 | 159.89 | 201.23 | 204.24 | 178.12 |
| vco_tuning_steps_min | 2.4701 | 2.2038 | 2.6133 | 2.2916 | 2.7205 | 2.452 | 2.093 | 2.6862 | 2.516 | 2.3257 |
| vco_amplitude_v | 0.45584 | 0.28655 | 0.66408 | 0.46378 | 0.43515 | 0.42821 | 0.48369 | 0.44905 | 0.53427 | 0.35839 |
| vco_current_ma | 5.3043 | 4.5983 | 6.1514 | 4.5892 | 5.8581 | 5.6042 | 4.996 | 6.0489 | 5.2769 | 5.2869 |
| vco_buf_cm_v | 0.67882 | 0.66565 | 0.69453 | 0.66613 | 0.63822 | 0.67263 | 0.69065 | 0.70063 | 0.63471 | 0.73417 |
| vco_buf_swing_v | 0.87098 | 0.54705 | 1.27 | 0.88674 | 0.82945 | 0.81678 | 0.92787 | 0.85824 | 1.022 | 0.68432 |
| vco_amplitude_range_v | 0.50324 | 0.3597 | 0.67657 | 0.53899 | 0.44764 | 0.43455 | 0.55388 | 0.4613 | 0.58169 | 0.40547 |
| vco_buf_swing_range_v | 0.96089 | 0.68597 | 1.2954 | 1.0298 | 0.85277 | 0.82861 | 1.0615 | 0.88205 | 1.111 | 0.7746 |
| vco_buf_current_ma | 2.6242 | 2.3557 | 2.956 | 2.2756 | 2.8655 | 2.8147 | 2.4803 | 3.0085 | 2.5228 | 2.696 |
| vco_vce_peak_v | 1.2565 | 1.2447 | 1.2945 | 1.3091 | 1.1636 | 1.3062 | 1.2572 | 1.1698 | 1.2648 | 1.2752 |
| vco_vcb_peak_v | 0.9861 | 0.81576 | 1.2676 | 0.97889 | 0.95357 | 1.0327 | 0.98191 | 0.97222 | 1.0898 | 0.92553 |
| vco_amplitude_top_v | 0.6489 | 0.44106 | 0.89911 | 0.65091 | 0.62966 | 0.65468 | 0.65486 | 0.6408 | 0.7395 | 0.53585 |
| vco_amplitude_bottom_v | 0.49049 | 0.30274 | 0.71943 | 0.48916 | 0.46951 | 0.46449 | 0.51108 | 0.48324 | 0.57781 | 0.38371 |
| vco_vmid_v | 0.59953 | 0.5973 | 0.6019 | 0.59815 | 0.59439 | 0.59839 | 0.60133 | 0.59822 | 0.59849 | 0.60143 |
| vctrl_min_v | 0.43583 | 0.42492 | 0.41969 | 0.42187 | 0.44536 | 0.43339 | 0.40376 | 0.43874 | 0.4161 | 0.44253 |
| vctrl_max_v | 0.76096 | 0.78462 | 0.73962 | 0.76666 | 0.74423 | 0.7771 | 0.77032 | 0.74838 | 0.73777 | 0.78043 |
| third_pole_mhz | 7.6209 | 7.6153 | 6.9411 | 6.5145 | 8.4539 | 10.387 | 5.7244 | 8.3619 | 6.3261 | 9.2185 |
| third_pole_max_mhz | 11.592 | 15.684 | 11.413 | 10.841 | 13.991 | 20.425 | 9.1128 | 13.515 | 10.412 | 17.196 |
| vco_start_settle_us | 1.286 | 1.8511 | 0.92813 | 1.5522 | 1.0443 | 1.4335 | 1.2599 | 0.93348 | 1.0029 | 1.4383 |
| vco_start_step_mv | 0.34541 | 0.27956 | 0.44274 | 0.30216 | 0.36567 | 0.31257 | 0.37594 | 0.38733 | 0.38599 | 0.30425 |
| vco_pn_1m_dbc | -114.78 | -111.03 | -118.2 | -113.99 | -112.4 | -111.71 | -117.64 | -113.72 | -116.12 | -112.45 |
| vco_pn_1m_high_dbc | -114.78 | -111.03 | -118.2 | -113.99 | -112.4 | -111.71 | -117.64 | -113.72 | -116.12 | -112.45 |
| vco_pn_1m_low_dbc | -116.11 | -111.85 | -119.07 | -115.55 | -113.33 | -112.21 | -118.52 | -114.57 | -117.51 | -113.39 |
| vco_pn_band_high | 5 | 1 | 9 | 1 | 9 | 10 | 0 | 9 | 4 | 5 |
| vco_pn_band_low | 11 | 6 | 15 | 6 | 15 | 15 | 6 | 15 | 10 | 11 |
| cpu_s | 117.2 | 172.6 | 144.5 | 123.1 | 172.7 | 158.5 | 128.6 | 150 | 120.4 | 151.3 |

The runs took the CPU below (ngspice and Python, user and system), on a machine that other work shared. The pfd bench at tt, the reference deck, took 31.2 CPU s there, so a short oscillator run cost 3.8 to 5.6 of its units and a divider cell run 0.5 to 0.7.

| Run | tt | slow | fast | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow | ff_hot_high | ff_cold_low | ss_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|
| vco_short, CPU (s) | 118.7 | 174.2 | 145.9 | 124.7 | 174.0 | 160.2 | 129.9 | 151.6 | 121.8 | 152.8 |
| div23_cell, CPU (s) | 15.8 | 17.8 | 20.6 | 17.5 | 16.8 | 16.5 | 20.9 | 15.8 | 19.0 | 15.7 |

The table below compares the figures of the buffer at the seven corners of 9f3b4f6 with those of ac0de45.

| Figure | Commit | tt | slow | fast | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|---|---|
| Common mode (V) | 9f3b4f6 | 0.7038 | 0.71989 | 0.72042 | 0.56307 | 0.73316 | 0.71271 | 0.72424 |
| Common mode (V) | ac0de45 | 0.67882 | 0.66565 | 0.69453 | 0.66613 | 0.63822 | 0.67263 | 0.69065 |
| Swing in range (V) | 9f3b4f6 | 0.994 | 0.70884 | 1.3412 | 1.0643 | 0.88327 | 0.85846 | 1.096 |
| Swing in range (V) | ac0de45 | 0.96089 | 0.68597 | 1.2954 | 1.0298 | 0.85277 | 0.82861 | 1.0615 |
| Buffer current (mA) | 9f3b4f6 | 2.4024 | 2.1492 | 2.6976 | 2.138 | 2.5849 | 2.5734 | 2.2619 |
| Buffer current (mA) | ac0de45 | 2.6242 | 2.3557 | 2.956 | 2.2756 | 2.8655 | 2.8147 | 2.4803 |
| Phase noise at 1 MHz (dBc/Hz) | 9f3b4f6 | -114.8 | -111.03 | -118.22 | -113.99 | -112.4 | -111.7 | -117.64 |
| Phase noise at 1 MHz (dBc/Hz) | ac0de45 | -114.78 | -111.03 | -118.2 | -113.99 | -112.4 | -111.71 | -117.64 |
| Highest band (GHz) | 9f3b4f6 | 3.2655 | 3.1284 | 3.4208 | 3.1307 | 3.4252 | 3.4362 | 3.1145 |
| Highest band (GHz) | ac0de45 | 3.2654 | 3.1283 | 3.4207 | 3.1305 | 3.4251 | 3.4361 | 3.1144 |

The level shift draws 0.22 mA more at tt, and 0.33 mA more at ff_hot_high against the 2.68 mA of 87357b1 there. The phase noise moved by at most 0.02 dB and the highest band by at most 0.2 MHz. The least clock swing in the output range fell from 0.709 to 0.686 V at slow.

On 9f3b4f6 the least third pole at slow fell from 8.47 to 7.62 MHz against its parent, while the greatest stayed at 15.68 MHz. The filter and its vtune load did not change, so the lock points, which move with the band frequencies, meet a different entry of the filter's table. That was not examined further, and the row needs 5 MHz.

For 9f3b4f6 the model bench's oscillator rows were rerun at slow, where that change moves them most (the clock common mode by 72 mV and the peak Vce by 75 mV at the -40 C extreme), and where the phase noise and the start settling have the least margin, with `signoff sim signoff/clkgen.toml model --corner slow -j 1 --out build/model-slow` on commit 9f3b4f6 (schematic with estimated wire loads, 431.7 CPU s). The table below gives each vco row against the worst figure of the sign-off table (whole run of a8fd3e5), which was at slow for every row but vco_overlap and vco_vcb_peak. Every other row of the bench that it measured at slow was met, and the three pump pulse rows were not run, since the bench runs the pulse sweep at tt only.

| Row | Limit | a8fd3e5, worst | 9f3b4f6, slow |
|---|---|---|---|
| vco_drift_up | at most 0.85 V | 0.79504 (slow) | 0.786106 met |
| vco_drift_down | at least 0.3 V | 0.39481 (slow) | 0.419269 met |
| vco_band_steps | at least 2 | 2.2031 (slow) | 2.20441 met |
| vco_overlap | at least 0 MHz | 26.287 (fast) | 40.6718 met |
| vco_clock_swing | at least 0.5 V | 0.70409 (slow) | 0.708839 met |
| vco_clock_cm | at least 0.55, at most 0.8 V | 0.64769 (slow) | 0.719895 met |
| vco_vce_peak | at most 1.4 V | 1.3825 (slow) | 1.30723 met |
| vco_vcb_peak | at most 3.8 V | 1.323 (fast) | 0.960758 met |
| vco_phase_noise_1m | at most -108 dBc/Hz | -110.94 (slow) | -111.027 met |
| vco_start_settle | at most 2.05 us | 1.846 (slow) | 1.85105 met |

The same command on ac0de45 (472.5 CPU s, 15.1 reference units) met every oscillator row at slow: vco_clock_cm 0.665666 V, vco_clock_swing 0.68597 V, vco_vce_peak 1.30752 V, vco_phase_noise_1m -111.029 dBc/Hz and vco_start_settle 1.85105 us. Every other row that it measured at slow was met, and the three pump pulse rows were again not run.

The drawn divider cell's bench takes its clock from vco_buf itself, so it was rerun on 9f3b4f6 at tt, slow and fast (signoff/div23_cml.toml) and at the four crossings (benches/crossings_div23.toml), 15 to 24 CPU s a run. It counted 0 cycles off everywhere, and the clock to qp delay moved by at most 0.03 ps (53.03 ps at slow, 37.068 ps at fast, 42.86 ps at tt). The pfd bench at tt, the reference deck, took 33.3 CPU s on the same machine, so a short oscillator run cost 3.0 to 4.2 of its units and the model bench 13.0.

With the level shift of ac0de45 the drawn divider cell's bench was rerun at the ten corners of the short bench above, with `signoff sim benches/crossings_level_div23.toml div23_cell --corner CORNER -j 1 --out build/dc-CORNER` (extracted cell, 15 to 21 CPU s a run). It counted 0 cycles off everywhere, and the clock to qp delay for division by 3 was 36.93 ps at fast, 42.74 ps at tt, 52.96 ps at slow and 39.27 to 49.85 ps at the other corners. The bench drives vco_buf from a fixed tank swing of 0.13 V a side, and the clock at the cell is now 0.486 to 0.493 V instead of 0.506 to 0.511 V, because the level shift's 2 pF bypass capacitor and the 0.1 pF of the output node divide it. With 1 pF bypass capacitors the clock at ss_rc_fast was 0.465 V and the cell counted 19 of 32 cycles off. The cell alone needs about 0.47 V there, whichever buffer drives it (Oscillator: clock level shift over temperature and supply).

## 4. Misses

Every block ran at every crossing. The table below lists each row that was missed or not measured on 72642cb, with the run that found the cause. The divider's two misses were mended on f2e72b1 and ffaade9, the three oscillator rows on 9f3b4f6 and the pump's bleed on a6e91f0, and their rows are met at every crossing (section 3).

| Crossing | Block, row | Figure | Limit | Cause shown | Note | Pending row |
|---|---|---|---|---|---|---|
| ff_hot | divider, every row | stop at 1.075 ns | | the `.ic` preset of the clock-switch bias vck with the tails on while vcc is 0; mended by presetting only the tail gate lines | Divider bench: start-up stop from the bias preset | crossing_divider_start |
| ss_rc_fast | divider, every row | 44 of 98 cycles one short | 0 | the first cell's modulus latch resolves the second cell's pulse too weakly at ss and 125 C once the reference follows rppd; mended by 1.25 times the tail current in that cell | Divider: no division by 3 at ss and 125 C once the reference follows rppd | crossing_divider_reference |
| ss_cold | vco_buf, clock common mode | 0.515 V | 0.55 to 0.8 V | the followers' cold Vbe with vcc at 1.425 V; mended on 9f3b4f6 with followers of Nx=10 (0.563 V), and held over temperature and vcc by the level shift of ac0de45 (0.666 V) | Oscillator: clock common mode at ss and -40 C | crossing_vco_clock_cm |
| ff_hot | vco, bias lines settled | 2.656 us | 2.05 us | the tail transistor xmt's 6.4 nA of gate current through the tail line's filter resistor, which the start bypass removes; mended on 9f3b4f6 with half the resistor, now 1.044 us | Oscillator: bias lines settle late at ff and 125 C | crossing_vco_start |
| ss_rc_fast | vco, peak Vce | 1.4022 V | 1.4 V | the base drop below vcc with the wcs HBT's Vbe and the bcs passives' amplitude; mended on 9f3b4f6 with a base drop of 0.28 V, now 1.306 V | Oscillator: peak Vce of the core pair with fast passives | crossing_vco_vce_peak |
| ss_cold | cpump, bleed | 12.79 uA | 13 to 17 uA | the bleed's quarter fingers, 2.7 um wide against the replica's 8 um, lose share with cold and with the ss corner's width and length terms of the threshold; mended with stacks of finger units (14.57 uA, section 3) | Charge pump: bleed low at ss and -40 C | crossing_pump_bleed |

The obuf row obuf_off was first not measured at ss_cold and ff_rc_slow. The off current at -40 C is 0.00034 and 0.0138 uA, which signoff read as a figure without its prefix. The bench now lists obuf_off_ua as printed (commit 818f1f6), and its reruns at both crossings judge the row (section 3).

The hand runs that found these causes were copies of each crossing's own deck, one change at a time, on one core. Their CPU is given below.

| Runs | Folder | CPU (s) |
|---|---|---|
| divider at ff_hot cut to 8 ns, unchanged and seven changes | build/cross-exp | 15.4, 10.7, 13.9, 28.2, 13.5, 14.6, 15.9, 18.9 |
| divider at ff_hot, whole deck at reltol 1e-3 | build/cross-exp/ff_hot_fine | 1381.4 |
| divider at ss_rc_fast cut to 60 ns: as run, res_wcs, 56.54 uA | build/cross-exp/ssrc | 63, 68, 72 |
| divider at ss_rc_fast, whole deck with 56.54 uA | build/cross-exp/ssrc_ib56 | 631.9 |
| divider at ss_rc_fast, whole deck with the reference from rppd (commit 916ef9e) | build/div-ssrc-rppd | 257.6 |
| divider at ss_rc_fast, slow and tt cut to 60 or 80 ns, one change each | build/cut | 17 runs, 539.6 in all |
| divider starts cut to 8 ns at every corner, presets, step settings and instance order | build/cut/mx | 272 runs, 1600.1 in all |
| divider starts cut to 40 or 80 ns, tail lines alone against the old preset | build/cut/mx | 16 runs, 366.4 in all |
| divider at ss_rc_fast, mended, cut to 80 ns at two clock levels of vco_buf | build/cut | 28.9, 29.1 |
| divider at fast, whole deck under tran 29p and a 60 ps cap | build/fastvar | 438.9, 6.9 (stop) |
| divider, old deck at tt for its CPU | build/base/tt | 328.2 |
| bias at ss_rc_fast | build/cross-exp/bias-ss_rc_fast | not timed (16.9 in make crossings) |
| oscillator start at ff_hot, four decks | build/cross-exp/start | not timed (the bench's start stage took 4 to 5 s) |
| oscillator, one band and vtune, eleven decks | build/cross-exp/osc | not timed |
| oscillator for the mends, one band and vtune, about 150 decks | build/exp | 1.5 to 2 each |
| oscillator start and operating point for the mends, about 30 decks | build/exp | under 2 each |
| pump at ss_cold, six decks | build/cross-exp/pump | not timed (the bench took 16 to 19 s in make crossings) |
| pump at every corner, about 80 decks cut to two DC sweeps, one change each | build/exp | 1.2 to 2.0 each where printed |

Five more 60 ns divider runs at ss_rc_fast (63 to 71 s each, one not timed) were lost to slips in the probe list, and four 8 ns runs at ff_hot (about 1 s each) stopped at once for want of the kit's compiled models.

## 5. Loop figures

The model bench (benches/model.py) also runs at the crossings, so that the loop's own figures are seen there. It measures every band's tuning at five vtunes and at both temperature ends, the filter's transfer with the oscillator's vtune input, the pump's currents and noise, the pump sweep of leads 0.2 to 2.0 ns at vctrl 0.4, 0.6 and 0.8 V, the oscillator noise and the bias start on transistors at the crossing, and then fits the loop model to them. The bench model of signoff/clkgen.toml runs its pump sweep at tt alone, and a bench taken in by include cannot be changed, so benches/crossings.toml holds the same script as the bench model_crossing with `--pulse-corners` naming tt and the four crossings. Each row of signoff/clkgen.toml and of its locked limits on a model figure is repeated there with the prefix crossing_ and the same limit, which tests/test_crossings.py checks. `make crossings-loop` runs the bench at the four crossings two at a time (`benches/crossings.py --only model_crossing --out build/crossings-loop`), and `make crossings` runs it first among its benches.

### 5.1 Runs

`benches/crossings.py --only model_crossing --out build/crossings-final2` ran the four crossings and then tt on commit dd18ef6, with the divider, oscillator, buffer and pump mends of sections 3 and 4 in place. All figures come from the schematic with estimated wire loads, and every loop figure is a model estimate fitted to these transistor runs. The pump sweep, with the fixed 20 uA reference in place of the bias cell's ib_cp, gives the rows on the zero-charge lead and the pump slope, which CI judges at tt only. The CPU below is that of each run and its children, as benches/crossings.py recorded it in cpu.csv. The fixed reference deck took 27.2 CPU s on this machine, so a crossing run cost 31 to 32 reference units and the four together 127 units (3465 CPU s, about 15 minutes with the four at once). The runs stay outside CI.

### 5.2 Figures

The table below gives each loop figure at tt and at each crossing, judged by its row where it has one. A row set by the specification is one of the locked limits, the others are the project's own. It was generated by `python3 benches/crossings_table.py loop --corner tt,ss_cold,ff_hot,ss_rc_fast,ff_rc_slow --out build/crossings-final2`. The phase margin is the worst over every band that the search may keep at every target 2 MHz apart, with the icp_sel that the sequencer sets, and the crossover and the closed-loop -3 dB bandwidth are the least and largest over the same lock points.

| Figure | Unit | Limit | Set by | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|---|---|
| Band overlap | MHz | at least 0 | specification (band_overlap) | 43.82 met | 42.915 met | 33.972 met | 18.22 met | 35.514 met |
| Phase margin | deg | at least 50 | specification (phase_margin) | 62.734 met | 61.274 met | 62.443 met | 63.383 met | 61.246 met |
| Crossover, least | MHz |  |  | 0.61732 | 0.66134 | 0.69497 | 0.61332 | 0.58773 |
| Crossover, largest | MHz |  |  | 0.825 | 0.74319 | 0.75318 | 0.83113 | 0.76891 |
| Closed-loop -3 dB bandwidth, least | MHz |  |  | 0.9561 | 1.0178 | 1.0523 | 0.88272 | 0.94198 |
| Closed-loop -3 dB bandwidth, largest | MHz |  |  | 1.294 | 1.2162 | 1.162 | 1.3008 | 1.2363 |
| Jitter, 10 kHz to 30 MHz (estimate) | ps | at most 1.5 | specification (jitter) | 0.76829 met | 0.77422 met | 0.93963 met | 0.95878 met | 0.62972 met |
| Reference spur | dBc | at most -45 | specification (ref_spur) | -69.637 met | -74.036 met | -66.641 met | -65.346 met | -74.344 met |
| Fractional spur | dBc | at most -40 | specification (frac_spur) | -54.097 met | -46.288 met | -65.564 met | -49.402 met | -64.241 met |
| vctrl in lock, least | V | at least 0.35 | project (vctrl_low) | 0.43218 met | 0.41631 met | 0.45124 met | 0.42944 met | 0.42041 met |
| vctrl in lock, largest | V | at most 0.8 | project (vctrl_high) | 0.75474 met | 0.7464 met | 0.73371 met | 0.74859 met | 0.78188 met |
| Zero-charge lead, least | ns | at least 0.9 | project (pump_zero_lead_low) | 0.98877 met | 0.99088 met | 0.9748 met | 1 met | 0.95949 met |
| Zero-charge lead, largest | ns | at most 1.1 | project (pump_zero_lead_high) | 1.0306 met | 1.0137 met | 1.0131 met | 1.0297 met | 1.0206 met |
| Pump slope error | % | at most 10 | project (pump_slope) | 7.8903 met | 8.6172 met | 10.214 **missed** | 13.823 **missed** | 5.8073 met |
| Pump slope at 0.6 V | uA |  |  | 113.1 | 111.65 | 101.55 | 109.46 | 117.02 |
| Lock from reset | us | at most 40 | specification (lock_time) | 28.5 met | 30.548 met | 30.548 met | 30.548 met | 30.548 met |
| CPU of the run | s | | | 808.2 | 877.2 | 854.7 | 873.8 | 858.8 |

Every row of the model bench that was not met at a crossing is listed in the next table, from the same generator. Every oscillator row of the model bench is met at every crossing, the peak Vce with the runs at both temperature ends.

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ff_hot | pump_slope | 10.2142 % | at most 10 | **missed** |
| ss_rc_fast | pump_slope | 13.8231 % | at most 10 | **missed** |

### 5.3 Misses of the loop

Every loop figure with a limit holds at every crossing except the pump slope at two of them. It is not mended.

| Crossing | Row | Figure | Limit | Miss | What the run shows |
|---|---|---|---|---|---|
| ff_hot | pump_slope | 10.21 % | at most 10 % | 0.21 points | the same fall of the charge slope at vctrl 0.8 V as at slow, where three attempts did not meet the row (signoff/pending, pump_slope) |
| ss_rc_fast | pump_slope | 13.82 % | at most 10 % | 3.82 points | the same, largest at vctrl 0.8 V |

The first run of this bench, on commit 2141c7e before the bleed's stacked fingers, missed two more rows at ss_cold. The least zero-charge lead was 0.864 ns against at least 0.9 ns, from the bleed's low share there, and the fractional spur was not measured, because the lock's lead swung from 0.181 to 1.552 ns at the first word, below the sweep's first lead of 0.2 ns, and the spur model does not extrapolate the pump curve. With the bleed mended the lead is 0.991 ns and the spur -46.3 dBc there. In that first run the oscillator rows vco_clock_cm (0.515 V), vco_start_settle (2.656 us) and vco_vce_peak (1.418 V with both temperature ends) missed at ss_cold, ff_hot and ss_rc_fast, and all three are met now.

The closed-loop -3 dB bandwidth lies between 0.88 and 1.30 MHz at the crossings, against 0.96 to 1.29 MHz at tt, so the specification's loop bandwidth of 1 MHz stays inside the spread over the bands at every crossing.
