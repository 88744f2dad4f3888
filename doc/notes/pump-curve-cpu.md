# Pump curve bench: CPU time a corner

The pulse bench costs 648, 725 and 740 CPU s at tt, slow and fast (schematic, trap, chgtol 1e-15, largest step 400 ps), about 1.05 CPU s a reference cycle over 175 cycles at each of three vctrl values. A budget of about 250 s a corner needs about 0.45 s a cycle. No setting tried here reached it at the bench's accuracy, so the bench is unchanged.

## 1. Where the time goes

The accepted time points of the present deck were counted over ten reference cycles (tt, 0.8 V, 0.8 ns lead). Of about 160 points a cycle, 95 lie in the 2 ns after the reference's rising edge (detector pulse and pump settling), 53 in the 1.5 ns after the falling edges of the reference and divider, where the pump does not switch, and about 12 in the idle rest of the period. The deck takes about 3.8 Newton iterations a point, and about a quarter of its attempted time points are rejected.

## 2. Settings tried

Each setting was run once at tt on a short deck at 0.8 V with leads 0.4, 0.6, 0.8 and 1.0 ns, 10 cycles at the first lead and 10 a lead, the last 5 averaged (schematic cells of the pulse bench). The slope error within 0.5 points that the bench must keep needs the charge difference of adjacent leads to hold within about 0.1 fC. CPU times on the shared machine scatter by about 30 % (one deck took 32 and 42 s), so the accepted time points and iterations are the steadier measure. The table gives each setting's cost and result.

| Setting | Points | Iterations | CPU s | Charge at 0.4 / 0.6 / 0.8 / 1.0 ns (fC) | Slopes (uA) |
|---|---|---|---|---|---|
| trap, chgtol 1e-15, 400 ps (present) | 7909 | 39254 | 70 | -69.92 / -47.58 / -26.03 / -4.16 | 111.7, 107.8, 109.4 |
| trap, chgtol 1e-15, 2 ns | 7567 | 38051 | 55 | -69.75 / -47.59 / -26.07 / -4.14 | 110.8, 107.6, 109.6 |
| trap, chgtol 1e-15, 400 ps, 1 ns falling edges of the bench sources | 6944 | 36431 | 48 | -69.86 / -47.37 / -25.96 / -4.26 | 112.5, 107.0, 108.5 |
| trap, chgtol 3e-15, 400 ps | 5692 | 27563 | 55 | -69.17 / -46.79 / -25.00 / -3.11 | 111.9, 108.9, 109.4 |
| trap, chgtol 1e-15, reltol 3e-3, 400 ps | 5121 | 23127 | 37 | -68.97 / -46.77 / -25.11 / -3.19 | 111.0, 108.3, 109.6 |
| trap, chgtol 3e-15, reltol 3e-3, 2 ns | 4077 | 26070 | 58 | -74.00 / -50.95 / -28.99 / -7.03 | 115.3, 109.8, 109.8 |
| trap, chgtol 1e-15, abstol 1e-10, vntol 1e-5, 400 ps | 7986 | 39010 | 62 | -69.76 / -47.53 / -26.05 / -4.15 | 111.2, 107.4, 109.5 |
| trap, default tolerances, 400 ps | 4228 | 23030 | 32 to 49 | -75.56 / -45.50 / -24.05 / -2.04 | 150.3, 107.3, 110.0 |
| gear, chgtol 1e-15, 400 ps | 10651 | | 103 | -69.50 / -47.36 / -25.66 / -4.09 | 110.7, 108.5, 107.9 |
| gear, default tolerances, 400 ps | 5322 | | 47 | -67.70 / -48.74 / -25.03 / -4.85 | 94.8, 118.6, 100.9 |
| trap, default, current sensor gain 10, 1 ns | 4285 | 23354 | 35 | -69.53 / -45.60 / -24.01 / -1.94 | 119.7, 107.9, 110.3 |
| trap, default, current sensor gain 100, 10 ps | 4749 | 25777 | 46 | -70.08 / -45.53 / -23.70 / -1.71 | 122.7, 109.2, 109.9 |

An ideal measuring capacitor fed from the 0 V source by a unity current-controlled current source gave the same charges as the trapezoidal sum over the accepted points within 0.1 fC, at default tolerances. The 4 fC error at default tolerances is therefore in the circuit solution, not in the measurement, and an exact integral of the output current does not let chgtol return to its default.

The current sensor rows feed the pump's output current, scaled by the gain, into a capacitor with a leak of the given time constant, so that the time step's error control watches the output charge more closely than the other devices. It added few points and left the 0.6 to 1.0 ns charges about 2 fC off, so the error comes from device charges inside the pump and detector that the output current does not reveal.

## 3. Result

