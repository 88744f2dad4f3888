# clkgen sign-off table

The tables below were written by signoff (spec/table.md of each configuration) in the run that .ci/run made on a clean clone of commit a8fd3e5 with ../shared beside it, CI=true and an empty HOME, on 8 cores and not pinned, and are copied here unchanged. The run took 24 min 46 s of wall time and 132.2 CPU minutes, 296 units of the reference deck (26.8 CPU s), against the baseline of 318 units (doc/notes/ci-cpu-budget.md).

These tables give each row's worst, least and greatest figure only, and the main rows at each corner are in the results table of README section 3 and datasheet section 14, written by benches/results_table.py.

## 1. Drawn CML divider cell

signoff/div23_cml.toml ended SIGNOFF PASS: drc, lvs and pex passed, the planted layout fault was caught by lvs, and the cell's area is 5659.5 um2. Its rows simulate the extracted cell.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cycles of qp and mop off the commanded 2 or 3 clocks at 3.5 GHz, 16 of each at p = 0 and at p = 1, clock from vco_buf at 0.5 V peak to peak | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock edge to qp crossing at 3.5 GHz, worst edge of either polarity when dividing by 2 and by 3, next cell as load | at most 140 | 53.01 | ps | slow | 37.074 | 53.01 | met |

## 2. Clock generator

