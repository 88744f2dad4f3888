# Loop bench: correction sign

## 1. Ten-cycle runs

The loop bench takes the divider count, the correction sign and the power from two runs with every block on transistors, started in lock. Each run starts from reset as the divider run does, with vcp and vtune set by .ic to the settling run's vctrl in lock. Each reference edge is placed ahead of its predicted divider edge by the settling run's lead in lock plus 400 ps in one run and minus 400 ps in the other. The predicted edges are the divider run's own, extended by the modulator's words at the oscillator's frequency over that run's last 8 ns. The delay of the reference source through its two kit inverters into the detector is measured in a short run of that path alone and taken off every source edge. The runs compare the first divider edge after 3 ns and the edges that follow over the reset cycle left and ten commanded cycles. They start after the settling run and run side by side, one core each.

Each run gives its figures over ten reference periods, from 4 ns ahead of its second compared reference edge, as listed below.

| Figure | Measured as |
|---|---|
| Net charge into the filter | integral of the pump current over the window |
| Change of vctrl | v(vtune) at the window's end less its value at the start |
| Lead reached | mean lead of the divider edges inside the window |
| Power | mean of vdd and vcc power over the window |
| Count | every commanded divider cycle of the run, with the divider run's |

The sign is 1 when, in both runs, the net charge and the change of vctrl have the sign of the run's offset, which is the sign that opposes it. A swapped pump (up and down exchanged) turns both and reads 0, and a zero or unreadable figure fails the bench. The incremental gain that the model takes is the difference of the two charges over ten cycles and the difference of the leads reached. With LOOP_JOBS at 1 only the +400 ps run is made, and its gain is taken against zero charge at the lead in lock. The power is the larger of the two runs'.

This replaces the detector, pump and filter driven by a copy of the divider's edge, its four zero-charge sweeps and its two sign runs, with the bench loop_corners and the bench's `--sign` option. `make loop-corners` now runs the bench loop at the three corners. The pump swap fault stays on the short bench pfd_locked, which reads none of the removed code.

## 2. Run at tt

The bench was run with `LOOP_JOBS=3 signoff sim signoff/clkgen.toml loop --corner tt -j 1 --out build/loop-tt` on commit 3bf6948 (schematic, extracted divider cells). The later commits of this change leave every deck and figure as they were. For the CPU on the same machine, the bench of commit bf5b064 was run at the same time from a copy of that commit with `LOOP_JOBS=1 signoff sim signoff/clkgen.toml loop --corner tt -j 1`, one core. It repeated every loop figure of the whole CI run of d8e8de4 (and of 9803ccb) at tt to the digits printed, on a machine that ran the bench 2.2 times faster than that run. Both runs shared the machine with each other and with other work at a load of about 8, and the fixed reference deck (`signoff sim signoff/clkgen.toml pfd --corner tt -j 1`) took 31.0 CPU s there. The figures are listed below.

| Figure | Before, bf5b064 | After, 3bf6948 |
|---|---|---|
| Settled frequency error (ppm) | 5.5216 | 5.5216 |
| Settling time (us) | 1.28 | 1.28 |
| Reference lead in lock (ns) | 0.96043 | 0.96043 |
| vctrl in lock (V) | 0.69320 | 0.69320 |
| Zero-charge lead with the divider's copied edge (ns) | 0.99499 | not made |
| Net charge at +400 / -400 ps (fC) | +438.6 / -452.6, detector deck | +431.8 / -434.6, every block on transistors |
| Leads reached (ns) | 1.395 / 0.595 | 1.329 / 0.588 |
| Change of vctrl over the ten cycles (mV) | not measured | +38.71 / -34.61 |
| Correction sign | 1 | 1 |
| Incremental pump gain (uA) | 111.39 | 116.92 |
| Model against transistors (%) | 11.595 | 12.287 |
| Divider cycles off their ratio | 0 of 14 | 0 of 25 |
| Power (mW) | 21.048, at the zero-charge lead | 21.058 at +400 ps, 21.044 at -400 ps |
| Divider edges against their prediction (ps) | 12.3 | 89.6 |

The settling run and the lock figures are unchanged, since its deck is. The count now covers the divider run's three commanded cycles and eleven in each ten-cycle run. The power moved by 0.01 mW, with its window now the ten periods of the charge in place of the last eight periods at the zero-charge lead.

The loop corrects during the ten cycles, which the planned leads do not follow. In the +400 ps run the lead falls from 1.360 ns at the first compared edge to 1.271 ns at the last, and in the -400 ps run it rises from 0.560 to 0.648 ns, because vctrl follows the charge and the oscillator follows vctrl. The leads reached are therefore 369 and 372 ps from the lead in lock, not 400, and the divider edges lie up to 89.6 ps from their prediction. The gain is taken at the leads reached. vtune falls by about 2.5 mV a ns with the bleed between pulses, and the window's ends lie up to about half an oscillator count from 4 ns ahead of a reference edge, so the change of vctrl is read to about 1 mV.

The gain moved from 111.4 to 116.9 uA, and with it the model error by 0.69 points, 7.7 points inside its 20 % limit. Earlier runs of both decks, in the same state (section 1 of the loop bench CPU note), gave 116.3 uA from the detector deck and 115.6 uA from every block on transistors, so no run has separated the deck from the start in lock as the cause.

## 3. CPU

The CPU of each part is listed below, in CPU seconds of the two runs above.

| Part (CPU s) | Before, bf5b064 | After, 3bf6948 |
|---|---|---|
| Divider run | 82 | 79 |
| Settling run | 641 | 640 |
| Four zero-charge sweeps | 125 | |
| Ten-cycle run at the zero-charge lead | 197 | |
| Two sign runs on the detector deck | 44 + 44 | |
| Ten-cycle runs at +400 / -400 ps | | 233 + 236 |
| Whole bench | 1153 | 1236 |
| Wall time of the bench (s) | 1164, one job | 1015, three jobs |

The whole bench took 83 CPU s (7 %) more. Each ten-cycle run took 14 483 to 14 546 time points against 14 500 in the run at the zero-charge lead, so the 18 % more CPU of each is the machine's load, and at equal load the new bench would cost about what the old one did. The recorded CI figure at tt is 2733 CPU s, on the slower machine of the whole run of d8e8de4. The ten-cycle runs now wait for the settling run, so the bench's wall time is the settling run's followed by one ten-cycle run's. Where the old bench ran its detector runs beside the settling run, this adds about 240 s of wall time at tt on this machine.