Gear costs more at equal accuracy and is less accurate at default tolerances. A largest step of 2 ns saves 3 % of the iterations, and 1 ns falling edges of the bench sources save 7 % but move one slope by 0.9 uA. A looser abstol and vntol change nothing. Chgtol 3e-15 saves 30 % of the iterations and reltol 3e-3 saves 41 %, but each moves every charge up by about 1 fC (about 9 ps of zero-charge lead) and one slope by 0.5 to 1.2 uA (up to 1 point), at the edge of the accuracy the bench must keep. Both together with a 2 ns largest step save nothing more and leave the charges 3 to 4 fC off, with one lead not steady. Even at reltol 3e-3 the deck takes about 460 iterations a cycle, which would give about 380 CPU s a corner. Default tolerances take as many iterations, with charges up to 5.6 fC off. A reduced filter load was not tried. The bench keeps trap, chgtol 1e-15 and 400 ps, with its figures and CPU times unchanged (tt 8.4 %, 0.973 to 1.041 ns, 118.8 uA, 648 s).

## 4. Eight cycles a lead at every corner, not taken

The model bench's pump sweep took 1186 CPU s at tt in the whole CI run of f71575e, and its pump curve at 0.6 V alone 355 and 375 s at slow and fast, where the pulse rows are not measured. A sweep of 8 cycles a lead in place of 15 would run at every corner for about the CPU that tt alone takes. It halved the sweep's CPU, but it moved the slope error at slow, the largest zero-charge lead at slow and the fractional spur at tt beyond the scatter that the sweep's own cycles give, so the bench is unchanged.

### The ring after a step of lead

The charge a cycle in the whole CI run's sweep (tt at 0.4, 0.6 and 0.8 V, and the 0.6 V curve at slow and fast) rings after every 0.2 ns step of lead. It lies about 0.3 fC below its final value in the first three cycles after the step and up to 0.3 fC above it in cycles 5 to 8, and it is within 0.05 fC after 11 cycles at tt and fast and after about 14 at slow. The cycle mean of the dummy node (xcp.dummy) moves with it, dipping by about 1.8 mV and then overshooting, while the mean of vcp steps by 2.6 mV through the 1 kOhm hold (tt, 0.6 V). The source of the ring was not isolated further. At one vctrl and corner the ring is alike after every step within about 0.1 fC. Besides the ring, single cycles stand off by up to 0.4 fC where the time steps fall unluckily.

### The schedule tried

The sweep started with 16 cycles one lead step below the first lead (0.0 ns), so that the first lead too followed a 0.2 ns step, then ran 8 cycles a lead (96 cycles a vctrl in place of 175). Whatever the ring adds to a fixed set of cycles after a step it then adds alike to every lead, so it leaves the slopes and moves only the zero-charge lead. In the CI run's cycles the mean of cycles 2 to 8 after a step lay within 0.07 fC of the settled charge at every corner, where the mean of cycles 6 to 8 lay 0.06 to 0.22 fC above it. The form that ran took the mean of cycles 2 to 8 and checked steadiness on the last three cycles against the three before, within 0.5 fC (commits f49b296 and 0f47b14, reverted).

### Sweep alone at tt, before and after

Both sweeps ran side by side, one core each, on the header and cells of the CI run of f71575e at tt (schematic, the pump, detector and filter cells unchanged up to 7333021), through a driver that calls pulse_sweep of benches/pump_curve.py on a run folder (build/trial-base-tt with the file of 7333021, build/trial-new-tt with that of f49b296, whose figures were taken again from the same waveforms with the mean of cycles 2 to 8). The machine carried a load of 3 to 6 from other benches.

| Sweep at tt | Before | After |
|---|---|---|
| Cycles a vctrl | 175 | 96 |
| Accepted time points, 3 vctrls | 82118 | 43159 |
| CPU s (wall s) | 1143.7 (1227) | 581.9 (622) |
| pulse_slope_error_pct | 7.74031 | 8.17588 |
| Worst slope | 108.1 uA, 0.8 V, 0.7 ns | 107.6 uA, 0.8 V, 0.7 ns |
| pulse_zero_lead_min_ns | 0.986779 | 0.986539 |
| pulse_zero_lead_max_ns | 1.00131 | 1.00112 |
| pulse_iup_ua | 118.562 | 118.562 |

The run before repeated the CI run's figures to every digit. The sweep took 49 % less CPU and 47 % fewer time points.

### Scatter of the sweep from its own cycles

No scatter of the whole sweep is recorded, so the runs before at tt and slow (build/trial-base-tt and build/trial-base-slow, the latter with the CI run's slow header and cells, 1188.9 CPU s, figures equal to make pump-pulse's) were taken apart by their own cycles: one of the five averaged cycles left out in turn, or cycles 9 to 13, 10 to 14 or 12 to 15 in place of 11 to 15. The model's fractional spur was computed again for each of those curves with the functions of benches/model.py, on the tuning table, filter and pump noise of the model bench runs below (those runs' own curves and the CI run's tt curve gave -55.8107, -54.8266 and -52.3518 dBc again, as their benches printed). The table gives the span of the variants against the sweep of 8 cycles.

