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

The table below gives the main figures of the whole sign-off run `signoff run signoff/clkgen.toml` at commit c6b1ea7 (the run that .ci/run makes), all from schematic simulation with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout. The full table of every row is doc/signoff_table.md, and the blocks are described in doc/datasheet.md.

| Figure | Limit | Result | Corners | Source |
|---|---|---|---|---|
| Settled frequency error, closed loop | at most 10 ppm | 1.44 ppm | tt | loop bench, settling run (transistor detector, pump, filter and bias, phase-domain oscillator and divider fitted at tt) |
| Power of the locked loop | at most 90 mW | 20.6 mW | tt | loop bench, ten reference cycles, every block on transistors |
| Divider cycles off the commanded ratio | 0 | 0 of 21 | tt | loop bench, ten reference cycles on transistors |
| Pump correction sign at +100 and -100 ps | 1 | 0, missed (pending) | tt | loop bench, ten reference cycles on transistors |
| HK-MASH period, 8 bits, one-LSB input | 14,457,349 | 14,457,349 | none | mash bench (model) |
| RTL words that differ from the model | 0 | 0 | none | mash bench (Icarus against the model) |
| Pump up/down mismatch, untrimmed | at most 3 % | 0.17 % | all | pump bench |
| Pump mismatch, 20 seeds a corner | at most 3 % | 1.79 % | all | pump bench |
| Band set, lowest and highest frequency | 2.90 and 3.04 GHz | 2.607 to 2.861, 3.099 to 3.378 GHz | all | vco bench |
| Least band overlap inside the range | at least 0 MHz | 39.3 MHz | all | vco bench |
| vtune after a full temperature swing | 0.3 to 0.85 V | 0.407 to 0.805 V | all | vco bench |
| Divider ratio errors, 98 commands at 3.5 GHz | 0 | 0 | all | divider bench |
| Output duty at 3.04 GHz | 45 to 55 % | 49.2 to 51.0 % | all | obuf bench |

The loop bench stops at the slow and fast corners in this run (doc/notes/loop-slow-divider-start.md and loop-fast-settle-timestep.md), so the rows lock, lock_count and lock_sign stand in signoff/pending there. Phase margin, jitter, spurs and lock time need the loop model, which is not built yet. Every row not met is listed with its reason in signoff/pending, which `signoff run` prints.

## 3. Use

Two commands do all the set-up on a fresh machine with the tools of section 4. The first runs the closed-loop bench at the typical corner, and the second passes the tests of the measurement code and the model.

```
make loop-tt
make test
```

The whole sign-off is `make signoff` (about 40 minutes on 8 cores, most of it the loop bench), and `.ci/run` runs the tests and then the sign-off. `make bench BENCH=divider CORNER=slow` runs one bench at one corner.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of signoff/clkgen.toml at the typical, slow and fast corners. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. It also needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog 13, Python 3 with the packages of requirements.txt, and GNU make.

## 5. Files

The tree keeps one block a file and one bench a deck.

| Folder | Contents |
|---|---|
| cells/ | Subcircuits of the blocks, the divider chain (mmd) and the analog top (clkgen) |
| benches/ | ngspice decks and the bench scripts |
| rtl/, tb/ | Modulator RTL, its testbench and the d_cosim wrapper |
| model/ | Bit-exact HK-MASH and MASH 1-1-1 |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the measurement code and the model |
| doc/ | Datasheet, design review table, design notes |
