# clkgen datasheet

## 1. Design

clkgen multiplies a 125 MHz reference to 2.90 to 3.04 GHz in steps of 1.908 kHz. A cross-coupled npn13G2 LC oscillator with a 4-bit cap_cmim bank and a MOS varactor is divided by a chain of four 2/3 cells, and a 16-bit third-order HK-MASH sets the ratio between 20 and 28 on every divider cycle. The stages of the modulator use the moduli 65521, 65519 and 65497, so a constant word repeats only after their product and even one LSB from an integer gives no short cycle. The mean ratio is N + X/65521.

The tristate detector drives a replica-fed charge pump whose bleed of Icp/8 keeps the reference about 1 ns ahead of the divider in lock. Every comparison then lands on the up side, the pump works on one branch, and its up/down mismatch cannot fold the modulator noise into spurs. The filter is passive and third order, from rppd and cap_cmim.

Every figure below is from simulation with the kit's device models. The two CML divider cells are drawn (section 6), and every bench simulates them as extracted from that layout, with its wiring capacitance. The other blocks are schematics, with junction areas computed from the drawn widths and finger counts and estimated wire loads as cparasitic. Each table names the bench that made it. The benches are run by `signoff run signoff/clkgen.toml` at the corners of section 3. Section 14 gives the main sign-off rows of the last whole run at each corner, and the sections before it refer to that table for those rows rather than repeat them. doc/signoff_table.md holds the run's full table of worst figures.

## 2. Pins

The analog top (cells/clkgen.spice) has the pins below. In the product the logic top (rtl/clkgen_ctrl.sv, section 8) drives every control pin. The benches drive them from kit inverters.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.2 V | detector, pump, CMOS divider cells, output buffer, band plate drivers |
| vcc | supply | 1.5 V | oscillator, buffer, CML divider cells, bias |
| vss | supply | 0 V | ground |
| ref_clk | in | CMOS | 125 MHz reference |
| div | out | CMOS | divider output, clock of the modulator |
| clk_out | out | CMOS | output clock, 50 fF load |
| p0 to p3 | in | CMOS | ratio less 16, from the modulator |
| b0 to b3 | in | CMOS | band, 0 is the highest frequency |
| sel0, sel1 | in | CMOS | pump current 60, 90, 120 or 180 uA |
| en | in | CMOS | bias, pump and output buffer on |
| en_pfd | in | CMOS | detector on, so that the pump and bleed settle before the first compared edge |
| preset | in | CMOS | ties the filter to vmid (0.6 V) |
| start | in | CMOS | shorts the oscillator's bias filters during the bias wait |
| vctrl | out | analog | filter output, for test |

## 3. Operating conditions

The sign-off corners are listed below. The crossings of the ranges (slow process cold, fast process hot at low supply, and the passives against the transistors) are run outside CI by `make crossings`, and the datasheet section on crossings gives their figures.

| Corner | MOS | R, C, HBT | vdd | vcc | Temperature |
|---|---|---|---|---|---|
| tt | tt | typ | 1.20 V | 1.500 V | 27 C |
| slow | ss | wcs | 1.14 V | 1.425 V | 125 C |
| fast | ff | bcs | 1.26 V | 1.575 V | -40 C |

## 4. Oscillator

