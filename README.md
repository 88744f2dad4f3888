# clkgen

clkgen is a fractional-N clock generator IP for the general clocking of a system on chip in IHP SG13G2. A cross-coupled npn13G2 LC oscillator covers 2.90 to 3.04 GHz and is locked to a 125 MHz reference. The feedback divider is a chain of four 2/3 cells (16 to 31), the first two in CML on HBTs and the last two in static CMOS, and its modulus comes from a 16-bit third-order HK-MASH. The stages of the modulator use the prime moduli 65521, 65519 and 65497, so the output period is their product and no constant word falls into a short cycle. The mean ratio is N + X/65521, a step of 1.908 kHz.

The loop is a tristate detector of kit flip-flops, a replica-fed charge pump with a constant bleed of Icp/8, and a passive third-order filter of rppd and cap_cmim. The bleed holds the reference about 1 ns ahead of the divider in lock, so every comparison lands on the up side and the pump works on one branch. Start-up, the band search, lock detection, the registers, the modulator and a spread-spectrum profile are synthesised SystemVerilog, taken through the kit's stock OpenROAD flow. Every analog block is a hand-written SPICE subcircuit at transistor level.

## 1. Block diagram

The signal path and the control inputs are drawn below.

```
 ref_clk --> PFD --up/dn--> CPUMP --> LPF --vctrl--> VCO --> VCO_BUF --+--> OBUF --> clk_out
             ^                ^ bleed, icp_sel        ^ band[3:0]      |
             | div            | vmid preset           | (coil pi model)v
             +-- CML2CMOS <-- DIV23_CML <-- DIV23_CML <-- CMOS2CML <-- DIV23_CMOS <-- DIV23_CMOS
                                 ^ p0          ^ p1        (modulus)      ^ p2            ^ p3
                                 +-------------+-- HK-MASH <-- SSC_PROFILE (div) --+------+
 BIAS (bandgap on vcc) --> bias currents, vmid      CTRL, REGS, SEARCH, LOCK (ref_clk) --> band, icp_sel, enables
```

## 2. Modes and registers

The modulator and the profile have the modes below, selected through the APB registers on ref_clk.

| Mode | Setting | Word | Behaviour |
|---|---|---|---|
| HK-MASH | mash_mode 0 (reset) | n_int + frac/65521 | Three HK error-feedback stages, no short cycle for any constant word |
| MASH 1-1-1 | mash_mode 1 | n_int + frac/65536 | Conventional modulator, for comparison |
| MASH 1-1-1 with dither | mash_mode 2 | n_int + frac/65536 | Zero-mean one-LSB pseudo-random dither on the first stage |
| Integer | mash_mode 3 | n_int | Modulator stages held clear |
| Spread spectrum | SSC ssc_enable, HK mode | W0 = n_int x 65521 + frac | Triangular down-spread of the whole word, 0.1 to 0.5 % in 0.1 % steps, 30 to 33 kHz, searched at the centre word |

The registers are listed below (datasheet section 8 gives every field and refusal).

| Offset | Name | Fields |
|---|---|---|
| 0x00 | CTRL | enable[0], restart[1], mash_mode[3:2], band_override[4], auto_recal[5] |
| 0x04 | FREQ | frac[15:0], n_int[20:16] (19 to 27, reset 24) |
| 0x08 | BAND | band_set[3:0] (write), band[3:0] and band found[7:4] (read) |
| 0x0C | PUMP | icp_override[0], icp_sel[2:1], bleed_sel[4:3] |
| 0x10 | STATUS | locked[0], lost_lock[1], cal_done[2], cal_fail[3], lock_fail[4], word_error[5], state[10:8] |
| 0x14 | TIMING | bias_wait[7:0], settle_wait[15:8], count_window[19:16] |
| 0x18 | SSC | ssc_enable[0], ssc_depth[6:4], ssc_active[8] (read), ssc_period[27:16] (reference cycles a half-period) |

A write that the band search reads (FREQ, TIMING, SSC, a change of mode) is refused with pslverr while the search runs, and a write that clears enable is always taken. A word outside the range, an SSC depth that would take the ratio below 23.2, and a depth that the found band cannot hold over temperature are refused with word_error.

## 3. Results

