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

The bleed was rebuilt after `make crossings` of quarter fingers that are stacks of four finger units (note "Charge pump: bleed low at ss and -40 C"). The tables below give the new cell, from `signoff sim benches/crossings.toml pump --corner C -j 1 --out build/pump-C` on commit a6e91f0 with 20 mismatch samples, schematic. The seeded rows give the worst of the 20 samples, and the other figures are those of the nominal sample. With the old cell, `make crossings` gave a bleed of 12.786 uA at ss_cold, which missed its row, and 14.929, 14.829, 15.348 and 14.970 uA at tt, ff_hot, ss_rc_fast and ff_rc_slow. Its other rows differ from those below by less than 0.002 % and 0.001 uA.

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

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| cell_count | at most 0 | 0 met | 0 met | 0 met | 0 met | 0 met |
| cell_delay | at most 140 ps | 42.85 met | 46.21 met | 41.2 met | 49.65 met | 41.55 met |

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| tc1 | 2.5761e-09 | 2.5763e-09 | 2.8622e-09 | 2.5774e-09 | 2.8609e-09 |
| tc2 | 8.2904e-09 | 8.2906e-09 | 8.5765e-09 | 8.2916e-09 | 8.5751e-09 |
| clock_swing_v | 0.50871 | 0.50695 | 0.5085 | 0.50637 | 0.5109 |
| ta | 2.8048e-08 | 2.8051e-08 | 2.8046e-08 | 2.8055e-08 | 2.8045e-08 |
| tb | 2.8905e-08 | 2.8908e-08 | 2.8903e-08 | 2.8913e-08 | 2.8902e-08 |
| ma | 2.7468e-08 | 2.7471e-08 | 2.7467e-08 | 2.7476e-08 | 2.7465e-08 |
| mb | 2.8325e-08 | 2.8328e-08 | 2.8324e-08 | 2.8334e-08 | 2.8322e-08 |
| tf | 2.7474e-08 | 2.7478e-08 | 2.747e-08 | 2.7477e-08 | 2.7472e-08 |
| tc | 2.7433e-08 | 2.7433e-08 | 2.7434e-08 | 2.7434e-08 | 2.7432e-08 |
| delay_div2_ps | 42.719 | 45.917 | 41.13 | 49.56 | 41.409 |
| delay_div3_ps | 42.85 | 46.21 | 41.2 | 49.65 | 41.55 |
| count_errors | 0 | 0 | 0 | 0 | 0 |
| cycles_checked | 32 | 32 | 32 | 32 | 32 |
| delay_ps | 42.85 | 46.21 | 41.2 | 49.65 | 41.55 |
| cell_current_ma | 1.6308 | 1.5772 | 1.6239 | 1.5637 | 1.6683 |

### Divider chain with div23_cmos and cmos2cml, bench divider

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| divider_ratio | at most 0 | 0 met | 0 met | **not measured** | **not measured** | 0 met |
| divider_coverage | at least 98, at most 98 | 98 met | 98 met | **not measured** | **not measured** | 98 met |
| divider_duty | at least 40, at most 65 % | 57.266 met | 60.4888 met | **not measured** | **not measured** | 54.7687 met |
| divider_duty_min | at least 25 % | 37.283 met | 42.1089 met | **not measured** | **not measured** | 33.6559 met |
| divider_power | at most 8 mW | 5.87641 met | 5.37459 met | **not measured** | **not measured** | 6.45529 met |

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| div_power_mw | 5.8764 | 5.3746 | -0 | 5.2847 | 6.4553 |
| ratio_errors | 0 | 0 |  | 98 | 0 |
| ratios_checked | 98 | 98 |  | 0 | 98 |
| div_duty_pct | 57.266 | 60.489 |  |  | 54.769 |
| div_duty_min_pct | 37.283 | 42.109 |  |  | 33.656 |
| div_duty_max_pct | 67.623 | 70.07 |  |  | 65.734 |

### Oscillator, coil, buffer and filter, bench vco_short

