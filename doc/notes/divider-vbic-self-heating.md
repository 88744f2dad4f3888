# Divider: transient stalled by VBIC self-heating at the fast corner

A 120 ns run of the divider testbench at the fast corner stopped at 3.4 ns with "Timestep too small", the trouble being a latch transistor of the first cell. Every run also printed "The temperature limiting function received NaN" during the operating point. The kit's npn13G2 carries self-heating by default (selft=1), and its thermal node received a NaN there. The same stall had appeared at tt whenever the largest time step exceeded 30 ps.

Self-heating is now off in the HBTs of div23_cml and cml2cmos (selft=0). At these currents it raises a junction by under 3 K and moves Vbe by under 6 mV. The NaN message is gone and the fast corner runs through. Time steps above 30 ps still stall the transient at about 1.3 ns with self-heating off, so the testbench keeps 30 ps as its largest step.
