# Loop power bench: no divider operating point at -40 and 125 C

## Failure

`signoff sim signoff/clkgen.toml loop_power --corner tt --at temp=-40 -j 1` and the same at 125 C, on commit ec8f57d (schematic with the extracted divider cells), both stopped with "Transient op failed, timestep too small" after gmin and source stepping failed. At -40 C the stop came in the deck loop_op, the operating point of every block, and at 125 C in the next deck, loop_divider, after about 100 CPU s. The same bench ran at both temperatures on commit 8276c00, and the loop bench's loop_divider deck converges at tt, slow and fast in the whole run of ec8f57d.

## What was tried

The loop_divider deck at 125 C was copied and run by hand with ngspice on one core, one change each.

| Change | Result |
|---|---|
| none | no operating point |
| the .nodeset values of the divider's nodes (xmmd.*) left out | no operating point |
| the whole .nodeset left out | operating point found by dynamic gmin stepping, and the run went through to its end |

## Cause

Not found. The deck's .nodeset comes from the operating point of the deck loop_op, and the runs show that some of its values outside the divider lead the solver away at 125 C. Which node does it was not found, and the stop of loop_op at -40 C was not traced. The commits since 8276c00 changed the divider's first cell, vco_buf, the core's bias and the pump's bleed.

## Not mended

A change to the loop bench's decks needs the loop bench's reruns at tt, slow and fast, which did not fit after the whole CI run of ec8f57d. The case stands in signoff/pending (loop_power_temperature), and datasheet section 12 keeps the locked loop's power at -40 and 125 C from the run of 8276c00.
