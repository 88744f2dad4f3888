# Modulator: the dithered mode

mash_mode 2 is a conventional MASH 1-1-1 with a pseudo-random dither of one LSB peak to peak and zero mean. Its frac counts 65536ths, as in the conventional mode. The register block takes it as it takes mode 1, with the same busy refusals.

## Design

The three stages of rtl/hk_mash.sv now run at a modulus of 2^17 with 20-bit state registers. In mode 2 the first stage takes 2 frac + d, where d is +1 or -1 from bit 0 of a 23-bit LFSR (x^23 + x^18 + 1, seed 0x5D3A96) clocked on div_clk. The other modes take 2 frac and 2 a_i, which doubles every state and leaves every output bit as it was, so the HK and conventional sequences are unchanged. The LFSR reloads its seed whenever the stages clear (the first edge after reset, a change of mode, and the edge after a zero word is taken), so each start gives the same sequence. A change of frac alone is taken without a restart, and the dither runs on. A zero word takes no dither, because 2 frac - 1 would be negative at frac 0, and the ratio then holds n_int.

## Why this dither

A 0/1 dither on the 16-bit word adds half an LSB to the mean, 7.6e-6 of the ratio, or about 950 Hz at the output. The +1/-1 dither on one extra fractional bit has the same one-LSB step from its low to its high value and no mean. The m-sequence holds one more one than zero in each period of 8,388,607 edges, which leaves a mean of 1.2e-7 of a 17-bit LSB. That period is 67 ms at 125 MHz, so the LFSR's own lines lie 15 Hz apart, far below any offset that the loop model resolves.

A dither shaped by 1 - z^-1 on the 16-bit word would also have zero mean, without the extra bit, and would add far less noise in band. It would leave the first stage's error the undithered ramp plus one bit, though, so it was not taken. It was not built or run.

## Cost

The dither reaches the divider unshaped, so its white frequency error of 2^-17 rms becomes phase noise that rises 20 dB a decade towards the carrier, near -121 dBc/Hz at 100 kHz before the loop. The stages' adders are one bit longer; the flow of the logic is not built, so no timing figure covers them yet. The figures of the four variants through the loop fitted at tt are in the datasheet, section 9.

## Checks

The mash bench compares the RTL with model/mash.py in mode 2 from reset for nine words (one LSB above and below an integer, zero, a half, a fifth, four fifths and three random words, 100,000 edges each) and over 80,000 edges of random words every edge, runs of zero, and changes of mode and n_int that restart the dither. In `signoff sim signoff/clkgen.toml mash --out build/dither-mash` on commit 078cb17 (model and RTL), no word differed (row mash_match_dithered), and the model's mean of the dithered sequence over 2^20 edges equalled each nonzero word to its resolution of 1/16 LSB. The bench took 207 CPU s.

The logic bench's registers case now expects mode 2 to be taken, and its case of mode and n_int changes in lock switches to mode 2 and checks that the mean ratio follows the word. `python3 benches/logic.py` on commit 0ffec14 made 529 checks with no failure in 503 CPU s, three times which is 25.2 minutes, so the bench's minutes went from 25 to 30.
