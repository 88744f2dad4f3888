# Loop bench: the divider applies each word one cycle later

The first ten-cycle run on transistors (tt, band 7, pump off) counted 16, 23, 23, 23, 23, 26, 21 oscillator cycles where the word log gave 23, 23, 23, 23, 26, 21, 26 for the same divider edges, so every cycle disagreed with the rule that an edge's word sets the cycle it starts. The mmd re-latches each program bit while that cell's modulus output is low, so a word that arrives after div edge k is taken for the cycle from edge k+1 to k+2. The counts match the log exactly with that latency of one cycle. The measurement now assigns the word of edge k to the cycle that begins at edge k+1, and the phase-domain divider of the settling run holds each word for one edge in the same way, so both loops see the same sequence.
