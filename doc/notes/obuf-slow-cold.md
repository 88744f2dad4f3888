# Output buffer: gain at ss and -40 C

## Failure

The first buffers had one CML stage and then a self-biased inverter chain with cross-coupled keepers and an enable NAND. At the typical corner the NAND's series nmos gave 54.6 % duty. After the NAND was replaced, the buffer did not toggle at all with the least input (0.25 V peak to peak a side) at the slow corner and at the slow-cold crossing, where the keepers held their state. These were seen in the obuf bench at the typical and slow corners and in a copy of the deck at -40 C in the run folder (schematic).

## Cause

In this kit an inverter has a fanout-of-4 delay near 75 ps at tt and 105 ps at ss. Biased at vdd/2 at ss and -40 C, where both devices sit near threshold, it has a gain near 1 at 3 GHz, so a chain fed with 0.3 V of swing does not regenerate and the keepers win.

## Fix

A second CML stage (0.75 mA into 1 kOhm) gives the first inverter about 0.6 V of swing, the chain after it has a fanout of 2, and the keepers and the NAND are gone. The enable acts on the bias diode, a header and footer of the self-biased inverters and a pull-down on their output. The duty cycle now lies between 46.7 % (slow-cold crossing, least input, 3.04 GHz) and 52.5 % at every corner and crossing.
