# Divider bench: start-up stop at the fast-hot crossing

## Failure

At the fast-hot crossing (ff, bcs, 1.14 V and 1.425 V, 125 C) the divider bench stopped at 1.075 ns with "Timestep too small ... trouble with xdut.x1.xqa2", during the 1 ns supply ramp and before the first divider edge. No figure was printed, so every divider row went unmeasured there. The run was `make crossings` on commit 72642cb (build/crossings/divider-ff_hot), schematic with the extracted div23_cml.

## What was tried

Copies of the deck that signoff wrote for the crossing, cut to 8 ns, were run by hand with ngspice on one core, changing one thing each. The unchanged copy stopped at the same time and device. Every one of the changes below ran through to 8 ns.

| Change | Result |
|---|---|
| none | stop at 1.075 ns, xdut.x1.xqa2 |
| `.ic` of the bias nodes removed | ran to 8 ns |
| supplies and bias ramped over 3 ns in place of 1 ns | ran to 8 ns |
| 27 C in place of 125 C | ran to 8 ns |
| hbt_typ in place of hbt_bcs | ran to 8 ns |
| mos_tt in place of mos_ff | ran to 8 ns |
| vdd 1.26 V and vcc 1.575 V | ran to 8 ns |
| reltol at its default of 1e-3 in place of the deck's 3e-3 | ran to 8 ns |

The whole deck with reltol at 1e-3 and nothing else changed then ran to 702 ns at the crossing (1381 CPU s) and met every divider row: 0 of 98 cycles off the commanded ratio, mean duty 56.17 %, least duty 35.49 %, greatest 66.80 %, power 5.578 mW.

## Cause

The stop is the solver's and not the divider's. The same circuit solved with the tighter tolerance starts and divides correctly at the crossing. Why the deck's relaxed tolerance stalls at this one point of the ramp is not found, since each of the seven single changes above, most of which leave the tolerance alone, also removed the stall. It is the start-up fragility that the divider bench already shows at the fast corner under small changes of its time step.

## Not mended

Running the CI deck at reltol 1e-3 would cost it about a third more CPU at every corner, against a whole run that is already over its budget, and a mend of the deck needs its reruns at tt, slow and fast (about 1000 CPU s each). The case stands in signoff/pending.
