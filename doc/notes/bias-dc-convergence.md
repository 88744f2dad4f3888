# Bias: DC solution at ss and -40 C

## Failure

At the slow-cold crossing (ss, wcs, 1.14 V and 1.425 V, -40 C) the operating point of the bias bench needed source stepping, and the DC sweep of the compliance instance stopped at its first point. ngspice reported that the temperature limiting function of the npn13G2 model had received NaN. This was seen in a copy of the bias deck with the temperature set to -40 C in the run folder (schematic).

## Cause

The self-heating node of the VBIC model diverged while Newton iterated through states with large trial currents in the diode-connected HBTs.

## Fix

The four HBTs of the bias cell run with selft=0. At 4 to 5 uA they dissipate under 5 uW, which heats them by less than 0.1 K, so the figures do not move. The DC sweep now completes at every corner and crossing.