The tank is a 1 nH coil (pi model outside the cell, series resistance for a Q of 12 at 27 C with the top metal's temperature coefficient) with 2.08 pF of fixed MIM, a binary bank of 16 bands and two varactor sections biased 0.38 V apart to flatten Kvco over vtune. The plates of an off bank capacitor are held at vdd from the inverted band bit, so the off switch stays off at the negative peak of the swing. The 5 mA tail is a mirror of the bias current with 1 um devices. The core's bases sit 0.28 V below vcc, which keeps the pair's peak Vce under 1.37 V where fast passives raise the tank's amplitude against slow HBTs (doc/notes/vco-vce-peak.md). vco_buf's emitter followers (Nx=10) reach their outputs through a 5 kOhm level shift that carries a replica current growing with vcc less Vbe against a fixed pull-up, so the clock level holds 0.635 to 0.734 V over process, -40 to 125 C and vcc 1.425 to 1.575 V (doc/notes/vco-level-shift.md). The varactor gates sit one Vbe above ground plus fixed offsets, so they fall about 1.1 mV/K and cancel the drift of the varactor threshold and of the coil's Q.

The varactor gate lines are filtered by 125 kOhm and 20 pF (40 to 67 kHz over the corners) and the tail's gate line by 62.5 kOhm and 20 pF, because their noise otherwise sets the phase noise at 1 MHz. The tail line's resistor is half the others, since the tail device's gate current of 6.4 nA at ff and 125 C through it shifts the line when the bypass opens (doc/notes/vco-start-gate-current.md). The filters would take 19 to 31 us to settle from en, so `start` shorts their resistors during the bias wait and the lines settle within 2 us.

The table below gives the oscillator figures, which the bench `model` measures with the functions of benches/vco.py (schematic), from the whole sign-off run on a clean clone of commit ec8f57d (doc/signoff_table.md). It runs every band at vtune 0.30, 0.45, 0.60, 0.75 and 0.85 V. The band edges and the least band overlap are sign-off rows, given in section 14. Phase noise is an estimate from .noise at 32 bias points of the cycle weighted by an impulse sensitivity function from 32 charge kicks in one transient (benches/vco_noise.py).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Least band tuning, in band steps | 2.47 | 2.20 | 2.61 | at least 2 |
| vtune after a full temperature swing, up / down (V) | 0.776 / 0.419 | 0.787 / 0.420 | 0.751 / 0.439 | 0.3 to 0.85 |
| Kvco, least and largest over every band and vtune (MHz/V) | 110 to 205 | 81 to 175 | 95 to 229 | |
| Peak Vce / Vcb of the core pair, both temperature ends (V) | 1.291 / 1.017 | 1.308 / 0.962 | 1.295 / 1.268 | 1.4 / 3.8 |
| Clock common mode from vco_buf (V) | 0.679 | 0.666 | 0.694 | 0.55 to 0.8 |
| Phase noise at 1 MHz, worst band used, estimate (dBc/Hz) | -114.8 | -111.0 | -118.2 | at most -108 |
| Bias lines settled from en (us) | 1.29 | 1.85 | 0.93 | at most 2.05 |
| vtune load, 0.30 to 0.85 V (pF) | 1.77 to 0.74 | 1.57 to 0.54 | 1.89 to 1.09 | |

The tuning runs hold the oscillator's and buffer's reference currents at the bias cell's own operating point by ideal sources, since the cell costs as much a time point as the oscillator and its outputs are DC over a run of 3.5 ns. Against runs with the cell in place, at the same cells, the frequencies moved by at most 107 kHz and the vtune figures by at most 0.23 mV (model bench at tt, slow and fast on commit 9b0fbe6, schematic, Model bench: CPU of the oscillator runs).

The limits on the peak Vce and Vcb are the smallest BVCEO (1.4 V, base open) and BVCBO (3.8 V) of the npn13G2 in the kit's SG13G2 Process Specification, section 3.1. The pair's bases are never open, so the real limit lies above BVCEO, and the base drop of 0.28 V leaves at least 92 mV to the smallest open-base value at every corner (1.308 V at slow). At 1 MHz the largest part of the phase noise at every corner is the thermal noise of the 10 kOhm feed between vtune and the varactors (-117.8 dBc/Hz at tt).

The tuning curves at tt are plotted in vco_tuning_tt.png (generator benches/vco_plot.py).

## 5. Detector, pump and filter

The detector uses kit flip-flops (sg13g2_dfrbp_1) with a reset delay of an rppd and gate delays. The pump is built of 5 uA fingers switched in segments for the four currents, with a servo amplifier that sets the nmos bias from a replica at vctrl and a follower that holds the dummy node at vctrl. An Icp/8 pmos source into the dummy, segmented like the bleed, cancels the current that the down segments draw from it during the up pulse in lock, so the dummy carries no average current, and the follower's output stage runs at 80 uA. The up sources, the dummy's sources and the replica take their gates from vbpf, a copy of vbp through 250 kOhm of rppd with 55 pF of cap_cmim to vdd, and the bleed's segments from vbnf, a copy of vbn filtered in the same way to vss. Both corners lie near 11 kHz (8.7 to 14.3 kHz over the corners), a decade under the loop's zero, because the bias chain's noise on these lines set over 3 ps of jitter without them. The down sources stay on vbn, which the servo sets from the filtered replica, so up and down carry the same filtered noise and keep their match. A switch across each resistor shorts it while preset is high, so the filtered lines follow their sources while the bias starts (doc/notes/pump-bias-filter.md). The two filters add 110 pF of MIM. The bleed drains into a node of its own that a cascode (0.75 by 0.13 um, gate at vdd) joins to the output. Its drain therefore no longer follows vctrl while the down sources' drains stay clamped behind their switches, and its share of the up current holds over vctrl, which sets the zero-charge lead (doc/notes/pump-zero-lead-attempt-3.md). Each of the bleed's quarter fingers is a stack of four 8.5 by 4 um units in series, so that it runs at the same current density as the 8 um replica and down-source fingers that set vbn. The earlier single 2.7 um finger lost share with the ss corner and with cold, since every one of these devices runs in weak inversion (12.79 uA at ss, -40 C and low supply, doc/notes/pump-crossing-bleed.md).

The filter is centred on the transfer from pump current to the varactor node behind the 10 kOhm feed, with the varactor network's load of 0.7 to 1.8 pF counted in the third pole. The values are given below.

| Element | Value | Purpose |
|---|---|---|
| C1 | 3.48 pF | pole at 6.5 times the crossover, with C2 in series |
| R2 | 8.39 kOhm | zero at the crossover over 6.5 |
| C2 | 143.6 pF | sets the loop gain at the crossover |
| R3 | 3.5 kOhm | third pole with C3 and the varactor load |
| C3 | 0.60 pF | 147.7 pF of MIM in all |

The benches `pump` and `pfd` give the static figures, and the pump sweep of the bench `model` (benches/pump_curve.py) drives the detector and pump with a periodic reference at leads of 0.2 to 2.0 ns in 0.2 ns steps, 15 cycles a point, at vctrl 0.4, 0.6 and 0.8 V. The pump bench and the pump sweep feed the pump's ib input from a fixed 20 uA in place of the bias cell's ib_cp. The static figures and the pulse figures at tt are from the whole sign-off run on a clean clone of commit ec8f57d (doc/signoff_table.md). CI runs the whole sweep at tt only, for its CPU time, and the pulse figures at slow and fast come from the bench pulse_corners (`make pump-pulse`) run with `signoff sim` on the same pump cell (commit a6e91f0). All are schematic. The up/down mismatch at icp_sel 10, the worst over vctrl 0.3 to 0.85 V, and its worst of 20 mismatch seeds are sign-off rows, given in section 14.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Up current at 0.6 V, fixed 20 uA reference (uA) | 118.6 | 115.5 | 122.8 | 108 to 132 |
| Bleed at 0.6 V, fixed 20 uA reference (uA) | 15.0 | 15.0 | 15.1 | 13 to 17 |
| Reset delay (ps) | 218 | 283 | 164 | 150 to 300 |
| Worst slope between adjacent leads, off the static current (%) | 7.89 | 12.71 | 5.98 | at most 10 |
| Zero-charge lead, least and largest (ns) | 0.989 / 1.031 | 1.000 / 1.030 | 0.963 / 1.023 | 0.90 to 1.10 |

In the product ib_cp comes from the bias cell, whose current is set on rppd and follows the resistor corner, and the pump's current, bleed and gain move with it. With the bias cell in place the up current at 0.6 V lies outside 108 to 132 uA at slow and at fast (106.5 and 136.3 uA, against 119.6 uA at tt, in a DC run of the pump fed by the bias cell on commit 0dcc196, schematic, whose deck is not kept in the tree), and the loop bench's incremental gain with the bias cell on transistors is 97.7 uA at slow and 123.8 uA at fast (section 10).

The charge a cycle against lead at the three corners is plotted in pump_charge.png (generator benches/pump_plot.py, from the pulse runs of the cell of commit 2c43262, before the bleed's stacked fingers). At the slow corner and vctrl 0.8 V the slope falls well under the static current (99.6 uA against 114.1 uA on that cell), so the slope row is missed there (doc/notes/pump-dynamic-gain.md). Three recorded attempts did not meet it: twice the dummy follower's output drive gave 9.00 % at slow but stopped the loop bench's settling run at fast (doc/notes/pump-follower-drive.md), and twice the follower's nmos half only gave 10.37 % in a scratch copy and was not landed (doc/notes/pump-slope-attempt-3.md). The zero-charge lead at slow was 1.103 ns before the bleed's cascode and is 1.048 ns with it.

## 6. Divider

The first two cells are CML on vcc, with one level of npn13G2 pairs over sg13_lv_nmos clock switches, and the clock is AC-coupled into them. The last two are static CMOS. Each cell reads its program bit only during its own modulus pulse and holds it for the rest of the cycle, so a bit may change anywhere from the div edge to 3.36 ns after it (worst corner, ratio 16). A word that arrives after div edge k sets the cycle from edge k+1 to k+2. The output is set by the first cell's modulus output and cleared from the last cell, so it is stretched to 45 to 61 % over ratios 20 to 28 before it leaves the CML domain through emitter followers into cml2cmos. The first cell's tails run from a line of their own at 1.25 times the unit current (62.5 uA at tt), because at ss and 125 C its modulus latch otherwise takes the second cell's modulus pulse too weakly and the cell stops swallowing (doc/notes/divider-crossing-reference.md).

The two CML cells are one drawn cell, div23_cml, placed twice in the chain. The layout (layout/div23_cml.py, run by KLayout's Python module) places the kit's fixed npn13G2 cell and the kit's PCells for sg13_lv_nmos, rppd and cap_cmim, and joins them with paths written for this cell. The five latches share one drawn shape. The blocks sit in the order stretch, D, C, E, A, B and followers, so that every latch is next to the latches it drives. Each latch's switching pair, its loads and its clock switches are drawn symmetrically, and the two clock lines run 3 um apart with the same length and neighbours. signoff/div23_cml.toml checks the cell with the kit's DRC deck, LVS and a capacitance extraction, and a planted slip (the jumpers from the clock switches to their tails drawn without their lower Via2) is caught by LVS. The netlist that every bench simulates is Magic's extraction with selft=0 restored on every HBT and the MOS fingers merged back into one device each (layout/extracted.py, doc/notes/layout-extracted-fingers.md). The figures of the drawn cell are listed below, from the whole sign-off run on a clean clone of commit 31af289. The cell's own rows at 3.5 GHz (cycles off 2 or 3, and the clock to qp delay) are given in section 14.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Area (um2) | 5659.5 | | | |
| Wiring capacitance, extracted (fF) | 278.0 | | | |

The layout is drawn in doc/layout_div23_cml.png (generator layout/plot.py, `make layout-plot`). The first layout missed every swallow in the chain while the one-cell bench passed (doc/notes/layout-chain-swallow.md, cause not found), and the clock and output couplings cost clock margin (doc/notes/div23-cell-margin.md, doc/notes/layout-line-coupling.md).

The bench `divider` clocks the chain at 3.5 GHz and drives the program bits from kit flip-flops clocked by div, through every ratio from 16 to 31 and every change of ratio between 20 and 28. Its reference is 0.6 V across an rppd resistor, which follows the bias cell's ib_div within 2.2 % at every corner and crossing, and only the tail gate lines are preset at its start (doc/notes/divider-crossing-reference.md, divider-crossing-start.md). The table below gives its figures from the whole sign-off run on a clean clone of commit ec8f57d, with both CML cells extracted and cml2cmos a schematic (its delay from the bench `cml2cmos`). The run counted no cycle off the commanded ratio at any corner, and the four crossings none either (doc/crossings.md).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Mean div duty (%) | 56.9 | 61.6 | 53.6 | 40 to 65 |
| Least div duty (%) | 36.8 | 43.8 | 32.0 | at least 25 |
| Power at 3.5 GHz (mW) | 6.46 | 5.22 | 7.90 | at most 8 |
| cml2cmos delay, worst common mode (ps) | 266 | 358 | 215 | at most 400 |

The reference that follows rppd (about 57 uA at fast against the former fixed 50 uA) and the first cell's larger tail together raised the divider's power at fast from 6.37 to 7.90 mW, which leaves 0.10 mW to the row.

## 7. Bias and output buffer

The bias is a current-mode bandgap on vcc, because Vbe at -40 C leaves too little of a 1.14 V supply. It sources every block's reference current from pmos mirrors and gives vmid through a buffer strong enough to preset the filter. The output buffer takes the CML clock through two CML stages and a CMOS chain into 50 fF. The figures below are from the schematic, in the benches `bias` and `obuf` of the whole sign-off run on a clean clone of commit 31af289, and equal those of the earlier run of commit 0c80798.

| Figure | tt | slow | fast |
|---|---|---|---|
| vmid (V) | 0.600 | 0.597 | 0.602 |
| Start from en (us) | 0.64 | 0.83 | 0.55 |
| Output duty at 3.04 GHz (%) | 50.9 to 51.0 | 49.2 to 50.7 | 50.8 to 50.9 |
| Output buffer current (mA) | 2.30 to 2.38 | 1.95 to 2.05 | 2.62 to 2.68 |

## 8. Modulator and logic

The modulator (rtl/hk_mash.sv, rtl/hk_efm.sv) holds three Hosseini-Kennedy error-feedback stages. Stage i forms v = x + e + a_i y from its input, its stored error and its last output, gives y = 1 where v reaches 2^16 and keeps e = v - 2^16 y, which makes its modulus 2^16 - a_i (after "Study of Spur Reduction Technique for MASH Delta-Sigma Modulator", section II.2). The outputs are combined as y1 + (1 - z^-1) y2 + (1 - z^-1)^2 y3 in -3 to +4, and the ratio register holds n_int + y. The word is taken at every divider edge from a register that the reference domain loads by a toggle handshake. A change of mode clears only the stages, so the ratio never falls to 16 while the loop runs, a new n_int is taken like a new word, and a zero word clears the stages and reloads the dither's seed at the next edge in every mode, so the ratio holds n_int from the edge after.

The stages run at twice the scale, a modulus of 2^17, so that mode 2 can carry one more fractional bit. Mode 2 (dithered) is a conventional MASH 1-1-1 whose first stage takes 2 frac + d, with d = +1 or -1 from a 23-bit LFSR on div_clk that restarts with the modulator and at a zero word. The dither steps by one LSB and has zero mean, where a 0/1 dither would add half an LSB. A zero word takes no dither. The other modes take 2 frac and 2 a_i, which leaves their outputs unchanged (doc/notes/mash-dithered-mode.md).

The rest of the logic runs on ref_clk. The modules are listed below.

| Module | Function |
|---|---|
| clkgen_regs | APB registers, refuses n_int outside 19 to 27, an HK frac above 65520 and an SSC setting outside its limits with word_error and pslverr, and FREQ, TIMING, SSC and a change of mode with pslverr while the search runs |
| ssc_span | span S of the spread-spectrum profile, its step and remainder over the half-period, the search's centre word, and the vctrl headroom check on the found band |
| clkgen_seq | bias wait, band search, settling, lock wait with lock_fail after 20 us, icp_sel from the band, restart on loss of lock with auto_recal |
| band_search | divider at 16, pump off, vctrl preset; four binary counts of 256 reference cycles and a fifth that keeps the nearer of the final band and its neighbour |
| lock_detect | Gray count sampled on the falling reference edge, locked after six windows of 256 reference cycles with an exact divider count, lost after two inexact windows in a row unless together they hold exactly twice the edges |
| clkgen_ctrl | top, reset synchronisers, Gray-coded edge count from div_clk, word handshake |
| ssc_profile | on div_clk, the triangle of the whole word from W0 down to W0 - S and back, given to the modulator as n_int and frac |

The registers are listed below.

| Offset | Name | Fields |
|---|---|---|
| 0x00 | CTRL | enable[0], restart[1], mash_mode[3:2], band_override[4], auto_recal[5] |
| 0x04 | FREQ | frac[15:0], n_int[20:16] (reset 24) |
| 0x08 | BAND | band_set[3:0] (write, reset 8), band[3:0] and band found[7:4] (read) |
| 0x0C | PUMP | icp_override[0], icp_sel[2:1], bleed_sel[4:3] |
| 0x10 | STATUS | locked[0], lost_lock[1], cal_done[2], cal_fail[3], lock_fail[4], word_error[5], state[10:8] |
| 0x14 | TIMING | bias_wait[7:0] (x 16 cycles, reset 40), settle_wait[15:8] (reset 13), count_window[19:16] (reset 8) |
| 0x18 | SSC | ssc_enable[0], ssc_depth[6:4] (0.1 % a step, 1 to 5), ssc_active[8] (read), ssc_period[27:16] (reference cycles a half-period, 1894 to 2083) |

While the band search runs, a write to FREQ or TIMING and a CTRL write that changes the mode are refused with pslverr, because the search reads them. A CTRL write that clears enable is always taken. In HK mode frac counts 65521ths, so a frac of 65521 to 65535 is refused with word_error and pslverr, both when FREQ is written in HK mode and when HK mode is enabled over it. In the conventional and dithered modes frac counts 65536ths, so a one-LSB word of one mode is 16 LSB of the other, and the same frac moves the output by up to 28.6 kHz when the mode changes. A restart is taken only after the bias wait has ended, and it clears cal_done also when band_override skips the search.

The spread-spectrum profile is a triangular down-spread of the whole word W0 = n_int x 65521 + frac in HK mode. Its span is S = ssc_depth x floor(W0 x 8389 / 2^23) LSB, which lies within ssc_depth LSB of W0 x ssc_depth / 1000, and the word runs from W0 down to W0 - S and back over 2 x ssc_period divider edges, one step every edge, with the remainder of S / ssc_period spread evenly. The modulator takes the word as n_int and frac at every divider edge without a restart, also where it crosses an integer, and a word on an integer is given as frac 1 while the profile runs, because a zero HK word clears the modulator's stages. A write of SSC with ssc_enable set is refused with word_error and pslverr in a mode other than HK, with band_override set, for a depth of 0, 6 or 7, for a period outside 1894 to 2083 (30.0 to 33.0 kHz), and where W0 - S would fall below 23.2 x 65521. While ssc_enable is set, FREQ, a change of mode and band_override are refused in the same way, and during the search every SSC write is refused with pslverr. A write that clears ssc_enable is otherwise always taken, and the word returns to W0 at a divider edge a few cycles later, through the handshake, without a restart.

With ssc_enable set when the loop starts, the band is searched at the centre word W0 - S/2. The profile then starts only where the found band's fifth count shows that it can tune from vmid to W0 - S and to W0 with the drift of a full temperature swing (doc/notes/ssc-vctrl-headroom.md). Otherwise ssc_enable is cleared, word_error is set, and the band is searched again at W0, so the loop locks at the programmed word with the margins it has without SSC, one search (about 11 us) later than a lock without a refusal. Switching SSC on while locked makes both checks at once against the band already found, and a depth that the band cannot hold clears ssc_enable and sets word_error without pslverr, one cycle after the write, while the loop stays locked at W0. ssc_active reads 1 while the profile runs.

The sequencer sets icp_sel 01 (90 uA) for bands 0 to 9 and 10 (120 uA) for bands 10 to 15, which holds Icp x Kvco close enough that the worst band keeps its phase margin at every corner. The bias wait of 640 reference cycles (5.1 us) at reset lets the pump's filtered gate lines settle at slow before preset falls, also when band_override skips the search (doc/notes/pump-bias-filter.md).

The bench `mash` runs the Python model (model/mash.py) and the RTL in Icarus. The figures of this paragraph come from the mash and logic benches of the whole sign-off run on a clean clone of commit 31af289 (model and RTL, no circuit). The 8-bit model with a one-LSB input repeats after 14,457,349 cycles (251 x 241 x 239). Over 16-bit words from reset, and over 530,000 edges with random words every edge, changes to zero and changes of n_int and mode, the RTL and the model gave no differing word, and the largest stage state was 25.0 % of its range. In mode 2, over nine words from reset and 80,000 edges of changing words, runs of zero and changes of mode and n_int, the RTL and the model gave no differing word, and the model's mean over 2^20 edges equalled each nonzero word to its resolution of 1/16 LSB (`signoff sim signoff/clkgen.toml mash --out build/dither-mash` on commit 078cb17, model and RTL, 207 CPU s, largest stage state 24.99 %). The bench `logic` runs the RTL in Icarus under cocotb 2.1.0, closed around a phase-domain plant with the tuning tables of the three corners (model/curves, generated by benches/model.py). In the whole run of commit 9e14813 it made 527 checks with no failure and found no unknown output after reset. Its cases cover every band boundary and both ends of the range at each corner, words above and below the band set and a dead oscillator (cal_fail), band 0 at slow, lock_fail, loss of lock after a drifting curve with and without auto_recal, changes of word, mode, n_int and a change to frac 0 while locked, and every register. With mode 2 taken by the registers and followed in lock, `python3 benches/logic.py` on commit 0ffec14 made 529 checks with no failure in 503 CPU s.

The spread-spectrum cases of the logic bench and their figures are given below, from `python3 benches/logic.py` on commit 788e0a2 (RTL in Icarus around the plant, no circuit). At 3.000 GHz (n_int 24, frac 0) every depth is switched on and off while locked, on the tt tables moved so that band 7 lies half a count below the word. Span, full period and mean come from the divider ratios that the plant saw over four periods of the profile (two in the centre search), the span from the fundamental of a triangle and the period from the sine that fits best. At every depth the ratio went below 24 with no modulator restart and no ratio outside 20 to 28, and locked held.

| Depth, half-period | Span of the ratio, asked | Full period (cycles), asked | Mean ratio, W0 - S/2 |
|---|---|---|---|
| 0.1 %, 1894 | 0.02392, 0.02399 | 3795, 3788 | 23.98799, 23.98800 |
| 0.2 %, 2083 | 0.04764, 0.04798 | 4167, 4166 | 23.97594, 23.97601 |
| 0.3 %, 2000 | 0.07162, 0.07198 | 4003, 4000 | 23.96394, 23.96401 |
| 0.4 %, 1950 | 0.09646, 0.09597 | 3904, 3900 | 23.95212, 23.95202 |
| 0.5 %, 2040 | 0.12023, 0.11996 | 4083, 4080 | 23.94007, 23.94002 |

With SSC on at enable and bands 16 MHz apart, the search counted at the centre word (1565961 for a W0 of 1569883 at 0.5 %), found band 6 where the band nearest W0 is 5, and the loop locked with the profile running, its mean ratio 23.90000 against 23.90014 and vctrl 0.555 to 0.667 V. With bands 50 MHz apart and the centre word on a band boundary, the profile was refused after the search, the band was searched again at W0 and the loop locked there 41.4 us after enable, and a later switch-on at 0.5 % while locked was refused with the loop held at W0. The register cases cover each depth and period limit, the 23.2 floor at each depth's smallest word and one below, the other modes, band_override, FREQ while enabled and an SSC write during the search. The Python model of the profile (model/ssc.py) gives the words of an Icarus run of ssc_profile alone bit for bit (tests/test_ssc.py). In the same run the whole bench made 618 checks with no failure and found no unknown output after reset, in 586 CPU s.

The bench `flow` (flow/run.py, `make flow`) takes the logic, rtl/*.sv with clkgen_ctrl as the top, through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) into build/flow, up to detailed routing and the flow's final extraction. The SDC (flow/clkgen.sdc) sets ref_clk at 8 ns and div_clk at 4.7 ns, the fastest divider clock of the band search, with port budgets against the mean clock arrival and a 5 % derate early and late. Each crossing is bounded at its first synchroniser stage by set_max_delay -ignore_clock_latency and has no hold check. The Gray count must reach the falling-edge flops within 2.0 ns, since in lock that edge lies 2.3 ns or more after the divider edge. The returned toggle has one reference period, and the toggle, the word and the modulator's run bit have one divider period into the divider side. The spread-spectrum settings and the span's quotient and remainder cross inside the word, so none of them crosses on its own. The timing script counts every path between the two clocks at each corner and fails if one of them is not under such a bound. The asynchronous reset is bound to half a reference period. The flow repairs at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together and reads the SDC again once the clock tree is built. The script then times the routed layout (6_final.odb with the flow's extraction at nominal RC) in OpenSTA one corner at a time. The wide adders are synthesised as Han-Carlson prefix adders, every cell is padded by one site on each side, and setup repair runs without its buffer move (doc/notes/flow-adders-and-routing.md). Global routing leaves most of Metal2, which carries the cells' pin jogs, to the detailed router (layer adjustment 0.8 on Metal2 and 0.3 above), which cut the router's first pass by 39 % side by side (doc/notes/flow-cpu.md).

The figures below come from the flow bench of the whole CI run on a clean clone of commit ec8f57d (routed layout, the flow's own extraction), with the spread-spectrum profile, mash_mode 2 and the zero-word clear in every mode in the logic. The CPU line is that of the run of d8e8de4.

| Figure | slow | fast | Limit |
|---|---|---|---|
| Worst setup slack (ns) | 0.245 | 1.776 | at least 0 |
| Worst hold slack (ns) | 0.296 | 0.094 | at least 0 |

| Figure | Value |
|---|---|
| Violations after detailed routing | 0 |
| Paths between the clocks, of them without a bound | 72, 0 |
| Standard-cell area (um^2) | 166,613 |
| Cells, of them flip-flops | 11,841, 865 |
| CPU and wall time of the bench, two threads beside the other benches | 2092 s, 1874 s |

The spread-spectrum profile's step register took the worst setup path of the run before, -0.433 ns at slow, through a 13-bit sum of error and remainder and a 14-bit difference less the period. The profile now registers the remainder less the period, so the two sums run side by side (doc/notes/flow-adders-and-routing.md). The routed layout of this run is drawn in doc/layout_logic.png (generator layout/plot.py, `make flow-plot`).

## 9. Loop model

The model (model/filter.py, loop.py, noise.py, spurs.py) is fitted at each corner by the bench `model` (benches/model.py), which measures on transistors every band's tuning curve, the transfer from pump current to the varactor node by an AC run of the filter with the oscillator's vtune input, the pump curve of section 5, the pump and bleed noise by .noise at the locked duty, the oscillator noise of section 4 and the bias start. The loop's pump gain is the slope of the pump sweep with the fixed 20 uA reference of section 5, and the other icp_sel codes are scaled from it by their currents in the noise run, where the bias cell feeds the pump. The phase margin is the worst over every band with the icp_sel that the sequencer sets. The fractional spur comes from a reference-rate simulation with the measured pump curve and the modulator sequence over a sweep of 13 words that includes one LSB above and below an integer, 3 x 65521 cycles each. Lock from reset is the RTL under cocotb closed around the corner's fitted model. Jitter is an estimate. The phase margin, the integrated jitter, both spurs and the lock time are sign-off rows, given in section 14. The table below gives the model's other figures from the whole sign-off run on a clean clone of commit 9e14813, with the tuning fit on five vtunes a band. Lock from reset is set by the sequencer's schedule of bias wait, five counts and six lock windows, because the loop settles within the first lock windows. The short bench `margin` (benches/margin.py) gives the phase margin at 2.97 GHz alone, from the filter's AC run, the pump's static current fed by the bias cell and the tuning runs of one band, in 30 to 41 CPU s a corner: 63.6, 63.2 and 61.4 deg at tt, slow and fast in the same run. The planted filter fault is aimed at it.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Third pole with the varactor load (MHz) | 7.62 | 7.62 | 7.19 | at least 5 |
| Jitter from the pump, estimate (ps) | 0.617 | 0.588 | 0.668 | |
| vctrl in lock over the output range (V) | 0.432 to 0.749 | 0.413 to 0.769 | 0.433 to 0.746 | 0.35 to 0.80 |

The specification gives a loop bandwidth of 1 MHz in its description, not as a binding row. The model bench prints two measures of it over the same lock points as the phase margin. The crossover is where the open loop |G| falls through 1, and the closed-loop -3 dB bandwidth is the highest frequency where |G/(1+G)| falls 3 dB below its low-frequency value (model/loop.py). The loop's peaking puts the second about 1.5 times above the first, and the ratio of their least or of their largest values is 1.44 to 1.65 over the corners and crossings. The table below gives both from the bench model of the whole sign-off run on a clean clone of commit ec8f57d (model fitted to the schematic).

| Figure | tt | slow | fast | Specification |
|---|---|---|---|---|
| Crossover (MHz) | 0.617 to 0.825 | 0.595 to 0.772 | 0.637 to 0.878 | |
| Closed-loop -3 dB bandwidth (MHz) | 0.956 to 1.294 | 0.882 to 1.258 | 0.993 to 1.370 | 1 |

The closed-loop bandwidth therefore spans 0.88 to 1.37 MHz over the bands and corners, and 0.88 to 1.30 MHz at the four crossings of the operating ranges (crossings.md, section 5), so 1 MHz lies inside the spread at every corner. The model bench took 767, 476 and 446 CPU s in that run.

The pump still gives most of the jitter, now through its own sources above the gate-line filters' corner (doc/notes/pump-bias-filter.md). The plot phase_noise_tt.png (generator model/noise_plot.py) draws the closed-loop phase noise by source at tt, a model estimate on the schematic, from the table that the model bench wrote in the run `signoff sim signoff/clkgen.toml model --corner tt -j 1` on commit 301fa4b at 2.970 GHz in band 7, before the bleed's cascode, whose figures equal the tt column of the run of commit 33fd87a. The run of commit 31af289 gives the same 0.776 ps at tt. It integrates to 0.776 ps rms from 10 kHz to 30 MHz, of which 616 fs come from the pump and the bleed. Lock from reset at tt is plotted in lock_from_reset.png (generator benches/lock_time.py, `--corner tt --plot`), the RTL around the plant with the tt tuning table and the plan's loop values (Icp 120 uA, bias start 2 us), which locks at 30.5 us, drawn before the lock detector's new loss rule. The model bench's fitted plant gave 28.5 us with the former detector and 30.5 us with the present one.

### Modulator variants

`make mash-compare` (benches/mash_compare.py) makes the model bench's fit at tt again with the same functions (tuning curves, filter, pump noise, the pump curve at vctrl 0.6 V and the oscillator noise at the lock point) and passes four modulators through the loop fitted at 2.970 GHz in band 7. They are the HK-MASH (mode 0), the conventional MASH 1-1-1 (mode 1), the dithered one (mode 2), and the conventional one with its first stage started at one LSB, an odd initial state that the RTL does not have. Each runs the model bench's 13 words. The MASH 1-1-1 words keep each word's distance to the nearest integer in their own 65536ths, so one LSB above and below an integer stays one LSB (65520 becomes 65535). The phase noise at 100 kHz and the jitter add each modulator's noise through the measured pump curve, at the word of 2.970 GHz, to the model bench's other sources. A line must stand 10 dB above the model bench's floor and also above the median of the 16 bins on either side. The second test belongs to this comparison alone, because the dither's noise near the carrier passes the first. Where no line stands, the figure is the loudest five-bin lobe, as in the model bench.

The figures come from the model fitted to the schematic at tt, in the run `make mash-compare` (`signoff sim signoff/clkgen.toml mash_compare --corner tt -j 1 --out build/mash-compare`) on commit d9504b2, which took 1074 CPU s. The jitter is an estimate. The HK-MASH row repeats the model bench's worst fractional spur and jitter at tt in the run of commit 9e14813 to the digits printed.

| Modulator | Worst fractional spur (dBc) | Its word and offset | Phase noise at 100 kHz (dBc/Hz) | Modulator alone at 100 kHz (dBc/Hz) | Jitter, estimate (ps) |
|---|---|---|---|---|---|
| HK-MASH | -52.4 | 255, 486 kHz | -100.7 | -128.5 | 0.779 |
| MASH 1-1-1 | -46.9 | 4096, 7.81 MHz | -100.7 | -127.9 | 0.779 |
| MASH 1-1-1, dithered | -47.1, no line | 1, 1.9 kHz | -100.7 | -120.5 | 0.788 |
| MASH 1-1-1, odd start | -52.4 | 255, 486 kHz | -100.7 | -128.4 | 0.779 |

The HK-MASH, the plain MASH 1-1-1 and the odd start give a line of -52.4 to -53.8 dBc at the word's own offset for every word next to an integer (1, 2, 3, 16 and 255, and the three near the top), and these lines set the worst figure of the HK-MASH and of the odd start. The dithered one gives the same line where it stands above the dither's noise (words 2, 16 and 255, and the two below the top). The plain MASH 1-1-1 adds a line at f_ref/16 for word 4096 (-46.9 dBc) and lines of -68 to -71 dBc in the middle of the range. The odd start removes them and then stays within 1.1 dB of the HK-MASH at every word. The dither leaves no line at 8 of the 13 words. Its noise is white in frequency at the divider, so it rises 20 dB a decade towards the carrier and fills the lowest bins. The dithered figure of -47.1 dBc is that noise in five bins of 636 Hz at 1.9 kHz, not a line, and its loudest line, -50.8 dBc at word 2, carries the same noise in its lobe. The dither raises the modulator's own noise at 100 kHz by 7.4 dB over the plain MASH 1-1-1 (-120.5 against -127.9 dBc/Hz, 8.0 dB over the HK-MASH), which the pump's noise still covers, and adds about 9 fs of jitter. The plot mash_compare.png (same run, `benches/mash_compare.py --plot`) draws each word's figure for the four, filled where a line stands and open where it is the loudest lobe of the noise.

### Spread spectrum

The spread-spectrum mode is modelled by model/ssc_loop.py, which the bench `model` calls at every corner after the loop fit. The profile moves the whole word W0 = n_int x 65521 + frac in a triangle from W0 down to W0 - S and back, with S = W0 d / 1000 for depth code d (0.1 to 0.5 %), one step every divider edge and 2P edges a period, for P from 1894 to 2083 reference cycles (33.0 to 30.0 kHz). The model makes the triangle itself, rounded to the nearest word (profile_words), where the register block's generator (model/ssc.py, bit-exact with rtl/ssc_profile.sv) steps by a quotient and spreads the remainder. The two differ by less than one LSB in any word, far below the 100 kHz resolution of the spectrum.

The words give the divider's phase at every reference edge, which passes through the closed-loop response of the fitted loop (the measured transfer to the varactor node, the pump's measured gain and the band's Kvco) at the period's own harmonics. That gives the periodic steady state exactly. The detector's sampling is left out, because the crossover lies below 1 % of the reference, and so is the modulator's quantisation noise, both with the mode on and off. The spectrum is the DFT of the output over one period, and its peak is the largest power that a Gaussian filter of 100 kHz at -3 dB sees as it slides over the lines. The peak reduction is the drop of that peak from the held word to the profile at 0.5 %, the lesser of 30.0 and 33.0 kHz, at W0 = 24 x 65521 (3.000 GHz), whose profile crosses the integer ratio 24. For a wide triangle the power spreads evenly over the deviation, and near each end the down and up passes add in phase, so the peak lies 3 dB above the even level. That gives 10 log10(15.0 MHz / 106.4 kHz) - 3 = 18.5 dB at 3.000 GHz, and the tests hold the model's pure triangle to it within 0.5 dB. The fitted loop rounds the turns and lowers the ends' peaks, which gives about 0.5 dB more.

The tracking error is the worst over the profile at every lock point of the output range, at 0.5 % and both periods. The frequency error is the output's mean frequency over each reference cycle less the one that the cycle's word asks for. It peaks at the turns of the triangle, where the ramp reverses faster than the loop can follow. The phase error at the detector holds near its ramp value of about 0.1 ns on each ramp, and moves the 1 ns lead that keeps the pump on its up branch by that much either way.

The range of vctrl over a profile is taken for every word W0 from ratio 23.2 to 24.32 in steps of 2 MHz at 0.5 %, with every band that the search may keep at the centre word W0 - S/2. Each case is calibrated at one temperature extreme and runs at the other on the tuning runs of that extreme, which are the runs behind vco_drift_vtune_min_v and vco_drift_vtune_max_v. vt follows the output frequency on the band's curve, and vcp departs from it by the pump's mean current through the filter. The registers refuse a word whose trough would fall below ratio 23.2, and a depth that the found band cannot hold. The rows judge the words that the register block's rule accepts (headroom_counts in model/ssc.py, the twin of rtl/ssc_span.sv): the band's fifth count less the centre word's, plus half the depth, must stay within 2.60 counts of 7.8125 MHz, and half the depth less that residual within 2.43 counts, constants taken from the worst band at the worst corner less the drift of a full temperature swing (doc/notes/ssc-vctrl-headroom.md). A word counts as refused where any of its cases is refused. Beside it the model prints its own rule (depth_accepted), which uses each band's volts per count at vmid and the corner's drift: the centre's residual plus or minus half the depth must stay inside 0.3 to 0.85 V around 0.6 V after the drift is taken off both ends. The table also gives the range over every word.

The peak reduction and the range of vctrl over the words that the registers accept are sign-off rows, given in section 14. The table below gives the mode's other figures from the same whole CI run on a clean clone of commit d8e8de4 (model bench, model fitted to the schematic at each corner).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Frequency tracking error, worst (ppm) | 143.3 | 148.9 | 136.4 | |
| Phase error at the detector, worst (ns) | 0.103 | 0.131 | 0.081 | |
| Drift of vtune at vmid over temperature (mV) | 12.8 | 31.6 | 24.0 | |
| vctrl over a 0.5 % profile, every word (V) | 0.379 to 0.826 | 0.350 to 0.854 | 0.377 to 0.804 | |
| Words the registers refuse at 0.1, 0.2, 0.3, 0.4, 0.5 % (of 71) | 24, 31, 35, 38, 36 | 31, 37, 38, 37, 37 | 22, 30, 35, 38, 44 | |
| Words the model's own rule refuses, same depths | 0, 0, 1, 3, 3 | 4, 7, 11, 14, 17 | 0, 0, 0, 1, 3 | |
| Words below ratio 23.2, same depths | 2, 3, 5, 6, 8 | 2, 3, 5, 6, 8 | 2, 3, 5, 6, 8 | |

Every word that the registers accept stays inside the window at every corner. Over every word the range reaches 0.854 V at slow, above the window, so a rule is needed there. The register block's rule is far stricter than the loop needs: it refuses 22 to 31 of the 71 words of the sweep already at 0.1 %, where the model's own rule refuses 0 to 4 and every word holds. Its constants are the worst band's at the worst corner, and it cannot tell a band that tunes far from one that does not, so a spread-spectrum user sees about half the output range refused at every depth. Per-band headroom constants in the register block, from the tuning tables, are the fix that the model points to. They are not built, and the row ssc_headroom_rule in signoff/pending keeps this open.

The plot ssc_spectrum.png (generator model/ssc_plot.py) draws the spectrum at 3.000 GHz with the mode off and on at 0.5 % and 33.0 kHz, from the loop that the model bench's tt run on commit 414665e fitted at band 7, whose peak reduction equals the table's.

## 10. Closed loop

The bench `loop` (benches/loop.py) fits the oscillator on transistors at the corner and runs the divider on transistors for about 30 ns, with every commanded cycle counted. The settling run keeps the bias, detector, pump and filter on transistors, with the varactor load through its feed resistor and a phase-domain oscillator and divider fitted at the corner, and the HK-MASH acting through d_cosim. The target word is n_int 23 with frac 49796 (2.970 GHz).

The settling run starts 1.0 ns behind lock. Its first compared divider edge and the detector's enable are moved together by the 767 ps that the modulator's words after reset leave in lock, and the run prints the start that the quantization-corrected detector error shows (row loop_start, at least 950 ps). The closed loop's slowest time constant is fitted to the run's own tail, and the lock window runs from 4.2 to 5.7 us, at least three of those time constants at every corner (row loop_window). The frequency error, the lead and vctrl in lock are taken over that window. The 1.0 ns start is also the phase step of the comparison with the model, which replays the start with the pump's incremental gain from the ten-cycle run and the filter's AC transfer, and the model error is the largest difference over the whole response from the first compared edge to the end of the window, as a share of the start. A separate 100 ps step after the window was dropped, because it would add 1 us to the most expensive run of CI and the start's response covers the same loop at ten times the amplitude (doc/notes/loop-settle-start.md).

A ten-cycle run with every block on transistors then starts in lock from the settling run's vctrl, with each reference edge ahead of its predicted divider edge by the settling run's lead in lock plus 400 ps. It covers the reset cycle left and ten reference cycles at the modulator's words, and over the same ten reference periods it gives the divider count, the net charge into the filter, the change of vctrl and the power. The sign is right when the charge and the change of vctrl both have the sign that opposes the offset, and the pump gain is the charge against zero charge at the lead in lock. `make loop-corners` (bench loop_both) adds a second run at -400 ps from the same state, which CI leaves out for its cost (doc/notes/loop-correction-sign.md).

CI runs the bench at every corner. The figures below are from the whole sign-off run on a clean clone of commit ec8f57d, and the -400 ps figures from the whole run of 41a03af, pinned to two cores, on the cells before the divider, oscillator and pump changes of the crossings (doc/crossings.md). The two CML divider cells are extracted from their layout and every other block is a schematic. The divider run and the ten-cycle runs read xtrtol 7, because ngspice otherwise holds the truncation tolerance at 1 in any deck with XSPICE devices (doc/notes/loop-bench-cpu.md, section 5.6). No noise source is in any run. The settled frequency error, the start, the model against transistors, the divider count and the sign, and the power at tt are sign-off rows, given in section 14.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Slowest closed-loop time constant, fitted (us) | 1.003 | 1.291 | 0.742 | |
| Lock window start in time constants | 4.17 | 3.24 | 5.64 | at least 3 |
| Settling time to 20 ps (us) | 2.43 | 2.69 | 2.30 | |
| Reference lead in lock (ns) | 0.974 | 0.976 | 0.971 | |
| vctrl in lock (V) | 0.513 | 0.486 | 0.531 | |
| Net charge over ten cycles at +400 ps (fC) | +413.8 | +367.6 | +482.5 | positive |
| Change of vctrl over the ten cycles at +400 ps (mV) | +21.71 | +25.33 | +29.82 | positive |
| Net charge and change of vctrl at -400 ps, run of 41a03af (fC, mV) | -419.1, -37.88 | -370.6, -34.10 | -454.2, -27.35 | negative |
| Incremental pump gain, +400 ps run against the lead in lock (uA) | 110.6 | 97.7 | 123.8 | |
| Divider cycles compared (divider run and ten-cycle run) | 14 | 14 | 13 | |
| Power of the locked loop at +400 ps (mW) | 22.12 | 18.28 | 26.65 | at most 90 at tt |
| Band, icp_sel | 7, 10 | 3, 10 | 12, 10 | |
| CPU of the settling run, the ten-cycle run and the bench (s) | 805, 201, 1123 | 771, 194, 1094 | 840, 302, 1288 | |

With the -400 ps run as well (run of 41a03af) the gain is taken between the two runs, 110.2, 96.0 and 126.3 uA, and the model error was 1.55, 2.50 and 2.50 % against 1.86, 2.04 and 4.09 % with the +400 ps run alone in that run (2.81, 2.17 and 4.91 % in the run of ec8f57d).

The whole loop on transistors at tt (make loop-full) was run once for 0.65 us in an earlier version of the design and did not settle within that time (loop_full.md).

## 11. Not met and not characterised

The whole CI run on a clean clone of commit ec8f57d met every row at every corner that it measured, and signoff/clkgen.toml ended SIGNOFF OPEN with 76 of 79 items (doc/signoff_table.md). The three open items are the pump sweep rows at slow and fast, which CI judges at tt only. The pulse_corners bench on commit a6e91f0, with the pump cell of that run, met the zero-charge lead rows at slow and fast and missed the slope at slow (12.71 %). At the four crossings of the ranges every row is met but the pump slope at two of them (doc/crossings.md). The rows and findings below stand in signoff/pending.

| Item | Best figure | Limit | Attempts and notes |
|---|---|---|---|
| Pump charge slope, slow | 12.71 % (pulse_corners bench on commit a6e91f0, 12.69 % in the whole run of 41a03af) | at most 10 % | three, doc/notes/pump-dynamic-gain.md, pump-follower-drive.md, pump-slope-attempt-3.md. Met at tt (7.89 %) and at fast (5.98 %) |
| Pump zero-charge lead, slow and fast | 0.969 to 1.048 ns (whole run of 41a03af) | 0.90 to 1.10 ns | met, but judged at tt only in CI, since the pump sweep at slow and fast costs 34 reference units (doc/notes/ci-cpu-budget.md) |
| Cost of one whole CI run | 360 reference units, 162.5 CPU minutes, 84 min 19 s pinned to two cores (run of 41a03af) | baseline of 318 units, aim of 100 CPU minutes | five rounds of cuts, doc/notes/ci-cpu-budget.md; the pump sweep at slow and fast and the -400 ps ten-cycle run are out of CI since |
| Divider deck start-up | stops at fast under a 60 ps step cap | | cause not found, the committed deck runs at every corner and crossing (doc/notes/divider-crossing-start.md) |
| Pump charge slope at ff_hot and ss_rc_fast | 10.21 % and 13.82 % (make crossings-loop on commit dd18ef6, schematic) | at most 10 % | the attempts of the slope at slow, doc/crossings.md section 5 |
| Spread-spectrum headroom rule | refuses 22 to 31 of 71 words at 0.1 % | | safe but strict, per-band constants not built (section 9) |
| Locked loop's power at -40 and 125 C on the present cells | no operating point in the loop_power bench | at most 90 mW at tt | cause not found, doc/notes/loop-power-temperature-op.md; 21.01 and 20.99 mW on the cells of 8276c00 |

The whole loop on transistors at tt (make loop-full) was run once for 0.65 us in an earlier version of the design and did not settle within that time (loop_full.md). The logic's power is not simulated.

## 12. Over temperature

The table below gives every binding row at the typical process at -40 and 125 C, beside the tt, slow and fast columns of section 14. The crossings of the ranges (slow process cold, fast process hot at low supply) are recorded in doc/crossings.md and are not repeated here. The columns come from the runs below. Where a run holds the two CML divider cells, they are extracted from their layout, and every other block is a schematic.

| Column | Run | Commit | CPU s |
|---|---|---|---|
| tt, -40 C | `signoff sim signoff/clkgen.toml model --corner tt --at temp=-40 -j 1` | ec8f57d | 747 |
| | `signoff sim signoff/clkgen.toml pump --corner tt --at temp=-40 -j 1`, nominal and 20 seeds | ec8f57d | 170 |
| | `signoff sim signoff/clkgen.toml loop_power --corner tt --at temp=-40 -j 1` | 8276c00 | 1477 |
| | `signoff sim signoff/clkgen.toml pfd --corner tt --at temp=-40 -j 1` | 144166f | 99 |
| tt, 125 C | as at -40 C with `--at temp=125`: model, pump, loop_power, pfd | as at -40 C | 757, 122, 1672, 87 |

The model and pump runs are on the cells of the whole run of ec8f57d behind section 14. The power and the detector's figures are on earlier cells: the detector is unchanged since, while the divider, oscillator, buffer and pump changed after 8276c00, and the loop_power bench finds no operating point at -40 and 125 C on ec8f57d (signoff/pending, loop_power_temperature). The CPU seconds are the figure cpu_s that the model and loop_power benches print, and for the pump and pfd benches those of the whole `signoff sim` command, on a machine that other work shared.

The band rows and the loop rows are from the model bench. The oscillator's tuning runs, the filter's AC run and the pump's curves, currents and noise are simulated on transistors at the column's corner and temperature, and phase margin, jitter, spurs and lock time come from the loop model fitted to them. Jitter is an estimate. The pump rows are the pump bench on the schematic, the seed row the worst of 20 mismatch seeds. Power in the table above came from the ten-cycle run with every block on transistors, started in lock at the vctrl of the oscillator's fit and at the zero-charge lead, as the loop bench then measured it (section 10). The bench loop_power (benches/loop_power.py) then made only the runs that this one needed: the oscillator fit, the divider run, the four zero-charge sweeps and the ten-cycle run. It now makes the oscillator fit, the divider run, the settling run and the +400 ps ten-cycle run of the loop bench. It was not run at 27 C beside the loop bench. On 8276c00 at -40 and 125 C it counted 0 of 14 and 0 of 13 divider cycles off their ratio, in band 8 at vctrl 0.699 and 0.693 V.

| Row | Source | tt, -40 C | tt, 125 C | Limit |
|---|---|---|---|---|
| Lowest frequency of the band set (GHz) | schematic | 2.734 | 2.728 | at most 2.90 |
| Highest frequency of the band set (GHz) | schematic | 3.265 | 3.264 | at least 3.04 |
| Least band overlap inside 2.90 to 3.04 GHz (MHz) | schematic | 43.1 | 44.7 | at least 0 |
| Phase margin, worst band (deg) | model | 62.1 | 63.3 | at least 50 |
| Integrated jitter, 10 kHz to 30 MHz, estimate (ps) | model | 0.716 | 0.843 | at most 1.5 |
| Reference spur (dBc) | model | -69.8 | -69.2 | at most -45 |
| Worst fractional spur (dBc) | model | -60.3 | -55.3 | at most -40 |
| Lock from reset, band search included (us) | model | 30.5 | 30.5 | at most 40 |
| Up/down mismatch at icp_sel 10, vctrl 0.3 to 0.85 V (%) | schematic | 0.08 | 0.07 | at most 3 |
| Up/down mismatch, worst of 20 seeds (%) | schematic | 1.26 | 0.84 | at most 3 |
| Power of the locked loop, cells of 8276c00 (mW) | schematic | 21.01 | 20.99 | at most 90 at tt |

Every row is met at both temperatures. Of the rows outside this table, the model bench's pump sweep gives a least zero-charge lead of 0.976 ns at -40 C and 0.993 ns at 125 C (0.90 to 1.10 ns) and a worst slope of 7.42 and 8.21 % (at most 10 %), and the pump bench's bleed is 14.80 and 14.90 uA (13 to 17 uA), both with the fixed 20 uA reference of section 5. Every other row of the model and pump benches is also met at -40 and 125 C, among them the clock level (0.681 and 0.683 V) and the core's peak Vce over both temperature ends (1.299 and 1.291 V).

The detector's rows hold at both temperatures, from the pfd bench on the schematic. Its figures are listed below beside those of section 5.

| Figure | tt, -40 C | tt, 27 C | tt, 125 C | Limit |
|---|---|---|---|---|
| Reset delay (ps) | 218.3 | 218.2 | 213.4 | 150 to 300 |
| Up width less down width at +100 ps (ps) | 102.0 | 101.6 | 102.0 | 80 to 140 |
| Down width less up width at -100 ps (ps) | 115.9 | 118.0 | 122.2 | 80 to 140 |

The 27 C column is the run `signoff sim signoff/clkgen.toml pfd --corner tt -j 1` on commit bf5b064 (schematic, 33 CPU s), whose detector and pump cells are those of the runs at -40 and 125 C.

## 13. Area

The drawn cell div23_cml is 150.72 by 37.55 um, 5659.5 um2, the bounding box of build/layout/div23_cml.gds made by `make extracted` (layout/div23_cml.py) on commit fce6552. Every other block is an estimate from its schematic by `python3 benches/area.py --drawn div23_cml=5659.5` (commit dd18ef6), which sums the footprints of the devices in cells/*.spice and multiplies them by a layout factor. The footprints are those of the kit's own PCells and cells, measured from their bounding boxes, and are listed below.

| Device | Footprint |
|---|---|
| sg13_lv_nmos | (ng L + 0.36 um (ng + 1)) by (W/ng + 0.36 um), W the total width, times m |
| sg13_lv_pmos | as the nmos, with 0.62 um of n-well added in each direction in place of the endcaps |
| npn13G2 | 6.70 um plus 1.85 um for each emitter after the first, by 7.11 um, substrate ring included |
| cap_cmim | (W + 1.2 um) by (L + 1.2 um), times m |
| rppd, rhigh | (W + 0.4 um) by (L + 1.22 um), both heads included, bends not counted |
| Kit standard cells | their LEF size |
| Coil | assumed octagon of two 10 um turns at 2.1 um spacing, outer diameter 161 um for 1 nH by the current-sheet expression of "Simple Accurate Expressions for Planar Spiral Inductances" (octagon coefficients), in a 25 um clear ring, 211 um square |

The layout factor is 2.8 on the MOS, HBT, resistor and standard-cell area and 1.1 on the MIM. The factor of 2.8 is the drawn div23_cml's area, less its 348 um2 of MIM at 1.1, over the 1867 um2 of its schematic's other devices (2.83, rounded down). The estimate gives that cell 5609 um2 against 5659.5 um2 drawn, which only shows the fit, since the factor comes from the same cell. MIM arrays abut at their enclosure and are wired over, so they get 1.1. The sum of the blocks leaves out the wiring between blocks and any floorplan, and the coil's footprint is an assumption, since the pi model gives no dimensions.

The areas are listed below. The logic's row is the standard-cell area area_um2 of the flow bench in the whole CI run of commit ec8f57d (routed layout, every flow row met), and its die is 361,616 um2 (the flow's floorplan metric), which the sum of the analog blocks leaves out.

| Block | Placed | Area each (um2) | Area placed (um2) | Basis |
|---|---|---|---|---|
| div23_cml | 2 | 5659.5 | 11319 | drawn, bounding box |
| bias | 1 | 8929 | 8929 | estimate, 4233 um2 of devices, 1719 of them MIM |
| pfd | 1 | 628 | 628 | estimate, 224 um2 of devices, 198 of them kit standard cells |
| cpump | 1 | 117339 | 117339 | estimate, 95098 um2 of devices, 87610 of them MIM (the gate-line filters' 110 pF) |
| lpf | 1 | 116912 | 116912 | estimate, 106180 um2 of devices, 106112 of them MIM (147.7 pF) |
| vco | 1 | 62772 | 62772 | estimate, 52474 um2 of devices, 49502 of them MIM |
| coil | 1 | 44611 | 44611 | assumed footprint, above |
| vco_buf | 1 | 5914 | 5914 | estimate, 3884 um2 of devices, 2918 of them MIM |
| cml2cmos | 2 | 546 | 1092 | estimate, 195 um2 of devices |
| cmos2cml | 4 | 98 | 392 | estimate, 35 um2 of devices |
| div23_cmos | 2 | 314 | 628 | estimate, 112 um2 of devices |
| obuf | 1 | 2008 | 2008 | estimate, 999 um2 of devices, 464 of them MIM |
| mmd, own devices | 1 | 1013 | 1013 | estimate, 743 um2 of devices, 627 of them MIM |
| Analog blocks in all | | | 373558 | drawn and estimates |
| Logic (rtl/clkgen_ctrl.sv) | 1 | 166613 | 166613 | routed standard cells of the flow bench, die 361,616 um2 |

The MIM of the loop filter and of the pump's gate-line filters takes 0.21 mm2 of the 0.37 mm2, and the oscillator's MIM and the coil most of the rest.

## 14. Sign-off results

The main sign-off rows of the last whole run at the corners of section 3 are listed below. The sources are those of the sections above. Jitter is a model estimate.

<!-- results_table.py: begin -->

The table below is generated by benches/results_table.py from the values files of the whole sign-off run of commit ec8f57d (.ci/run on a clean clone on 8 cores, not pinned, with ../shared beside it, CI=true and an empty HOME), whose copies are kept in doc/results/ (clkgen-values.csv and div23_cml-values.csv).

| Figure | Source | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Lowest and highest frequency of the band set (GHz) | model bench (transistors) | 2.732, 3.265 | 2.613, 3.128 | 2.870, 3.421 | at most 2.90, at least 3.04 |
| Least band overlap inside the range (MHz) | model bench (transistors) | 43.8 | 40.7 | 30.0 | at least 0 |
| Phase margin, worst band (deg) | model | 62.7 | 61.6 | 61.3 | at least 50 |
| Integrated jitter, 10 kHz to 30 MHz (ps) | model, estimate | 0.77 | 0.79 | 0.77 | at most 1.5 |
| Reference spur (dBc) | model with the pump's locked current and the measured oscillator gain | -69.6 | -72.7 | -66.1 | at most -45 |
| Worst fractional spur (dBc) | model with the measured pump curve | -54.1 | -57.7 | -57.0 | at most -40 |
| Lock from reset, band search included (us) | RTL under cocotb with the fitted model | 28.5 | 28.5 | 30.5 | at most 40 |
| Pump mismatch, untrimmed / worst of 20 seeds (%) | pump bench (transistors) | 0.06 / 1.05 | 0.06 / 0.82 | 0.10 / 1.22 | at most 3 |
| Divider cycles off the commanded ratio, of 98 | divider bench, extracted divider | 0 | 0 | 0 | 0 |
| Settled frequency error, closed loop (ppm) | loop bench, settling run | 2.24 | 2.18 | 1.32 | at most 10 |
| Divider cycles off the commanded ratio in lock | loop bench, all transistors, extracted divider | 0 | 0 | 0 | 0 |
| Pump correction opposes a phase offset (1 = right sign) | loop bench, ten-cycle run at +400 ps, all transistors, extracted divider | 1 | 1 | 1 | 1 |
| Start of the settling run behind lock (ps) | loop bench, settling run | 1063 | 1051 | 1063 | at least 950 |
| Model against transistors, response to the start (%) | loop bench and model | 2.8 | 2.2 | 4.9 | at most 20 |
| Power of the locked loop (mW) | loop bench, all transistors, extracted divider | 22.12 |  |  | at most 90 |
| Spread spectrum at 0.5 %: peak reduction, 100 kHz RBW (dB) | model | 19.2 | 19.2 | 19.2 | at least 10 |
| Spread spectrum at 0.5 %: vctrl over a profile after a full temperature swing (V) | model, words that the registers accept | 0.398 to 0.736 | 0.407 to 0.712 | 0.388 to 0.730 | 0.30 to 0.85 |
| CML divider cell alone at 3.5 GHz, count errors / delay (ps) | div23_cell bench, extracted | 0 / 42.9 | 0 / 53.1 | 0 / 37.1 | 0 / at most 140 |
| HK-MASH period, 8 bits, one-LSB input | mash bench (model) | 14,457,349 |  |  | 14,457,349 |
| RTL words that differ from the model, modes 0 / 1 / 2 / 3 | mash bench (Icarus against the model) | 0 / 0 / 0 / 0 |  |  | 0 each |
| Logic bench failures / unknown outputs after reset | logic bench (Icarus under cocotb) | 0 / 0 |  |  | 0 / 0 |
| Logic routed: setup slack at slow, hold slack at fast (ns), violations | flow bench (OpenROAD, routed layout) | 0.245, 0.094, 0 |  |  | at least 0, 0 |

<!-- results_table.py: end -->
