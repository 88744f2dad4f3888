# Divider layout: the extracted cell cost 2.4 times the schematic's CPU

## Failure

The bench of one cell (div23_cell) took 43 to 54 CPU s a corner on the extracted div23_cml against 17 to 23 s on the schematic. Magic writes every finger of a multi-finger MOS as a device of its own, so the extracted cell held 88 MOS against 20 in the schematic (every tail of ng=8 became eight devices). The chain holds two such cells in the divider bench and in the loop bench's runs with every block on transistors, which together take about a third of the CI's CPU.

## Run

The deck of the bench at fast (build/sim-cellbench, the layout of commit 4260d27) was rerun by hand with ngspice on one core, first on Magic's netlist and then on the same netlist with the parallel fingers written back as one device each (same gate, bulk, model, length and diffusion nets; w, areas and perimeters summed; ng the count of fingers). The table below gives both.

| Netlist | MOS devices | CPU (s) | Delay (ps) | Count errors | Cell current (mA) |
|---|---|---|---|---|---|
| Magic's, finger by finger | 88 | 51.4 | 48.88 | 0 | 1.6549 |
| Fingers merged, selft=0 | 19 | 25.7 | 48.27 | 0 | 1.6545 |

The merged netlist halves the CPU. The delay moves by 0.61 ps (1.2 %). A first merge that dropped the areas and perimeters gave 49.32 ps in 21.2 s, so about half of the difference comes from the kit's model of one device with several fingers against single fingers, and is not a wiring effect. Every capacitor of the extraction is kept unchanged.

## Fix

layout/extracted.py writes the netlist that both configurations simulate (`make extracted`): the fingers merged as above and selft=0 on every npn13G2 (doc/notes/layout-self-heating.md). With it, `signoff run signoff/div23_cml.toml --only drc,lvs,pex` passed (lvs matches the merged netlist against the schematic, and pex compares its capacitance with Magic's own).
