# Output buffer: current when off

## Failure

With en low the buffer drew 392 to 475 uA from vdd at the typical corner. This was seen in the off-state operating point of the obuf bench (schematic).

## Cause

The off state forced both self-biased inverters to the same level, so the cross-coupled keepers on the next stage fought the inverters. Pulling cp high while the self-biased inverter still had its nmos on added a second path.

## Fix

The self-biased inverters got a footer as well as a header, and the off state is set at their outputs, opposite on the two sides. The keepers were later removed. The off current is now 0.09 uA at the typical corner and 14 uA at the fast-hot crossing (leakage).