| Row | Limit | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|---|
| short_band_low | at most 2.9 GHz | 2.73564 met | 2.62146 met | 2.87247 met | 2.88932 met | 2.61308 met |
| short_band_high | at least 3.04 GHz | 3.27151 met | 3.13659 met | 3.43405 met | 3.44763 met | 3.11909 met |
| short_band_overlap | at least 0 MHz | 44.0596 met | 42.8368 met | 27.533 met | 10.6758 met | 35.6121 met |
| short_band_steps | at least 2 | 2.47114 met | 2.28291 met | 2.71034 met | 2.46233 met | 2.0905 met |
| short_clock_swing | at least 0.5 V | 0.972101 met | 1.04854 met | 0.87231 met | 0.845574 met | 1.07227 met |
| short_clock_cm | at least 0.55, at most 0.8 V | 0.647899 met | 0.514741 **missed** | 0.664938 met | 0.637695 met | 0.682272 met |
| short_vce_peak | at most 1.4 V | 1.32885 met | 1.38394 met | 1.23837 met | 1.40219 **missed** | 1.32752 met |
| short_vcb_peak | at most 3.8 V | 1.04953 met | 1.04489 met | 1.02405 met | 1.12444 met | 1.04045 met |
| short_phase_noise_1m | at most -108 dBc/Hz | -114.763 met | -113.988 met | -112.355 met | -111.595 met | -117.517 met |
| short_start_settle | at most 2.05 us | 1.27597 met | 1.57736 met | 2.65605 **missed** | 1.4385 met | 1.24497 met |
| short_third_pole | at least 5 MHz | 7.6219 met | 6.51458 met | 8.45887 met | 9.26475 met | 5.7247 met |
| short_vctrl_low | at least 0.35 V | 0.431751 met | 0.424082 met | 0.444239 met | 0.376842 met | 0.406748 met |
| short_vctrl_high | at most 0.8 V | 0.749143 met | 0.771387 met | 0.740206 met | 0.782344 met | 0.783035 met |

| Figure | tt | ss_cold | ff_hot | ss_rc_fast | ff_rc_slow |
|---|---|---|---|---|---|
| band_low_ghz | 2.7356 | 2.6215 | 2.8725 | 2.8893 | 2.6131 |
| band_high_ghz | 3.2715 | 3.1366 | 3.4341 | 3.4476 | 3.1191 |
| band_overlap_mhz | 44.06 | 42.837 | 27.533 | 10.676 | 35.612 |
| vco_kvco_min_mhz_v | 111.1 | 103.59 | 130.05 | 111.23 | 90.709 |
| vco_kvco_max_mhz_v | 204.87 | 159.34 | 198.75 | 212.1 | 159.76 |
| vco_tuning_steps_min | 2.4711 | 2.2829 | 2.7103 | 2.4623 | 2.0905 |
| vco_amplitude_v | 0.44813 | 0.46192 | 0.43136 | 0.42369 | 0.47683 |
| vco_current_ma | 5.1979 | 4.4673 | 5.7376 | 5.3329 | 4.8883 |
| vco_buf_cm_v | 0.6479 | 0.51474 | 0.66494 | 0.6377 | 0.68227 |
| vco_buf_swing_v | 0.88062 | 0.90384 | 0.84811 | 0.83201 | 0.93967 |
| vco_amplitude_range_v | 0.49484 | 0.53554 | 0.44383 | 0.4306 | 0.54427 |
| vco_buf_swing_range_v | 0.9721 | 1.0485 | 0.87231 | 0.84557 | 1.0723 |
| vco_buf_current_ma | 2.3612 | 2.0972 | 2.5393 | 2.5205 | 2.2309 |
| vco_vce_peak_v | 1.3289 | 1.3839 | 1.2384 | 1.4022 | 1.3275 |
| vco_vcb_peak_v | 1.0495 | 1.0449 | 1.024 | 1.1244 | 1.0405 |
| vco_amplitude_top_v | 0.63879 | 0.64534 | 0.6263 | 0.66813 | 0.64161 |
| vco_amplitude_bottom_v | 0.48277 | 0.48788 | 0.46588 | 0.46301 | 0.50187 |
| vco_vmid_v | 0.59953 | 0.59815 | 0.59439 | 0.59839 | 0.60133 |
| vctrl_min_v | 0.43175 | 0.42408 | 0.44424 | 0.37684 | 0.40675 |
| vctrl_max_v | 0.74914 | 0.77139 | 0.74021 | 0.78234 | 0.78304 |
| third_pole_mhz | 7.6219 | 6.5146 | 8.4589 | 9.2647 | 5.7247 |
| third_pole_max_mhz | 11.596 | 10.842 | 14.019 | 20.429 | 9.3662 |
| vco_start_settle_us | 1.276 | 1.5774 | 2.6561 | 1.4385 | 1.245 |
| vco_start_step_mv | 0.34488 | 0.3026 | 0.36533 | 0.3127 | 0.37691 |
| vco_pn_1m_dbc | -114.76 | -113.99 | -112.36 | -111.59 | -117.52 |
| vco_pn_1m_high_dbc | -114.76 | -113.99 | -112.36 | -111.59 | -117.52 |
| vco_pn_1m_low_dbc | -116.09 | -115.61 | -113.25 | -112.06 | -118.47 |
| vco_pn_band_high | 5 | 1 | 9 | 10 | 1 |
| vco_pn_band_low | 11 | 6 | 15 | 15 | 6 |
| cpu_s | 535.9 | 436.5 | 503.6 | 489.6 | 453.1 |

