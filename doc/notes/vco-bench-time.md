# Oscillator bench: CPU time with the bias cell

The first full run of the vco bench at the typical corner took 380 s of CPU, over the five minutes set for one corner. The bias cell roughly doubles the cost of each time point (2 s against 1 s for a 5 ns transient), and the run held 170 transients. Each transient now lasts 4.5 ns and is measured after 2 ns (frequencies within 0.25 MHz of the 5 ns runs), and the temperature extremes cover only the bands within 35 MHz of the output range at four vtune values. The typical corner then took 280 s. The bench now also runs the phase noise estimate of benches/vco_noise.py at the highest and lowest band used (about 62 s of CPU each) and the vtune load (below 1 s). It took 423 s of CPU at tt, 503 s at slow and 410 s at fast, so the bench has 30 minutes.