The table below gives the main figures at the three corners, from the whole sign-off run that .ci/run made on a clean clone of commit d8e8de4 (doc/signoff_table.md). The two CML divider cells are drawn in KLayout, and every bench simulates them as extracted from that layout, so the divider, loop and model rows marked "extracted divider" below carry the cells' real wiring. Every other block is a schematic with estimated wire loads. Jitter from the model is an estimate. The datasheet (doc/datasheet.md) describes the blocks and names each run, and gives every binding row over -40 to 125 C (section 12) and at the crossings of the supply and temperature ranges (doc/crossings.md).

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest and highest frequency of the band set (GHz) | at most 2.90, at least 3.04 | 2.736, 3.272 | 2.620, 3.139 | 2.874, 3.427 | model bench (transistors) |
| Least band overlap inside the range (MHz) | at least 0 | 44.1 | 41.1 | 26.3 | model bench (transistors) |
| Phase margin, worst band (deg) | at least 50 | 62.7 | 61.4 | 61.3 | model |
| Integrated jitter, 10 kHz to 30 MHz (ps) | at most 1.5 | 0.78 | 0.82 | 0.77 | model, estimate |
| Reference spur (dBc) | at most -45 | -69.6 | -72.8 | -66.1 | model with the pump's locked current and the measured oscillator gain |
| Worst fractional spur (dBc) | at most -40 | -52.4 | -60.0 | -56.9 | model with the measured pump curve |
| Lock from reset, band search included (us) | at most 40 | 30.5 | 30.5 | 30.5 | RTL under cocotb with the fitted model |
| Pump mismatch, untrimmed / worst of 20 seeds (%) | at most 3 | 0.07 / 1.05 | 0.06 / 0.82 | 0.10 / 1.22 | pump bench (transistors) |
| Divider cycles off the commanded ratio, of 98 | 0 | 0 | 0 | 0 | divider bench, extracted divider |
| Settled frequency error, closed loop (ppm) | at most 10 | 5.52 | 4.32 | 4.18 | loop bench, settling run |
| Divider cycles off the commanded ratio in lock | 0 | 0 of 14 | 0 of 14 | 0 of 13 | loop bench, all transistors, extracted divider |
| Net charge over ten cycles at +400 / -400 ps (fC) | opposite signs | +439 / -453 | +382 / -392 | +504 / -509 | loop bench, detector and pump on transistors with the extracted divider's edge |
| Model against transistors, phase step (%) | at most 20 | 11.6 | 10.9 | 10.6 | loop bench and model |
| Power of the locked loop (mW) | at most 90 at tt | 21.05 | 17.26 | 25.30 | loop bench, all transistors, extracted divider |
| Spread spectrum at 0.5 %: peak reduction, 100 kHz RBW (dB) | at least 10 | 19.2 | 19.1 | 19.2 | model |
| Spread spectrum at 0.5 %: vctrl over a profile after a full temperature swing (V) | 0.30 to 0.85 | 0.410 to 0.730 | 0.386 to 0.722 | 0.398 to 0.729 | model, words that the registers accept |
| CML divider cell alone at 3.5 GHz, count errors / delay (ps) | 0 / at most 140 | 0 / 42.9 | 0 / 53.0 | 0 / 37.1 | div23_cell bench, extracted |
| CML divider cell area (um2) | | 5659.5 | | | signoff drc, lvs and pex of the layout |
| HK-MASH period, 8 bits, one-LSB input | 14,457,349 | 14,457,349 | | | mash bench (model) |
| RTL words that differ from the model, modes 0 to 3 | 0 | 0 | | | mash bench (Icarus against the model) |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 of 620 / 0 | | | logic bench (Icarus under cocotb) |
| Logic routed: setup slack at slow, hold slack at fast (ns), violations | at least 0, 0 | 0.214, 0.091, 0 | | | flow bench (OpenROAD, routed layout) |