signoff/clkgen.toml ended SIGNOFF OPEN with 75 of 78 items met and every missed row in signoff/pending, and the three planted faults were caught. Every bench simulates the two CML divider cells from their extracted netlist (signoff notes "run with the configured netlist: div23_cml"); the other blocks are schematics with estimated wire loads. The status column says "on the schematic" for every row, since the configuration is of kind models and only that one cell is given a netlist. Jitter is a model estimate. The three pump sweep rows read "not measured" at slow and fast because the model bench runs the whole sweep at tt only in CI. The whole run of 41a03af, pinned to two cores, ran it at every corner and met every row but pump_slope at slow (12.69 %).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the band set (transistors) | at most 2.9 | 2.8737 | GHz | fast | 2.6196 | 2.8737 | met on the schematic |
| Highest frequency of the band set (transistors) | at least 3.04 | 3.1394 | GHz | slow | 3.1394 | 3.4265 | met on the schematic |
| Least overlap of adjacent bands inside 2.90 to 3.04 GHz (transistors) | at least 0 | 26.287 | MHz | fast | 26.287 | 44.059 | met on the schematic |
| Phase margin (model) | at least 50 | 61.341 | deg | fast | 61.341 | 62.734 | met on the schematic |
| Integrated jitter, 10 kHz to 30 MHz (model estimate) | at most 1.5 | 0.82146 | ps | slow | 0.76651 | 0.82146 | met on the schematic |
| Integrated jitter, stretch goal (model estimate) | at most 1.2 | 0.82146 | ps | slow | 0.76651 | 0.82146 | met on the schematic (stretch) |
| Worst fractional spur over the word sweep (model, measured pump curve) | at most -40 | -52.352 | dBc | tt | -60.028 | -52.352 | met on the schematic |
| Worst fractional spur, stretch goal (model, measured pump curve) | at most -45 | -52.352 | dBc | tt | -60.028 | -52.352 | met on the schematic (stretch) |
| Reference spur (detector and pump bench, measured oscillator gain) | at most -45 | -66.084 | dBc | fast | -72.754 | -66.084 | met on the schematic |
| Lock from reset, band search included (model) | at most 40 | 30.548 | us | tt | 30.548 | 30.548 | met on the schematic |
| Untrimmed up/down current mismatch over the control window | at most 3 | 0.10302 | % | fast | 0.06224 | 0.10302 | met on the schematic |
| Untrimmed up/down current mismatch, 20 mismatch seeds at each corner | at most 3 | 1.2211 | % | fast sample 19 | 0.053155 | 1.2211 | met on the schematic |
| Settled frequency error of the closed loop on transistors, typical corner | at most 10 | 2.2434 | ppm | tt | 2.2434 | 2.2434 | met on the schematic |
| Settled frequency error of the closed loop on transistors | at most 10 | 4.0546 | ppm | slow | 0.78067 | 4.0546 | met on the schematic |
| Divider cycles whose oscillator count differs from the commanded modulus, ten reference cycles on transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Pump correction opposes a phase offset, ten reference cycles on transistors (1 = right sign) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors on the response to a phase step | at most 20 | 4.086 | % | fast | 1.8582 | 4.086 | met on the schematic |
| Total power of the locked loop on transistors | at most 90 | 21.055 | mW | tt | 21.055 | 21.055 | met on the schematic |
| HK-MASH period at 8 bits with a one-LSB input (model) | at least 1.445735e+07, at most 1.445735e+07 | 1.4457e+07 |  | tt | 1.4457e+07 | 1.4457e+07 | met |
| RTL output words that differ from the model's bit-exact sequence | at most 0 | 0 |  | tt | 0 | 0 | met |
| Failed checks of the self-checking logic bench, calibration failure case included | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 0.214 | ns | tt | 0.214 | 0.214 | met |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.091 | ns | tt | 0.091 | 0.091 | met |
| Violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| RTL words that differ from the model in conventional mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| RTL words that differ from n_int in integer mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| RTL words that differ from the model in dithered mode, from reset and with words that change | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest stage state over random words every edge and every change to zero, share of the range of three bits above the word (model, bit-exact with the RTL) | at most 50 | 24.99 | % | tt | 24.99 | 24.99 | met |
| Failed checks of the logic bench's band search cases at the edge of band 0 and a TIMING write during each count | at most 0 | 0 |  | tt | 0 | 0 | met |
| vtune after calibration at one temperature extreme, running at the other, worst upward (transistors) | at most 0.85 | 0.79504 | V | slow | 0.7494 | 0.79504 | met on the schematic |
| vtune after calibration at one temperature extreme, running at the other, worst downward (transistors) | at least 0.3 | 0.39481 | V | slow | 0.39481 | 0.4346 | met on the schematic |
| Least band tuning range over vtune 0.3 to 0.85 V, in local band steps (transistors) | at least 2 | 2.2031 |  | slow | 2.2031 | 2.6186 | met on the schematic |
| Least overlap of adjacent bands inside 2.90 to 3.04 GHz, oscillator bench (transistors) | at least 0 | 26.287 | MHz | fast | 26.287 | 44.059 | met on the schematic |
| Least differential peak-to-peak clock from vco_buf inside the output range (transistors) | at least 0.5 | 0.70409 | V | slow | 0.70409 | 1.3074 | met on the schematic |
| Clock common mode from vco_buf (transistors) | at least 0.55, at most 0.8 | 0.64769 | V | slow | 0.64769 | 0.67671 | met on the schematic |
| Peak collector-emitter voltage of the core pair, every band, vtune and temperature run, against the least BVCEO (transistors) | at most 1.4 | 1.3825 | V | slow | 1.3599 | 1.3825 | met on the schematic |
| Peak collector-base voltage of the core pair, every band, vtune and temperature run, against the least BVCBO (transistors) | at most 3.8 | 1.323 | V | fast | 1.0287 | 1.323 | met on the schematic |
| Oscillator phase noise at 1 MHz, worse of the highest and lowest band used at vmid, estimate from .noise and the ISF (transistors) | at most -108 | -110.94 | dBc/Hz | slow | -118.15 | -110.94 | met on the schematic |
| Start from en with the bypass high for 2 us, every filtered bias line within 2 mV of its final value, within the sequencer's bias wait (transistors) | at most 2.05 | 1.846 | us | slow | 0.91322 | 1.846 | met on the schematic |
| Untrimmed up/down mismatch, worst over every icp_sel code and vctrl 0.3 to 0.85 V, 20 mismatch seeds | at most 3 | 1.1411 | % | tt sample 19 | 0.18829 | 1.1411 | met on the schematic |
| Up current at icp_sel 10 and vctrl 0.6 V | at least 108, at most 132 | 115.49 | uA | slow | 115.49 | 122.8 | met on the schematic |
| Bleed at icp_sel 10 and vctrl 0.6 V (Icp/8) | at least 13, at most 17 | 15.334 | uA | slow | 14.929 | 15.334 | met on the schematic |
| Shorter detector pulse at zero offset (reset delay) | at least 150, at most 300 | 164.12 | ps | fast | 164.12 | 282.78 | met on the schematic |
| Up width less down width at +100 ps, no dead zone | at least 80, at most 140 | 100.51 | ps | fast | 100.51 | 102.99 | met on the schematic |
| Down width less up width at -100 ps, no dead zone | at least 80, at most 140 | 126.03 | ps | slow | 113.75 | 126.03 | met on the schematic |
| Net charge at a 1 ns reference lead with the bleed, share of one cycle's bleed charge | at least -20, at most 20 | 6.2629 | % | fast | -0.6727 | 6.2629 | met on the schematic |
| Worst charge slope between adjacent leads 0.2 to 2.0 ns against the static up current, vctrl 0.4 to 0.8 V, periodic reference | at most 10 |  | % |  |  |  | not measured |
| Least zero-charge reference lead over vctrl 0.4 to 0.8 V, periodic reference | at least 0.9 |  | ns |  |  |  | not measured |
| Largest zero-charge reference lead over vctrl 0.4 to 0.8 V, periodic reference | at most 1.1 |  | ns |  |  |  | not measured |
| Worst bias current error for an output node from 0.5 V to vcc - 0.35 V | at most 10 | 5.7302 | % | fast | 3.2773 | 5.7302 | met on the schematic |
| Start from en, every output within 2 % | at most 2 | 0.83105 | us | slow | 0.54651 | 0.83105 | met on the schematic |
| Start from zero supplies ramped in 1 us | at most 3 | 1.6254 | us | slow | 1.2125 | 1.6254 | met on the schematic |
| vmid, flat 0.60 V within 30 mV | at least 0.57, at most 0.63 | 0.59729 | V | slow | 0.59729 | 0.60189 | met on the schematic |
| Preset of 148 pF (the loop filter) from 0 V to within 5 mV through the pump's preset switch | at most 1 | 0.19765 | us | slow | 0.043236 | 0.19765 | met on the schematic |
| Bias cell current, outputs included | at most 0.45 | 0.40737 | mA | fast | 0.32998 | 0.40737 | met on the schematic |
| Bias cell current with en low | at most 5 | 0.35602 | uA | slow | 0.0091416 | 0.35602 | met on the schematic |
| Output duty cycle at 3.04 GHz into 50 fF, least and largest input | at least 45, at most 55 | 50.988 | % | tt | 49.233 | 50.988 | met on the schematic |
| Output duty cycle at 2.90 GHz into 50 fF | at least 45, at most 55 | 50.927 | % | slow | 49.979 | 50.927 | met on the schematic |
| 10 to 90 % rise into 50 fF | at most 100 | 66.77 | ps | slow | 23.32 | 66.77 | met on the schematic |
| 90 to 10 % fall into 50 fF | at most 100 | 59.64 | ps | slow | 21.33 | 59.64 | met on the schematic |
| Output buffer current at the oscillator frequency | at most 3 | 2.6817 | mA | fast | 1.9544 | 2.6817 | met on the schematic |
| Output buffer current with en low | at most 20 | 1.1706 | uA | slow | 0.016525 | 1.1706 | met on the schematic |
| Divider cycles off the commanded ratio at 3.5 GHz, every ratio 16 to 31 and every change 20 to 28 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Divider cycles compared with the commanded sequence | at least 98, at most 98 | 98 |  | tt | 98 | 98 | met on the schematic |
| Mean high time of div over the sequence | at least 40, at most 65 | 61.513 | % | slow | 54.237 | 61.513 | met on the schematic |
| Shortest high time of div over the sequence | at least 25 | 32.85 | % | fast | 32.85 | 43.531 | met on the schematic |
| Power of the divider chain from vcc and vdd at 3.5 GHz | at most 8 | 6.3725 | mW | fast | 5.3808 | 6.3725 | met on the schematic |
| Least duty of cml2cmos over the CML common mode of the crossings | at least 44 | 46.244 | % | fast | 46.244 | 48.019 | met on the schematic |
| Largest duty of cml2cmos over the CML common mode of the crossings | at most 56 | 48.652 | % | slow | 47.628 | 48.652 | met on the schematic |
| Largest delay of cml2cmos over the CML common mode of the crossings | at most 400 | 357.98 | ps | slow | 215.44 | 357.98 | met on the schematic |
| Least -3 dB frequency of the varactor node against vcp over the lock points, vtune load in place (transistors) | at least 5 | 7.1862 | MHz | fast | 7.1862 | 7.6219 | met on the schematic |
| Least vctrl in lock over the output range and every band the search may keep (transistors) | at least 0.35 | 0.41303 | V | slow | 0.41303 | 0.43319 | met on the schematic |
| Largest vctrl in lock over the output range and every band the search may keep (transistors) | at most 0.8 | 0.7692 | V | slow | 0.74574 | 0.7692 | met on the schematic |
| Drop of the output's peak in a 100 kHz RBW with the 0.5 % spread on, 30 and 33 kHz (model, loop fitted to the blocks) | at least 10 | 19.138 | dB | slow | 19.138 | 19.242 | met on the schematic |
| Least vctrl over a 0.5 % profile after a full temperature swing, every accepted word (model, tuning from transistors) | at least 0.3 | 0.38649 | V | slow | 0.38649 | 0.41009 | met on the schematic |
| Largest vctrl over a 0.5 % profile after a full temperature swing, every accepted word (model, tuning from transistors) | at most 0.85 | 0.73034 | V | tt | 0.72181 | 0.73034 | met on the schematic |
| Phase margin at 2.97 GHz from the short margin bench (model, measured filter transfer, static pump current and oscillator gain) | at least 50 | 61.396 | deg | fast | 61.396 | 63.572 | met on the schematic |
| Start of the settling run behind lock, from the quantization-corrected detector error at the first comparison (transistors, phase-domain oscillator and divider) | at least 950 | 1037.8 | ps | slow | 1037.8 | 1082.1 | met on the schematic |
| Start of the lock window in time constants of the closed loop's slowest pole, fitted to the settling run's tail | at least 3 | 3.3072 |  | slow | 3.3072 | 5.3725 | met on the schematic |
