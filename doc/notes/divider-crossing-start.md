# Divider bench: start-up stop from the bias preset

## Failure

At the fast-hot crossing (ff, bcs, 1.14 V and 1.425 V, 125 C) the divider bench stopped at 1.075 ns with "Timestep too small ... trouble with xdut.x1.xqa2", during the 1 ns supply ramp (`make crossings` on commit 72642cb). The same deck at reltol 1e-3 in place of 3e-3 ran through and met every row (1381 CPU s). Seven other single changes each removed the stop as well, among them dropping the deck's `.ic` preset of the bias nodes at their tt values (ib, vck, vref, vbp and pc). At the fast corner the deck had stopped in the same device under a 60 ps step cap and under `tran 29p` (doc/notes/divider-bench-cpu.md).

## What the runs show

Copies of the deck that `signoff sim` wrote for ss_rc_fast on commit 916ef9e were set to each corner's model sections, temperature and supplies, cut to 8 ns, and run by hand with ngspice on one core. The unchanged copy at ff_hot stopped at 1.075 ns in xdut.x1.xqa2, as the bench had.

With the second cell's instance placed ahead of the first in mmd, the stop came at the same 1.075 ns and named xdut.x2.xqa2. A tt copy under a 60 ps cap did the same at 1.85 ns. xqa2 is the first HBT of a cell in ngspice's order, so the name marks the first device that did not converge and not the one at fault.

Each preset was then run at tt, slow, fast and the four crossings, with the first cell's tails at the unit and at 1.25 times the unit, and at three step settings (`tran 30p` as committed, `tran 29p`, and 30 ps with a 60 ps cap). The table below counts the 8 ns starts that stopped.

| Nodes preset | Starts | Stopped |
|---|---|---|
| ib, vck, vref, vbp and pc (as committed before) | 42 | 9 |
| the same, with the clock started 1 ns late | 42 | 6 |
| ib and vck (first cell's tails at 1.25 times only) | 21 | 4 |
| ib with vref, vbp and pc, each and all together (29 ps and the 60 ps cap only) | 112 | 1 |
| ib alone | 42 | 0 |

All 20 stops named xdut.x1.xqa2. The stops follow the preset of vck, the gate bias of every clock switch, more than any other. With vck at 0.909 V at time 0 the switches are on under tails whose gate line ib is preset too, while vcc is still 0 and the latches have no supply. Where in that state the solver fails is not found. The clock is not the trigger, since starting it after the ramp left six of the nine stops.

## Mend

The bench now presets only the tail gate lines ib and ibt (the first cell's own tail line, doc/notes/divider-crossing-reference.md), which are at rest with the supplies off. vck, vref, vbp and pc come up from their own mirrors. vck then charges its gate resistors and coupling capacitors from its 50 uA copy, so the second div edge comes 8 to 31 ns later than with the old preset (31 ns at slow). The run therefore ends at 734 ns in place of 702 ns, and the last compared cycle closes by 731 ns at every corner. The power window stays at 100 to 700 ns.

With this preset the whole bench ran through and met every row at tt, slow, fast and the four crossings, ff_hot included (datasheet crossings section 3, commits ffaade9 and f2e72b1).

The longer run costs CPU. At tt the new deck took 344.1 CPU s, and 367.8 s in a second run of the same simulation that differed only in its printed digits, where a copy of that deck with the old reference, tails, preset and length took 328.2 s (ngspice by hand on one core, build/base/tt). The 32 ns added to a 702 ns run account for 4.6 %. Dropping two of the three warm-up cycles at 24 would give back 13.7 ns, since the chain no longer starts from bias values of another corner, but it was not tried.

## The fast corner's step settings

The whole deck at fast with `tran 29p` ran through and met every row (0 of 98 cycles off, mean duty 53.594 %, least 31.981 %, 7.897 mW, 438.9 CPU s), where the old deck had stopped at 3.56 ns. With a 60 ps step cap it stopped at 10.01 ns with a time step too small, after the start and with the chain dividing (6.9 CPU s). A cap above 30 ps had stopped the deck before (doc/notes/divider-vbic-self-heating.md), so that stop stays, and its cause is not found. Both runs were copies of the fast deck of commit ffaade9 by hand, build/fastvar.
