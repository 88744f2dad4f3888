# Loop bench: one Icarus instance a deck

A deck with two d_cosim instances on simulation="ivlng" (the modulator and a separate divider count) stopped with "This VVP simulation has already run and can not be reused" and a segmentation fault. Icarus runs as one library inside ngspice and cannot hold two simulations. The phase-domain divider count is therefore written as benches/loop_cosim.sv, which holds the modulator wrapper and the count in one module with one input vector and one output vector. The behavioural loop then ran to lock with the one instance.
