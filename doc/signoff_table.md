# clkgen sign-off table

The tables below were written by signoff (spec/table.md of each configuration) in the run that .ci/run made on a clean clone of commit ec8f57d with ../shared beside it, CI=true and an empty HOME, on 8 cores and not pinned, and are copied here unchanged. The run took 26 min 32 s of wall time and 142.8 CPU minutes, 283 units of the reference deck (30.3 CPU s), against the baseline of 318 units (doc/notes/ci-cpu-budget.md). A later clean-clone run of commit 5bbc10e wrote the same values to the digit in 28 min 14 s and 154.7 CPU minutes (290 units).

These tables give each row's worst, least and greatest figure only, and the main rows at each corner are in the results table of README section 3 and datasheet section 14, written by benches/results_table.py.

## 1. Drawn CML divider cell

signoff/div23_cml.toml ended SIGNOFF PASS: drc, lvs and pex passed, the planted layout fault was caught by lvs, and the cell's area is 5659.5 um2. Its rows simulate the extracted cell.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cycles of qp and mop off the commanded 2 or 3 clocks at 3.5 GHz, 16 of each at p = 0 and at p = 1, clock from vco_buf at 0.5 V peak to peak | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock edge to qp crossing at 3.5 GHz, worst edge of either polarity when dividing by 2 and by 3, next cell as load | at most 140 | 53.06 | ps | slow | 37.089 | 53.06 | met |

## 2. Clock generator