Every row of the table is met at every corner in that run. signoff/div23_cml.toml ended SIGNOFF PASS, and signoff/clkgen.toml ended SIGNOFF OPEN with 73 of 76 items and the three planted faults in the clock generator caught (the fourth, in the layout, is caught by the divider cell's LVS). The three open items are the pump's charge slope and zero-charge lead rows at slow and fast, which the model bench measures at tt only, for its CPU time. The run took 46 min 28 s of wall time and 322.9 CPU minutes on 8 cores, not pinned.

The four modulators compare as below through the loop fitted to the schematic at tt (`make mash-compare` on commit d9504b2, model, jitter an estimate). The HK-MASH's worst spur lies 5.5 dB below the plain MASH 1-1-1's, and the plain one started from an odd state reaches the HK-MASH's figure, whose worst line sits next to an integer. The dither turns the plain MASH's lines near an integer into noise, which raises the modulator's own noise at 100 kHz by about 7 dB.

| Modulator | Worst fractional spur (dBc) | Phase noise at 100 kHz (dBc/Hz) | Jitter (ps) |
|---|---|---|---|
| HK-MASH | -52.4 | -100.7 | 0.779 |
| MASH 1-1-1 | -46.9 | -100.7 | 0.779 |
| MASH 1-1-1, dithered | -47.1, noise, not a line | -100.7 | 0.788 |
| MASH 1-1-1, odd initial state | -52.4 | -100.7 | 0.779 |

## 4. Area and power

The drawn CML divider cell is 5659.5 um2. The other analog blocks are estimated from their schematics at 0.36 mm2 in all, more than half of it the MIM of the loop filter and the pump's gate-line filters (`python3 benches/area.py` on commit 45d1aa7, an estimate from the schematics, datasheet section 13). The logic routes in 166,575 um2 of standard cells on a 0.36 mm2 die (flow bench of the whole run of d8e8de4, routed layout). The locked loop draws 21.05 mW at tt on transistors with the extracted divider cells (17.26 at slow, 25.30 at fast, in the whole run of d8e8de4), and 21.01 and 20.99 mW at tt at -40 and 125 C (loop_power bench on commit 8276c00, schematic with the extracted divider cells). The logic's power is not simulated.

## 5. Not met

Every row not met, and every finding that is open, is listed with its reason in signoff/pending, which `signoff run` prints. In short:

- The pump's charge slope error at slow is 12.69 % against at most 10 % (`make pump-pulse`), after three recorded attempts (doc/notes/pump-dynamic-gain.md, pump-follower-drive.md, pump-slope-attempt-3.md). The slope and both zero-charge lead rows are met at tt in CI, and the zero-charge lead rows also at slow and fast in `make pump-pulse`. CI measures them at tt only, because the whole pump sweep at slow and fast adds about 25 CPU minutes.
- One whole CI run takes 307.3 to 322.9 CPU minutes (runs of 9803ccb and d8e8de4) against an aim of 100, after four recorded rounds of cuts (doc/notes/ci-cpu-budget.md). A run pinned to two cores would take about 160 minutes, over the 120 that a run may take, so none was made.
- The settling run starts 0.30 ns from lock, not 1 ns. From a 1.03 ns start the tt run gives 18.59 ppm and a model error of 22.9 %, both over their limits, and the cause of the slow tail is not found (doc/notes/loop-settle-start.md).
- At the crossings (doc/crossings.md) six figures miss: the divider bench stops at fast-hot (a solver stop, cured by a tighter reltol) and loses its division by 3 at slow transistors with fast passives, the oscillator's bias lines settle in 2.66 us against 2.05 us at fast-hot, the clock common mode is 0.515 V against 0.55 V at slow-cold, the core's peak Vce is 1.402 V against 1.4 V at slow transistors with fast passives, and the bleed is 12.79 uA against 13 uA at slow-cold. None is mended yet.
- The spread-spectrum headroom rule in the registers is safe but strict: it refuses 22 to 31 of 71 words of the model's sweep already at 0.1 %, where the loop could hold nearly all of them (datasheet section 9).
- The divider bench's deck is fragile under other step caps (cause not found, doc/notes/divider-bench-cpu.md).

## 6. Use

Two commands do all the set-up on a fresh machine with the tools of section 4. The first runs the closed-loop bench at the typical corner, and the second passes the tests of the measurement code and the model.

```
make loop-tt
make test
```

The whole sign-off is `make signoff`, which first draws the CML divider cell (`make layout`, build/layout/div23_cml.gds), extracts it (`make extracted`), and then runs signoff/div23_cml.toml on the drawn cell and signoff/clkgen.toml on the whole IP, whose benches simulate the extracted cell. `.ci/run` runs the tests and then the sign-off and prints its wall and CPU minutes. `make layout-plot` redraws doc/layout_div23_cml.png. `make flow` takes the logic through the stock OpenROAD flow (flow/run.py), and `make flow-plot` redraws doc/layout_logic.png from its routed GDS. `make crossings` runs each block's shortest bench at the four crossings of the supply and temperature ranges (doc/crossings.md), and `make mash-compare` compares the four modulators through the loop fitted at tt. `make bench BENCH=divider CORNER=slow` runs one bench at one corner, `make loop-corners` runs the loop bench at all three corners into build/loop-corners, and `make curves` regenerates the tuning tables in model/curves.

## 7. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of signoff/clkgen.toml at the typical, slow and fast corners. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. It also needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog 13, Magic and Netgen (which signoff calls for extraction and LVS), OpenROAD with the OpenROAD flow scripts in $FLOW_HOME and its ihp-sg13g2 platform for the logic's flow, a Python with the klayout module in $PYTHON_EXE for the layout script, Python 3 with the packages of requirements.txt (cocotb 2.1.0 among them), and GNU make.

## 8. Files

The tree keeps one block a file and one bench a deck.

| Folder | Contents |
|---|---|
| cells/ | Subcircuits of the blocks, the divider chain (mmd) and the analog top (clkgen) |
| benches/ | ngspice decks and the bench scripts |
| rtl/, tb/ | Logic RTL (registers, sequencer, band search, lock detector, modulator, spread-spectrum profile), its cocotb bench and the d_cosim wrappers |
| model/ | Bit-exact HK-MASH and MASH 1-1-1, the loop, noise and spur model, the spread-spectrum loop model, the phase-domain plant and the tuning tables |
| flow/ | OpenROAD flow configuration, SDC and script of the logic, and its timing script |
| layout/ | KLayout script of the CML divider cell, its picture and the preparation of its extracted netlist |
| signoff/ | Sign-off configurations of the IP and of the drawn divider cell, the locked limits and the pending list |
| tests/ | Tests of the measurement code and the model, their inputs (cases/) and the planted faults (faults/) |
| doc/ | Datasheet, design review table, design notes |
