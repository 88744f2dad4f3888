# Divider: operating point of the latch chain

The first transient of the whole divider stopped before it started: ngspice found no operating point, and both gmin and source stepping failed (`Transient op failed, timestep too small`, scratch run of a static-ratio deck at tt). The chain holds fifteen bistable CML latches and ten CMOS ones, so the Newton start from zero has many equally valid states to fall between.

The divider testbench now ramps vcc, vdd and the bias current from zero over 1 ns. The operating point is then the unpowered circuit, which always converges, and each latch settles into a valid state while the supplies rise. The tail gates of the CML cells hold about 5 pF, and the 50 uA reference alone needs 40 ns to charge them, during which the divider miscounts. The testbench therefore presets the bias nodes of mmd with `.ic` at their tt values, and the three warm-up cycles absorb the small error at the other corners.