## 4. Misses

Every block ran at every crossing. The table below lists each row that was missed or not measured, with the run that found the cause. None was mended but the pump's bleed. Each other mend changes a block or a CI deck whose sign-off benches would need reruns at tt, slow and fast that did not fit here, and the divider's lost division by 3 at ss_rc_fast has no cause found yet. Each stands in signoff/pending.

| Crossing | Block, row | Figure | Limit | Cause shown | Note | Pending row |
|---|---|---|---|---|---|---|
| ff_hot | divider, every row | stop at 1.075 ns | | the solver, not the divider: at reltol 1e-3 in place of 3e-3 the whole deck met every row | Divider bench: start-up stop at the fast-hot crossing | crossing_divider_start |
| ss_rc_fast | divider, every row | 0 of 98 cycles compared | 98 | the bench's fixed 50 uA reference against bcs loads stops the output; with the bias cell's 56.54 uA the whole deck gave 44 of 98 cycles one short, every odd ratio, a lost division by 3 whose cause is not found | Divider: no output, then no division by 3, at ss with bcs resistors | crossing_divider_reference |
| ss_cold | vco_buf, clock common mode | 0.515 V | 0.55 to 0.8 V | the followers' cold Vbe with vcc at 1.425 V | Oscillator: three rows missed at the crossings | crossing_vco_clock_cm |
| ff_hot | vco, bias lines settled | 2.656 us | 2.05 us | a DC offset of vg2 through its filter resistor that follows MOS leakage; the device not found | Oscillator: three rows missed at the crossings | crossing_vco_start |
| ss_rc_fast | vco, peak Vce | 1.4022 V | 1.4 V | the bcs passives' amplitude with the wcs HBT's Vbe | Oscillator: three rows missed at the crossings | crossing_vco_vce_peak |
| ss_cold | cpump, bleed | 12.79 uA | 13 to 17 uA | the bleed's quarter fingers, 2.7 um wide against the replica's 8 um, lose share with cold and with the ss corner's width and length terms of the threshold; mended with stacks of finger units (14.57 uA, section 3) | Charge pump: bleed low at ss and -40 C | crossing_pump_bleed |

The obuf row obuf_off was first not measured at ss_cold and ff_rc_slow. The off current at -40 C is 0.00034 and 0.0138 uA, which signoff read as a figure without its prefix. The bench now lists obuf_off_ua as printed (commit 818f1f6), and its reruns at both crossings judge the row (section 3).

The hand runs that found these causes were copies of each crossing's own deck, one change at a time, on one core. Their CPU is given below.

| Runs | Folder | CPU (s) |
|---|---|---|
| divider at ff_hot cut to 8 ns, unchanged and seven changes | build/cross-exp | 15.4, 10.7, 13.9, 28.2, 13.5, 14.6, 15.9, 18.9 |
| divider at ff_hot, whole deck at reltol 1e-3 | build/cross-exp/ff_hot_fine | 1381.4 |
| divider at ss_rc_fast cut to 60 ns: as run, res_wcs, 56.54 uA | build/cross-exp/ssrc | 63, 68, 72 |
| divider at ss_rc_fast, whole deck with 56.54 uA | build/cross-exp/ssrc_ib56 | 631.9 |
| bias at ss_rc_fast | build/cross-exp/bias-ss_rc_fast | not timed (16.9 in make crossings) |
| oscillator start at ff_hot, four decks | build/cross-exp/start | not timed (the bench's start stage took 4 to 5 s) |
| oscillator, one band and vtune, eleven decks | build/cross-exp/osc | not timed |
| pump at ss_cold, six decks | build/cross-exp/pump | not timed (the bench took 16 to 19 s in make crossings) |
| pump at every corner, about 80 decks cut to two DC sweeps, one change each | build/exp | 1.2 to 2.0 each where printed |

Five more 60 ns divider runs at ss_rc_fast (63 to 71 s each, one not timed) were lost to slips in the probe list, and four 8 ns runs at ff_hot (about 1 s each) stopped at once for want of the kit's compiled models.
