# Loop bench: zero-charge sweep stopped with timestep too small

With the pump whose gate lines are filtered at 11 kHz, the loop bench at tt stopped in its zero-charge sweep at 1.0 ns lead: "Timestep too small; time = 3.31075e-08 ... trouble with node en_pfd". The time is that of the copied divider's falling edge. The same deck with the pump before that filter ran through, and so did the filtered pump's sweeps at slow and fast.

The stop did not move with the largest step (50, 100 or 200 ps), with the pump and detector lines swapped in the deck, or with the detector and pump on their own supply or on vdd. A first step of 1 ps in place of 10 ps ran the deck through. The cause is not found beyond this.

The detector and pump decks (the sweep and the sign runs) now start with a 1 ps step. On the pump before the filter, the 1.0 ns sweep at tt gave -7.362 fC a cycle at 0.9487 ns with either first step, in 34 and 35 CPU s.
