# Loop bench: phase-domain divider edge stepped over

In the first settling runs the quantization-corrected detector error jumped by about 40 ps from one divider cycle to the next, which gave a lock figure of a few ppm from noise alone. The divider edge came from a comparator on the oscillator phase that switched within 0.02 of a cycle (7 ps), so trap stepped across it in one 50 to 60 ps step and the kit inverter's output rang to 1.3 V. The comparator now switches over a tenth of a cycle into an RC of 20 ps, the edge takes 15 to 20 ps steps with no overshoot, and the cycle-to-cycle spread of the corrected error fell to 4 ps (stand-in detector and pump, tt). The RC was later replaced by a capacitor charged through a limited current, which ramps both edges at 10 V/ns (loop-fast-settle-timestep.md).
