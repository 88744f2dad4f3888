# Loop bench: settling run stopped with timestep too small

With the largest time step of the settling run raised from 200 ps to 500 ps to save points, the run at tt stopped at 1.907 us with "Timestep too small", on a divider edge, with no cause recorded. The same deck with 200 ps ran through that time and, earlier, through 7.5 us. The largest step stays at 200 ps, which leaves about 160 points a reference cycle, most of them at the detector, pump and divider edges.
