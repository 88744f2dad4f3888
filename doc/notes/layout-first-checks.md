# Divider layout: first DRC and LVS runs

## 1. DRC

The first drawing of div23_cml failed four rules of the kit's KLayout deck (`signoff run signoff/div23_cml.toml --only drc`). The table below lists them with the change that cleared each.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| EXTB.b, Sal.b | between the two 39 um bias resistors | rows 1.2 um apart left 0.30 um of EXTBlock and SalBlock space, where 0.31 and 0.42 um are needed | rows 1.6 um apart |
| M1.d | gate contacts of the clock switches | a 0.29 um square landing is 0.084 um2, under the 0.09 um2 minimum | landing 0.06 um longer, away from the drain strip |
| M3.d | stubs from the load resistors to a track just below them | stubs under 0.4 um long fell below 0.144 um2 | every stub at least 0.4 um long |

The script's own spacing check of Metal2 to Metal4 between nets passed from the first run, and the deck found no spacing error.

## 2. LVS

The next run matched every device but left the five tail nets (ta to te) split. Magic saw each clock switch's source as a net of its own. The Metal3 jumper from a switch's source bar down to its tail's drain bar had a Via2 only at the tail end, because the stub it reuses places a via at its far end alone. The jumper now places a second Via2 at the source end, and lvs matches 68 devices and 23 ports. The layout fault (tests/faults/div23_cml_tail_via.patch) plants the same kind of slip at the other end of the jumper.
