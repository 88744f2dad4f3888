# HK-MASH stage state width

The first form of the model kept each stage's error in Width bits with a one-bit carry, as a plain accumulator does. A later stage's input is the previous stage's error, which can exceed M - a_i, so v_i = x_i + e_i + a_i y_i can pass 2M and the one-bit quantiser then leaves e_i above M. With the register wrapping at M, the 8-bit modulator with a one-LSB word never returned to its state after step 5,000 within 30,000,000 steps, where the stage equations predict a period of 251 x 241 x 239 (model runs in the scratch folder, both ways of wrapping).

The exact equations give 14,457,349. A scratch sweep of the same equations found v up to 2.35M in the second stage and 4.90M in the third over the full period of every 8-bit word, and up to 2.002M at 16 bits over the first 200,000 steps of every word. The stage registers of hk_efm.sv therefore hold v in Width + 3 bits, and model/mash.py raises an error wherever v would leave that range, so a wrap can never pass unseen as a match.