signoff/clkgen.toml ended SIGNOFF OPEN with 76 of 79 items met and every missed row in signoff/pending, and the three planted faults were caught. Every bench simulates the two CML divider cells from their extracted netlist (signoff notes "run with the configured netlist: div23_cml"); the other blocks are schematics with estimated wire loads. The status column says "on the schematic" for every row, since the configuration is of kind models and only that one cell is given a netlist. Jitter is a model estimate. The three pump sweep rows read "not measured" at slow and fast because the model bench runs the whole sweep at tt only in CI. The whole run of 41a03af, pinned to two cores, ran it at every corner and met every row but pump_slope at slow (12.69 %).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the band set (transistors) | at most 2.9 | 2.87 | GHz | fast | 2.6129 | 2.87 | met on the schematic |
| Highest frequency of the band set (transistors) | at least 3.04 | 3.1283 | GHz | slow | 3.1283 | 3.4207 | met on the schematic |
| Least overlap of adjacent bands inside 2.90 to 3.04 GHz (transistors) | at least 0 | 30.042 | MHz | fast | 30.042 | 43.82 | met on the schematic |
| Phase margin (model) | at least 50 | 61.34 | deg | fast | 61.34 | 62.734 | met on the schematic |
| Integrated jitter, 10 kHz to 30 MHz (model estimate) | at most 1.5 | 0.79483 | ps | slow | 0.76829 | 0.79483 | met on the schematic |
| Integrated jitter, stretch goal (model estimate) | at most 1.2 | 0.79483 | ps | slow | 0.76829 | 0.79483 | met on the schematic (stretch) |
| Worst fractional spur over the word sweep (model, measured pump curve) | at most -40 | -54.097 | dBc | tt | -57.701 | -54.097 | met on the schematic |
| Worst fractional spur, stretch goal (model, measured pump curve) | at most -45 | -54.097 | dBc | tt | -57.701 | -54.097 | met on the schematic (stretch) |
| Reference spur (detector and pump bench, measured oscillator gain) | at most -45 | -66.149 | dBc | fast | -72.7 | -66.149 | met on the schematic |
| Lock from reset, band search included (model) | at most 40 | 30.548 | us | fast | 28.5 | 30.548 | met on the schematic |
| Untrimmed up/down current mismatch over the control window | at most 3 | 0.1026 | % | fast | 0.062325 | 0.1026 | met on the schematic |
| Untrimmed up/down current mismatch, 20 mismatch seeds at each corner | at most 3 | 1.2206 | % | fast sample 19 | 0.053103 | 1.2206 | met on the schematic |
| Settled frequency error of the closed loop on transistors, typical corner | at most 10 | 2.236 | ppm | tt | 2.236 | 2.236 | met on the schematic |
| Settled frequency error of the closed loop on transistors | at most 10 | 2.236 | ppm | tt | 1.3163 | 2.236 | met on the schematic |
| Divider cycles whose oscillator count differs from the commanded modulus, ten reference cycles on transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Pump correction opposes a phase offset, ten reference cycles on transistors (1 = right sign) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors on the response to a phase step | at most 20 | 4.9068 | % | fast | 2.1654 | 4.9068 | met on the schematic |
| Total power of the locked loop on transistors | at most 90 | 22.125 | mW | tt | 22.125 | 22.125 | met on the schematic |
| HK-MASH period at 8 bits with a one-LSB input (model) | at least 1.445735e+07, at most 1.445735e+07 | 1.4457e+07 |  | tt | 1.4457e+07 | 1.4457e+07 | met |
| RTL output words that differ from the model's bit-exact sequence | at most 0 | 0 |  | tt | 0 | 0 | met |
| Failed checks of the self-checking logic bench, calibration failure case included | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 0.245 | ns | tt | 0.245 | 0.245 | met |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.094 | ns | tt | 0.094 | 0.094 | met |
| Violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| RTL words that differ from the model in conventional mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| RTL words that differ from n_int in integer mode | at most 0 | 0 |  | tt | 0 | 0 | met |
| RTL words that differ from the model in dithered mode, from reset and with words that change | at most 0 | 0 |  | tt | 0 | 0 | met |
| RTL ratios other than n_int from the second edge after frac 12345 changes to 0, in each of the four modes | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest stage state over random words every edge and every change to zero, share of the range of three bits above the word (model, bit-exact with the RTL) | at most 50 | 24.99 | % | tt | 24.99 | 24.99 | met |
| Failed checks of the logic bench's band search cases at the edge of band 0 and a TIMING write during each count | at most 0 | 0 |  | tt | 0 | 0 | met |
| vtune after calibration at one temperature extreme, running at the other, worst upward (transistors) | at most 0.85 | 0.7869 | V | slow | 0.7514 | 0.7869 | met on the schematic |
| vtune after calibration at one temperature extreme, running at the other, worst downward (transistors) | at least 0.3 | 0.41898 | V | tt | 0.41898 | 0.43917 | met on the schematic |
| Least band tuning range over vtune 0.3 to 0.85 V, in local band steps (transistors) | at least 2 | 2.204 |  | slow | 2.204 | 2.6131 | met on the schematic |
| Least overlap of adjacent bands inside 2.90 to 3.04 GHz, oscillator bench (transistors) | at least 0 | 30.042 | MHz | fast | 30.042 | 43.82 | met on the schematic |
| Least differential peak-to-peak clock from vco_buf inside the output range (transistors) | at least 0.5 | 0.68597 | V | slow | 0.68597 | 1.2954 | met on the schematic |
| Clock common mode from vco_buf (transistors) | at least 0.55, at most 0.8 | 0.69449 | V | fast | 0.66567 | 0.69449 | met on the schematic |
| Peak collector-emitter voltage of the core pair, every band, vtune and temperature run, against the least BVCEO (transistors) | at most 1.4 | 1.3075 | V | slow | 1.2905 | 1.3075 | met on the schematic |
| Peak collector-base voltage of the core pair, every band, vtune and temperature run, against the least BVCBO (transistors) | at most 3.8 | 1.2676 | V | fast | 0.96213 | 1.2676 | met on the schematic |
| Oscillator phase noise at 1 MHz, worse of the highest and lowest band used at vmid, estimate from .noise and the ISF (transistors) | at most -108 | -111.03 | dBc/Hz | slow | -118.2 | -111.03 | met on the schematic |
| Start from en with the bypass high for 2 us, every filtered bias line within 2 mV of its final value, within the sequencer's bias wait (transistors) | at most 2.05 | 1.8511 | us | slow | 0.92813 | 1.8511 | met on the schematic |
| Untrimmed up/down mismatch, worst over every icp_sel code and vctrl 0.3 to 0.85 V, 20 mismatch seeds | at most 3 | 1.1409 | % | tt sample 19 | 0.18828 | 1.1409 | met on the schematic |
| Up current at icp_sel 10 and vctrl 0.6 V | at least 108, at most 132 | 115.49 | uA | slow | 115.49 | 122.8 | met on the schematic |
| Bleed at icp_sel 10 and vctrl 0.6 V (Icp/8) | at least 13, at most 17 | 15.051 | uA | fast | 14.957 | 15.051 | met on the schematic |
| Shorter detector pulse at zero offset (reset delay) | at least 150, at most 300 | 164.12 | ps | fast | 164.12 | 282.78 | met on the schematic |
| Up width less down width at +100 ps, no dead zone | at least 80, at most 140 | 100.51 | ps | fast | 100.51 | 102.99 | met on the schematic |
| Down width less up width at -100 ps, no dead zone | at least 80, at most 140 | 126.03 | ps | slow | 113.75 | 126.03 | met on the schematic |
| Net charge at a 1 ns reference lead with the bleed, share of one cycle's bleed charge | at least -20, at most 20 | 5.7432 | % | fast | 1.5045 | 5.7432 | met on the schematic |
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
| Mean high time of div over the sequence | at least 40, at most 65 | 61.636 | % | slow | 53.601 | 61.636 | met on the schematic |
| Shortest high time of div over the sequence | at least 25 | 32.007 | % | fast | 32.007 | 43.822 | met on the schematic |
| Power of the divider chain from vcc and vdd at 3.5 GHz | at most 8 | 7.8974 | mW | fast | 5.2204 | 7.8974 | met on the schematic |
| Least duty of cml2cmos over the CML common mode of the crossings | at least 44 | 46.244 | % | fast | 46.244 | 48.019 | met on the schematic |
| Largest duty of cml2cmos over the CML common mode of the crossings | at most 56 | 48.652 | % | slow | 47.628 | 48.652 | met on the schematic |
| Largest delay of cml2cmos over the CML common mode of the crossings | at most 400 | 357.98 | ps | slow | 215.44 | 357.98 | met on the schematic |
| Least -3 dB frequency of the varactor node against vcp over the lock points, vtune load in place (transistors) | at least 5 | 7.1856 | MHz | fast | 7.1856 | 7.6209 | met on the schematic |
| Least vctrl in lock over the output range and every band the search may keep (transistors) | at least 0.35 | 0.41191 | V | slow | 0.41191 | 0.43349 | met on the schematic |
| Largest vctrl in lock over the output range and every band the search may keep (transistors) | at most 0.8 | 0.76616 | V | slow | 0.74123 | 0.76616 | met on the schematic |
| Drop of the output's peak in a 100 kHz RBW with the 0.5 % spread on, 30 and 33 kHz (model, loop fitted to the blocks) | at least 10 | 19.159 | dB | slow | 19.159 | 19.221 | met on the schematic |
| Least vctrl over a 0.5 % profile after a full temperature swing, every accepted word (model, tuning from transistors) | at least 0.3 | 0.38761 | V | fast | 0.38761 | 0.40677 | met on the schematic |
| Largest vctrl over a 0.5 % profile after a full temperature swing, every accepted word (model, tuning from transistors) | at most 0.85 | 0.73629 | V | tt | 0.71247 | 0.73629 | met on the schematic |
| Phase margin at 2.97 GHz from the short margin bench (model, measured filter transfer, static pump current and oscillator gain) | at least 50 | 61.221 | deg | fast | 61.221 | 63.854 | met on the schematic |
| Start of the settling run behind lock, from the quantization-corrected detector error at the first comparison (transistors, phase-domain oscillator and divider) | at least 950 | 1050.7 | ps | slow | 1050.7 | 1062.7 | met on the schematic |
| Start of the lock window in time constants of the closed loop's slowest pole, fitted to the settling run's tail | at least 3 | 3.2384 |  | slow | 3.2384 | 5.6367 | met on the schematic |
