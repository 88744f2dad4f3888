# HK-MASH state bound: change to zero applied one edge late

The first form of the mash bench's change-to-zero case watched stage 1 after each edge and switched the word to zero once stage 1 held one of its top a1 states below M. It printed a largest stage state of 24.99 % of the 19-bit range, and the same case run through the model with the zero clear switched off printed 24.96 %, so the row could not see the frozen stage that it exists to catch. A zero word taken at edge k reaches stage 1 only at edge k + 1, and by then stage 1 had already moved on with the previous word. The case now predicts stage 1's state after the next edge from the registers and the word already held, and switches to zero before that edge. With the clear switched off the model then freezes stage 1 at the chosen state, stage 2 grows by v1 + a2 - M every edge, and the largest state reaches about 1.7 x 10^6 % over the 40,000-edge hold. With the clear in place the bench prints 24.99 %. test_state_max_catches_a_frozen_stage holds both runs.
