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

RESULTS_TABLE

## 3. Use

Two commands do all the set-up on a fresh machine with the tools of section 4. The first runs the closed-loop bench at the typical corner, and the second passes the tests of the measurement code and the model.

```
make loop-tt
make test
```

The whole sign-off is `make signoff` (about SIGNOFF_MINUTES minutes on 8 cores), and `.ci/run` runs the tests and then the sign-off. `make bench BENCH=divider CORNER=slow` runs one bench at one corner.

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
