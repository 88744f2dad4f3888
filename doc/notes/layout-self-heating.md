# Divider layout: self-heating returns in the extracted netlist

## Failure

The netlist that Magic extracts from the drawn div23_cml gives every npn13G2 only nx=1, so the kit's default selft=1 came back in all 31 HBTs. The schematic sets selft=0 because self-heating stalled the divider transient at the fast corner (doc/notes/divider-vbic-self-heating.md). The first divider run on the extracted cell at tt printed "The temperature limiting function received NaN" in its operating point, the message that came before that stall.

## Fix

`make extracted` runs `signoff extract` on the layout, and layout/extracted.py writes build/layout/div23_cml.spice with selft=0 added to every npn13G2 line (it also merges the MOS fingers, doc/notes/layout-extracted-fingers.md). Both configurations simulate that netlist: div23_cml.toml through its extracted key and clkgen.toml through the cell's netlist key. The lvs and pex checks of div23_cml.toml match it against the schematic and compare its capacitance with Magic's own extraction (291 fF in both at the time of the change).

The bench of one cell at tt (second layout, fingers not merged) gave a delay of 56.22 ps with selft=0 and 56.24 ps without it, in 34 and 48 CPU seconds. The fast corner was not run with self-heating on.
