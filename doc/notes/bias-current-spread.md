# Bias: output currents against their nominal values

## Failure

At the fast corner ib_vco is 111 uA and ib_cp 22.4 uA, 11 % and 12.5 % above nominal. At the slow corner the currents are 8 to 9 % below. The compliance figure ib_error_pct stays within 6 %. This is from the bias bench at each corner (schematic).

## Cause

Each current is a bandgap voltage over rppd, so it moves inversely with the rppd sheet resistance, which the kit's bcs and wcs sections move by about 10 %. Over temperature the current is flat within 0.3 % at the typical corner.

## Fix

None in the bias cell. The swings of the CML blocks (current times rppd) and the pump current against R2 of the filter follow the same sheet resistance, so they hold. A consumer that needs an absolute current must take the spread into account.
