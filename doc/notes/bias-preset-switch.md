# Bias: vmid preset at the slow-cold crossing

## Failure

vmid_settle_us, the time to preset 120 pF from 0 V to within 5 mV of vmid, is 1.34 us at the slow-cold crossing (ss, wcs, 1.14 V and 1.425 V, -40 C), against a target of 1 us. It is 0.10 to 0.34 us at the three corners and 0.10 us at the fast-hot crossing. This is from the bias bench (schematic) with the switch sized like the pump's preset switch (nmos 10 um, pmos 20 um, L = 0.13 um), run at -40 C from a copy of the deck in the run folder. With the earlier pump switch (2 um and 4 um) the same bench gave 1.15 us at the typical corner and 1.95 us at the slow corner.

## Cause

The vmid buffer returns to within 5 mV in under 0.1 us. The time is set by the switch. At 0.6 V on a 1.14 V supply both of its devices are near threshold, worst of all at ss and -40 C.

## Fix

Not fixed in the bias cell. A switch of nmos 20 um and pmos 40 um gives 0.68 us at the slow-cold crossing (0.08 us at the typical corner). The preset switch belongs to the pump. A preset at vcp also charges C2 of the filter through R2 (1.1 us), which no switch shortens.

The pump's preset switch was then widened to nmos 20 um and pmos 40 um, and the bias bench's copy of it with it. The slow-cold figure of 0.68 us above is from the bias bench with that switch; the bench has not been rerun at that crossing since the change was made in the cell.
