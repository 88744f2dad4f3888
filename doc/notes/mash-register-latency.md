# HK-MASH register latency in the model

register_words in model/mash.py first placed the modulator output one div edge early, taking the ratio after edge j as n_int + y[j - 3]. The d_cosim check deck (hk_mash in ngspice, div at 8 ns, word 13104) and a plain Icarus run of hk_mash.sv both gave the first 24 on the seventh edge after reset release, where the model had it on the sixth. The RTL was right (stage 3 runs two cycles behind stage 1, and the cancellation and the ratio register add two more), so the index in the model was fixed to n_int + y[j - 4]. test_register_words_latency holds the sequence of that run.
