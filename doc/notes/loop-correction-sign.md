# Loop bench: correction sign

## 1. Ten-cycle runs

The loop bench takes the divider count, the correction sign and the power from runs with every block on transistors, started in lock: in CI one run at +400 ps, and with `--both` (bench loop_both, `make loop-corners`) a second at -400 ps. Each run starts from reset as the divider run does, with vcp and vtune set by .ic to the settling run's vctrl in lock. Each reference edge is placed ahead of its predicted divider edge by the settling run's lead in lock plus 400 ps in one run and minus 400 ps in the other. The predicted edges are the divider run's own, extended by the modulator's words at the oscillator's frequency over that run's last 8 ns. The delay of the reference source through its two kit inverters into the detector is measured in a short run of that path alone (51.1 ps at tt) and taken off every source edge. The runs compare the first divider edge after 3 ns and the edges that follow over the reset cycle left and ten commanded cycles. They start after the settling run, and with `--both` they run side by side, one core each.

Each run gives its figures over the ten reference cycles that begin at its second compared edge, from 1.5 ns ahead of that reference edge to 1.5 ns ahead of the last one, as listed below.

| Figure | Measured as |
|---|---|
| Net charge into the filter | integral of the pump current over the window |
| Change of vctrl | v(vtune) at the window's end less its value at the start |
| Lead reached | mean lead of the divider edges inside the window |
| Power | mean of vdd and vcc power over the window |
| Count | every commanded divider cycle of the run, with the divider run's |

The sign is 1 when, in every run made, the net charge and the change of vctrl have the sign of the run's offset, which is the sign that opposes it. A swapped pump (up and down exchanged) turns both and reads 0, and a zero or unreadable figure fails the bench. The incremental gain that the model takes is, with both runs, the difference of the two charges over ten cycles and the difference of the leads reached, and with the +400 ps run alone, its charge against zero charge at the lead in lock. The power is the larger of the runs'. CI makes the +400 ps run alone, because the -400 ps run costs 30 reference units that the whole run has no room for (doc/notes/ci-cpu-budget.md, section Whole run pinned to two cores).

This replaces the detector, pump and filter driven by a copy of the divider's edge, its four zero-charge sweeps and its two sign runs, with the bench loop_corners and the bench's `--sign` option. `make loop-corners` now runs the bench loop_both at the three corners. The pump swap fault stays on the short bench pfd_locked, which reads none of the removed code. The bench loop_power makes the oscillator fit, the divider run, the settling run and the +400 ps run.

## 2. First window

The first run of the new bench (commit 3bf6948, `--out build/loop-tt`) took ten periods of T_REF from 4 ns ahead of the second compared reference edge, as the earlier sign runs did after ten cycles of preconditioning. Here that edge follows the reset count's cycle of 16, which lasts 5.39 ns, so the window began 1.39 ns after the first compared reference edge. In the +400 ps run the pump's up pulse of that edge (lead 1.36 ns) was still on there (93.8 uA at 4.0 ns, the window beginning at 4.09 ns), so the window took a part of it. That run gave +431.8 and -434.6 fC and vctrl changes of +38.71 and -34.61 mV, with every row met, a gain of 116.92 uA and a model error of 12.287 %. The window now runs between points 1.5 ns ahead of two reference edges ten divider cycles apart, which lie after the pulses of the edges before them at both offsets. Measured over that window, the waveforms of the first run give the charges and vctrl changes of the run below to the digits printed.

## 3. Run at tt

The bench was run with `LOOP_JOBS=3 signoff sim signoff/clkgen.toml loop --corner tt -j 1 --out build/loop-tt-2` on commit 9c1c038 (schematic, extracted divider cells). For the CPU on the same machine, the bench of commit bf5b064 was run from a copy of that commit with `LOOP_JOBS=1 signoff sim signoff/clkgen.toml loop --corner tt -j 1`, one job, beside the first run of section 2. It repeated every loop figure of the whole CI runs of d8e8de4 and 9803ccb at tt to the digits printed, in 1153 CPU s against 2733 s in the run of d8e8de4. The runs shared the machine with each other and with other work at a load of 3 to 8, and the fixed reference deck (`signoff sim signoff/clkgen.toml pfd --corner tt -j 1`) took 31.0 CPU s there. The figures are listed below.

