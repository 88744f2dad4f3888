# Oscillator noise bench: drifting timeline, noise tables and flicker weighting

The first impulse sensitivity function from 32 charge kicks of 4 fC, one every 8 cycles and each a thirty-second of a cycle later than the one before, was far from the expected shape, with a peak of 3.2e12 rad/C near the falling zero crossing against about 3e11 rad/C elsewhere (band 7, vtune 0.6 V, tt, schematic). The crossings of the kick run, fitted with one period, drifted by up to 60 fs a half cycle in the first 30 ns, so the period was still moving by about 4e-4 after the 3.5 ns settling, and each kick's step took up the drift since the one before. With the kick phases in order, that drift bent the function smoothly over the cycle. The node that settles this slowly was not isolated. The fit now carries one offset for each stretch between kicks and a common fifth-order polynomial timeline, the kicks visit the phases in bit-reversed order so that what remains of the drift scatters, and the kicks are 16 fC. The same run then gives a function between +3.2e11 and -3.7e11 rad/C, crossing zero near 0.28 and 0.74 of the cycle.

Two faults of the tables stopped the first runs. ngspice makes only one plot for a .noise run of one frequency and two for a sweep, so plot names counted from the start pointed at the wrong plot; every run now starts after `destroy all` and reads noise1. The kit's rppd model names some noise vectors with spaces ("nr1_body 1/f noise"), so the header of a wrdata file cannot be split on white space; it is split before each known vector prefix. At slow, the operating points of the held bias points print "singular matrix" warnings at an rppd internal node and at vg1 before dynamic gmin stepping converges, and the bench first stopped on that word. It now stops on the errors that void a run (error, aborted, time step too small, unknown command or parameter), as the tuning runs do.

Flicker at the offset weighted by the rms of the ISF-weighted transfer gave the core pair -109.8 dBc/Hz at 1 MHz and the tail -121.7 dBc/Hz, which overstates the upconversion because the transfer changes sign over the cycle. For the core pair, the tail and the base bias, a probe current source at the device's node now gives the signed transfer at 1 MHz at each of the 32 bias points, and the flicker power is scaled by the squared cycle mean over the mean square. The switching instants are sampled coarsely, so the share is the largest of the whole set and its two interleaved halves. The same run then gives -155.1 dBc/Hz for the core pair and -156.0 dBc/Hz for the tail at 1 MHz. The other groups keep the rms weighting, an upper bound.
