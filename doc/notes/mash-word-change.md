# HK-MASH word change, restart and zero clear

hk_mash takes its word at every div edge. The word reaches it from a div-domain register that the reference domain loads by a toggle handshake in clkgen_ctrl, so the inputs move only at div edges and never while a stage reads them. The table below gives what each kind of input change does.

| Change | Stages and cancellation delays | Ratio register |
|---|---|---|
| frac | run on, the new word enters stage 1 one edge later | runs on |
| frac to zero, any mode | cleared, with the dither's seed reloaded, on the edge after the zero is taken | runs on, then n_int |
| n_int | run on | takes the new n_int one edge after the word register |
| mode, first edge after reset | cleared, with the dither's seed reloaded, on that edge | runs on |

A restart therefore never drives the divider at 16. After reset the first edge still gives 16, because n_int is not known before it, and the sequencer holds the modulator in reset (ratio 16) only while the loop is open for the band search.

The stage state holds v in 19 bits (M = 2^16, three extra bits). Stage 1 stays below 2M for any word up to M - a1 - 1, because v1 = x + e1 + a1 y1 with e1 < M. Stages 2 and 3 have no such bound, since their input is the previous stage's error and can sit above M - a_i. The mash bench measures the largest state of every stage over 200,000 random words (one a div edge), 20 changes to zero made when stage 1 is about to hold one of its top a1 states (one of them held for 40,000 edges), 2,000 runs of zero at random edges, 60,000 edges of n_int and mode changes, and frac 12345 then 100,000 edges of zero in each mode. The model gives 24.99 % of the range (1.999 M), checked bit-exact against the RTL on the same words. The row mash_state_bound allows 50 % (4 M), twice the largest state found. A frozen stage 1 passes that bound well inside the 40,000-edge hold.