| Figure | tt, base variants | tt, 8 cycles | slow, base variants | slow, 8 cycles |
|---|---|---|---|---|
| pulse_slope_error_pct | 7.63 to 8.08 | 8.18 | 12.46 to 12.99 | 13.56 |
| pulse_zero_lead_min_ns | 0.98665 to 0.98679 | 0.98654 | 1.02255 to 1.02325 | 1.02328 |
| pulse_zero_lead_max_ns | 1.00117 to 1.00132 | 1.00112 | 1.04769 to 1.04786 | 1.04579 |
| frac_spur_dbc | -50.97 to -54.02 | -55.81 | -54.25 to -64.39 | -54.83 |

The fractional spur follows the curve's fine shape near the zero-charge lead, and the base's variants of its own cycles alone moved it by 3 dB at tt and 10 dB at slow, where the worst word changes between 255, 65504 and 65520. The second difference of the tt charges at 0.6 V and 0.8 ns was 0.23 fC in the run before and 0.10 fC after. With 8 cycles the spur came out 1.8 dB below the base's span at tt, the slope error 0.10 points above it at tt and 0.57 points above it at slow, and the largest zero-charge lead 1.9 ps below it at slow.

### Model bench with the sweep at every corner

The model bench of commit 0f47b14 (pump sweep at tt, slow and fast) ran as `signoff sim signoff/clkgen.toml model --corner tt -j 1 --out build/model-tt` and likewise at slow (build/model-slow), and the sweep alone at fast through the driver on the CI run's fast header and cells (build/trial-new-fast, pump_curve.py of 0f47b14). Every figure of the bench that does not read the pump curve equalled the CI run's at tt and slow. The table gives the pulse figures and the main ones that read the curve, and the crossovers, the other jitter parts and the spread-spectrum tracking moved in their fourth or fifth digit. CPU is as printed. The machine carried a load of 4 to 8.

| Figure | tt CI | tt 8 cycles | slow CI | slow 8 cycles | fast, make pump-pulse | fast 8 cycles |
|---|---|---|---|---|---|---|
| pulse_slope_error_pct | 7.74031 | 8.17588 | 12.69 | 13.5567 | 6.00 | 6.14573 |
| pulse_zero_lead_min_ns | 0.986779 | 0.986539 | 1.023 | 1.02328 | 0.969 | 0.968843 |
| pulse_zero_lead_max_ns | 1.00131 | 1.00112 | 1.048 | 1.04579 | 0.979 | 0.978411 |
| pump_gain_ua | 112.993 | 112.999 | 109.506 | 109.464 | | |
| phase_margin_deg | 62.7338 | 62.7336 | 61.3924 | 61.3963 | | |
| jitter_ps | 0.778878 | 0.777886 | 0.821455 | 0.823559 | | |
| jitter_modulator_ps | 0.300136 | 0.29776 | 0.289345 | 0.294662 | | |
| phase_noise_1mhz_dbc | -108.269 | -108.289 | -105.458 | -105.399 | | |
| ref_spur_dbc | -69.5934 | -69.5868 | -72.7535 | -72.7407 | | |
| frac_spur_dbc | -52.3518 | -55.8107 | -60.0279 | -54.8266 | | |
| Pump sweep stage, CPU s | 1186.1 | 680.5 | 355 (0.6 V only) | 650.3 | 375 (0.6 V only) | 676.7 (driver) |
| Bench, CPU s | 1884.7 | 1516.8 | 1072.3 | 1522.3 | 1064 | |

At slow the worst slope, 98.6 uA at 0.8 V and 0.7 ns, lies 2.5 uA below its neighbours. At that vctrl the charge after each step decays from about 1.3 fC above its final value over about 4 cycles, and the lead of 0.8 ns stood about 0.3 fC low over most of its cycles. The slope error there moved 0.87 points against make pump-pulse.

### Other trials judged

Fewer leads or vctrls were not tried. The slope row reads every pair of adjacent leads from 0.2 to 2.0 ns at vctrl 0.4 to 0.8 V, so a coarser grid would change its measurement, and the model's fractional spur reads the whole 0.6 V curve. The zero-charge rows alone would need only the leads around 1.0 ns.

The sweep already walks all ten leads in one transient a vctrl. A shorter dwell a lead is the trial above.

One ngspice run looping over the vctrls with alter and reset was not built. A deck of the sweep stopped after 2.5 ns (parse, operating point and the first edge) took 0.67 CPU s, so the loop would save about 2 s of about 600 a corner.

Taking the model's 0.6 V curve from the whole sweep at every corner is what the schedule above would give. With 15 cycles a lead it would add about 25 CPU minutes a run (doc/notes/bench-share.md).

### Result

The bench keeps 15 cycles a lead and the whole sweep at tt only. A shorter sweep could land with a recorded scatter that covers its moves, for instance from whole sweeps perturbed only in the solver's step, which were not run here. The fractional spur moves by several dB with sub-femtocoulomb changes of single leads in the present sweep too.
