# Modulator: zero word in the conventional and dithered modes

A zero word now clears the three stages and the cancellation delays, and reloads the dither LFSR's seed, on the edge after the word register takes it, in every mode. Until then only HK mode did so. The ratio register runs on, so the edge of the clear still carries the last output of the old word, and from the next edge the ratio is exactly n_int. A later nonzero word then starts as it does from reset.

## Failing case

In mode 1 or 2, frac 12345 for 1000 edges and then frac 0 left the stages running. The model with the zero clear switched off, which is the old form in both modes, shows the cause: at a zero word stage 1 keeps its stored error (24232 in mode 1) for good, and stages 2 and 3 go on integrating it. Over the 100,000 edges of zero the ratio ran from n_int - 3 to n_int + 3, changed on 97 % of edges and differed from n_int on about 73 % of them, with a mean of n_int. HK mode held n_int in the same case.

## Change

In rtl/hk_mash.sv the clear no longer needs the registered HK flag, and the dither's seed select takes the clear instead of the restart. The dither was already off at a zero word (2 frac - 1 would be negative), so the reload changes only what follows the zero. No register is added, the clear loses one AND term, and the seed select moves to a net that exists already. A generic Yosys 0.69 synthesis of hk_mash alone (synth -flatten, then abc to simple two-input gates and muxes, no Liberty) gave 121 flip-flops in both forms and 761 gates on commit 54ed28d against 763 on commit 3f07986. The flow was not run for this change, so no figure in um2 covers it. model/mash.py's Registers makes the same change, and zero_clear=False still gives the form without any zero clear.

## Checks

The mash bench runs frac 12345 for 1000 edges and then 100,000 edges of frac 0 in each of the four modes at n_int 23. It counts the RTL ratios other than n_int from the second edge after the word register takes the zero, and prints the count as zero_word_off_ratios. The same runs are compared with the model and add to the mismatch figure of their mode.

The table below gives the hold runs of benches/mash.py alone (compile_tb, run_trace and ratios_off of commit 3f07986, Icarus, 99,998 edges a mode) on rtl/hk_mash.sv of commit 54ed28d and of commit 3f07986.

| Mode | Ratios off n_int, 54ed28d | Ratios off n_int, 3f07986 |
|---|---|---|
| 0, HK | 0 | 0 |
| 1, conventional | 73,530 | 0 |
| 2, dithered | 73,172 | 0 |
| 3, integer | 0 | 0 |

`signoff sim signoff/clkgen.toml mash --corner tt -j 1 --out build/mash` on commit 3f07986 printed zero_word_off_ratios = 0, no RTL mismatch in any mode and a largest stage state of 24.99 %, with every mash row met. It took 73.7 CPU s. Run directly (`python3 benches/mash.py`), the bench took 62.8 CPU s on commit 54ed28d and 78.3 CPU s on commit 3f07986, and the pfd bench at tt took 29.8 CPU s on the same machine, so the bench grew from 2.1 to about 2.6 such units. The four hold runs alone took about 6.7 CPU s.

The logic bench's frac_to_zero case now locks at 24 + 3000 in modes 0, 1 and 2 (frac_to_zero, frac_to_zero_conventional, frac_to_zero_dithered), writes frac 12345 for 1000 divider cycles and then frac 0, and checks that every ratio from 0.5 us after the write is 24. With rtl/hk_mash.sv of 54ed28d and the cases of 2b0a370, the conventional and dithered cases failed with ratios from 21 to 27 over 2439 cycles, and on commit 2b0a370 all three passed with 2440 cycles at 24. The six modulator cases of the logic bench (with reset_outputs, word_change and mode_and_int_change) took 13.5 CPU s.

tests/test_mash.py holds the model's case in modes 0 to 2, the old form's wandering ratio in modes 1 and 2, the dither's restart after a zero run, and the bench's count of ratios off n_int.
