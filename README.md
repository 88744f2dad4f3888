# clkgen

clkgen is a fractional-N clock generator IP for the general clocking of a system on chip in IHP SG13G2. A cross-coupled npn13G2 LC oscillator covers 2.90 to 3.04 GHz and is locked to a 125 MHz reference. The feedback divider is a chain of four 2/3 cells (16 to 31), the first two in CML on HBTs and the last two in static CMOS, and its modulus comes from a 16-bit third-order HK-MASH. The stages of the modulator use the prime moduli 65521, 65519 and 65497, so the output period is their product and no constant word falls into a short cycle. The mean ratio is N + X/65521, a step of 1.908 kHz.

The loop is a tristate detector of kit flip-flops, a replica-fed charge pump with a constant bleed of Icp/8, and a passive third-order filter of rppd and cap_cmim. The bleed holds the reference about 1 ns ahead of the divider in lock, so every comparison lands on the up side and the pump works on one branch. Every analog block is a hand-written SPICE subcircuit at transistor level; the logic is SystemVerilog.

## 1. Block diagram

The signal path and the control inputs are drawn below.

```
 ref_clk --> PFD --up/dn--> CPUMP --> LPF --vctrl--> VCO --> VCO_BUF --+--> OBUF --> clk_out
             ^                ^ bleed, icp_sel        ^ band[3:0]      |
             | div            | vmid preset           | (coil pi model)v
             +-- CML2CMOS <-- DIV23_CML <-- DIV23_CML <-- CMOS2CML <-- DIV23_CMOS <-- DIV23_CMOS
                                 ^ p0          ^ p1        (modulus)      ^ p2            ^ p3
                                 +-------------+----- HK-MASH (div) ------+---------------+
 BIAS (bandgap on vcc) --> bias currents, vmid
```

## 2. Results

The table below gives the main figures at the three corners, from the whole sign-off run that .ci/run made on a clean clone of commit 9e14813 (doc/signoff_table.md). The two CML divider cells are drawn in KLayout, and every bench simulates them as extracted from that layout, so the divider, loop and model rows marked "extracted divider" below carry the cells' real wiring. Every other block is a schematic with estimated wire loads. Jitter from the model is an estimate. The datasheet (doc/datasheet.md) describes the blocks and names each run.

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
| CML divider cell alone at 3.5 GHz, count errors / delay (ps) | 0 / at most 140 | 0 / 42.9 | 0 / 53.0 | 0 / 37.1 | div23_cell bench, extracted |
| CML divider cell area (um2) / wiring (fF) | | 5659.5 / 278.0 | | | signoff drc, lvs and pex of the layout |
| HK-MASH period, 8 bits, one-LSB input | 14,457,349 | 14,457,349 | | | mash bench (model) |
| RTL words that differ from the model | 0 | 0 | | | mash bench (Icarus against the model) |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 of 527 / 0 | | | logic bench (Icarus under cocotb) |

Every row of the table is met at every corner in that run, and signoff/div23_cml.toml ended SIGNOFF PASS. signoff/clkgen.toml ended SIGNOFF OPEN with 66 of 72 items and the three planted faults caught. The pump's charge slope and zero-charge lead rows are met at tt, the only corner at which the model bench runs its whole pump sweep in CI, for its CPU time. `make pump-pulse` met both zero-charge lead rows at slow and fast (1.023 to 1.048 ns and 0.969 to 0.979 ns), and gave a slope error of 12.69 % at slow, missed after three recorded attempts (doc/notes/pump-slope-attempt-3.md). The model bench now makes the oscillator runs that the vco bench made and the pump sweep of the former pulse bench, so the oscillator and pump figures come from one set of runs a corner (doc/notes/bench-share.md). Lock from reset rose from 28.5 to 30.5 us with the lock detector's new loss rule and falling-edge sampling, and the phase margin at slow fell from 62.5 to 61.4 deg with the five-point tuning fit. The run took 52 min 16 s of wall time and 326.7 CPU minutes on this machine, loaded by other work for its first 15 minutes, against an aim of 100. The loop bench alone took 157 CPU minutes. That aim is missed after three recorded attempts, and a run pinned to two cores was not made, since at this cost it would take over two and a half hours (doc/notes/ci-cpu-budget.md). The settling run starts 0.3 ns from lock, closer than the bench meant, and from a 1 ns start the lock and model rows miss at tt (doc/notes/loop-settle-start.md). The flow of the logic, the crossings and the spread-spectrum mode's loop-level figures are not built yet. Every row not met, and every part not built, is listed with its reason in signoff/pending, which `signoff run` prints.

## 3. Use

Two commands do all the set-up on a fresh machine with the tools of section 4. The first runs the closed-loop bench at the typical corner, and the second passes the tests of the measurement code and the model.

```
make loop-tt
make test
```

The whole sign-off is `make signoff`, which first draws the CML divider cell (`make layout`, build/layout/div23_cml.gds), extracts it (`make extracted`), and then runs signoff/div23_cml.toml on the drawn cell and signoff/clkgen.toml on the whole IP, whose benches simulate the extracted cell. `.ci/run` runs the tests and then the sign-off and prints its wall and CPU minutes. `make layout-plot` redraws doc/layout_div23_cml.png. `make flow` takes the logic through the stock OpenROAD flow (flow/run.py), and `make flow-plot` redraws doc/layout_logic.png from its routed GDS. `make bench BENCH=divider CORNER=slow` runs one bench at one corner, `make loop-corners` runs the loop bench at every corner with its sign runs on every block on transistors, and `make curves` regenerates the tuning tables in model/curves.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of signoff/clkgen.toml at the typical, slow and fast corners. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. It also needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog 13, Magic and Netgen (which signoff calls for extraction and LVS), a Python with the klayout module in $PYTHON_EXE for the layout script, Python 3 with the packages of requirements.txt (cocotb 2.1.0 among them), and GNU make.

## 5. Files

The tree keeps one block a file and one bench a deck.

| Folder | Contents |
|---|---|
| cells/ | Subcircuits of the blocks, the divider chain (mmd) and the analog top (clkgen) |
| benches/ | ngspice decks and the bench scripts |
| rtl/, tb/ | Logic RTL (registers, sequencer, band search, lock detector, modulator), its cocotb bench and the d_cosim wrappers |
| model/ | Bit-exact HK-MASH and MASH 1-1-1, the loop, noise and spur model, the spread-spectrum loop model, the phase-domain plant and the tuning tables |
| layout/ | KLayout script of the CML divider cell, its picture and the preparation of its extracted netlist |
| signoff/ | Sign-off configurations of the IP and of the drawn divider cell, the locked limits and the pending list |
| tests/ | Tests of the measurement code and the model, their inputs (cases/) and the planted faults (faults/) |
| doc/ | Datasheet, design review table, design notes |
