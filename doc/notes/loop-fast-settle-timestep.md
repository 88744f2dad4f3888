# Loop bench: settling run at the fast corner stops at 1.99 us

In the first whole sign-off run the settling run at the fast corner (band 12, Kvco 136 MHz/V, divider delay 276 ps) stopped at 1.987 us with "Timestep too small", naming the node xbias.enb. That node holds 11 uV through 580 Ohm while the bias is on, and ngspice names it only because it is the first node in its own order that has not converged. Moving the bias instance in the deck, or running gear, passes that point (review runs of the same deck). The stop falls on the step into the behavioural divider edge, a tanh comparator whose output fed a kit inverter and, through it, an adc_bridge with in_low equal to in_high. The earlier reading of this note, a floating enable node in the bias cell, was wrong, and the bias cell needs no change.

The comparator now charges a 10 fF capacitor through a limited current of 100 uA, so both divider edges ramp at 10 V/ns whatever the step of the cycle count, the bridges have 10 % of vdd between their thresholds, and loop_cosim keeps the last known level of div (loop-cosim-edges.md).

With that edge the settling run at fast (band 13) stopped again, at 1.051 us, with "Timestep too small" naming en_pfd, another node that does not switch there. The time step had grown to 170 ps during the up pulse, and the next step crossed the comparator's turn, which took a tenth of an oscillator cycle (34 ps). The same deck with the turn spread over half a cycle ran through to 1.2 us (trial deck, fast), and the comparator now turns over half a cycle.
