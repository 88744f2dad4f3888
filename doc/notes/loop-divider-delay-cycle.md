# Loop bench: the printed divider delay was one oscillator cycle short

The loop bench's divider run printed a divider delay of 6 ps at tt and 121 ps at slow against 269 ps at fast, although the cml2cmos bench alone gives 266 ps at tt and 358 ps at slow. The bench took each divider edge's delay from the last oscillator edge before it, so a delay longer than one oscillator period (337 ps at tt) lost a whole cycle.

A copy of the tt divider deck of the whole run of 9e14813 was rerun with the first cell's stretched output (xmmd.dvp, xmmd.dvn) saved (ngspice, tt, 360 CPU s). Each divider edge followed the stretched output's edge by 274 ps, and that edge followed the last oscillator edge by 68 ps, so the whole delay is 342 ps, one period more than the 6 ps printed. Slow fits the same pattern (121 + 337 = 458 ps against 358 ps in cml2cmos alone).

No figure of the bench depended on the whole delay. The settling run's phase-domain divider adds the delay to the initial phase and subtracts it again in its comparator, so the two cancel, and the runs on transistors place their reference edges from the divider edges as simulated. The edge counts only need a bound between two oscillator edges.

The fix saves the stretched output in the decks on transistors and traces each divider edge through it (chain_delay in benches/loop_measure.py, tested with delays shorter and longer than one period). The note line now prints both the whole delay and the edge's place after the last oscillator edge.