| Figure | Before, bf5b064 | After, 9c1c038 |
|---|---|---|
| Settled frequency error (ppm) | 5.5216 | 5.5216 |
| Settling time (us) | 1.28 | 1.28 |
| Reference lead in lock (ns) | 0.96043 | 0.96043 |
| vctrl in lock (V) | 0.69320 | 0.69320 |
| Zero-charge lead with the divider's copied edge (ns) | 0.99499 | not made |
| Net charge at +400 / -400 ps (fC) | +438.6 / -452.6, detector deck | +394.1 / -422.7, every block on transistors |
| Leads reached (ns) | 1.395 / 0.595 | 1.329 / 0.588 |
| Change of vctrl over the ten cycles (mV) | not measured | +21.59 / -38.12 |
| Correction sign | 1 | 1 |
| Incremental pump gain (uA) | 111.39 | 110.21 |
| Model against transistors (%) | 11.595 | 11.439 |
| Divider cycles off their ratio | 0 of 14 | 0 of 25 |
| Power (mW) | 21.048, at the zero-charge lead | 21.055 at +400 ps, 21.042 at -400 ps |
| Divider edges against their prediction (ps) | 12.3 | 89.6 |

Every row of the loop bench is met. The settling run and the lock figures are unchanged, since its deck is. The count covers the divider run's three commanded cycles and eleven in each ten-cycle run. The power moved by 0.007 mW, with its window now the ten cycles of the charge in place of the last eight periods at the zero-charge lead. The gain moved by 1.1 %, and with it the model error by 0.16 points.

The loop corrects during the ten cycles, and the planned leads do not hold. In the +400 ps run the lead falls from 1.360 ns at the first compared edge to 1.271 ns at the last, and in the -400 ps run it rises from 0.560 to 0.648 ns, because vctrl follows the charge and the oscillator follows vctrl. The leads reached are therefore 369 and 372 ps from the lead in lock, not 400 ps, the divider edges lie up to 89.6 ps from their prediction, and the gain is taken at the leads reached. vtune moves by up to about 10 mV within a cycle (the bleed, then each pump pulse), and the window's two ends lie at the same point of their cycles, so the change of vctrl is the filter's own. Its two sizes differ (21.6 and 38.1 mV for charges of 394 and 423 fC), and no run has separated the cause.

## 4. CPU

The CPU of each part is listed below, in CPU seconds of the runs of section 3.

| Part (CPU s) | Before, bf5b064 | After, 9c1c038 |
|---|---|---|
| Divider run | 82 | 76 |
| Settling run | 641 | 620 |
| Four zero-charge sweeps | 125 | |
| Ten-cycle run at the zero-charge lead | 197 | |
| Two sign runs on the detector deck | 44 + 44 | |
| Ten-cycle runs at +400 / -400 ps | | 201 + 197 |
| Whole bench | 1153 | 1136 |
| Wall time of the bench (s) | 1164, one job | 942, three jobs |

The two ten-cycle runs took 14 546 and 14 483 time points, against 14 500 for the run at the zero-charge lead, and cost what the sweeps, that run and the two sign runs cost before. The bench took 17 CPU s (1.5 %) less, within the machine's scatter: the first run of section 2, on the same decks, took 1236 CPU s at a higher load. The ten-cycle runs now wait for the settling run, so the bench's wall time is the settling run's followed by one ten-cycle run's, about 200 s more at tt on this machine than when the detector runs ran beside the settling run.

The bench loop_power was run with `LOOP_JOBS=1 signoff sim signoff/clkgen.toml loop_power --corner tt -j 1 --out build/loop-power-tt` on commit 9c1c038. It gave 21.055 mW and 0 of 14 divider cycles off their ratio in 956 CPU s (divider 81, settling 630, ten-cycle run 204).

## 5. Whole runs

In the whole run of commit 41a03af, pinned to two cores, both ten-cycle runs followed the new settling run (doc/notes/loop-settle-start.md) at every corner. The sign was right in both runs at every corner, 0 of 25, 25 and 24 divider cycles were off their ratio at tt, slow and fast, and the -400 ps runs took 243, 218 and 346 CPU s. That run cost 360 reference units against a baseline of 318 (doc/notes/ci-cpu-budget.md), so CI now makes the +400 ps run alone. In the whole run of commit a8fd3e5 it gave the sign 1 and 0 of 14, 14 and 13 cycles off at tt, slow and fast, and the pump gain against the lead in lock moved the model error from 1.55, 2.50 and 2.50 % (two runs) to 1.86, 2.04 and 4.09 %, against at most 20 %. The figures of both runs are in datasheet section 10.
