# Results tables from a run's values files

The results tables of README section 3 and datasheet section 14 are written by benches/results_table.py from the values files that `signoff run` leaves for signoff/clkgen.toml and signoff/div23_cml.toml. The script keeps a copy of each file in doc/results/ under a header with the run's commit and description, so `python3 benches/results_table.py` writes the same tables from the tree alone and `--check` fails when a document differs from them. A row that the table needs and the files do not give, or a line that cannot be read, stops it with no table written.

The run of d8e8de4 kept no values file in the tree, and its recorded table (doc/signoff_table.md) gives each row's worst, least and greatest only. Its copies in doc/results/ are therefore retyped from the figures that README gave for that run, and say so in their header and in the text above each table. The next whole run replaces them with `make results`. The power row is judged at tt only, so its slow and fast figures are no row and stay in README section 4 and datasheet section 10.

## Figures that disagreed

Each figure that two documents gave differently, and the one that stands, is listed below.

| Figure | Given as | Standing | Basis |
|---|---|---|---|
| Highest frequency of the band set at slow | 3.140 GHz (datasheet section 4), 3.139 GHz (section 12) | 3.139 GHz, results table | 3.1394 GHz in the whole run of d8e8de4 (doc/signoff_table.md), and 3.13937 GHz in the model bench runs of doc/notes/bench-share.md. 3.140 is the vco bench's 3.13972 GHz from before the change of doc/notes/bench-cpu.md. |
| Jitter, cover of F7 in doc/design_review.rst | 0.776, 0.818 and 0.760 ps with no run | results table | Figures of the pump filter's first model runs (doc/notes/pump-bias-filter.md). The review line now names the table. The phase noise, start and peak Vce figures of F4 and F6 were replaced by datasheet section 4 likewise. |
| Rise of the modulator's own noise at 100 kHz with the dither | about 7 dB (README), 8 dB (datasheet section 9) | 7.4 dB over the plain MASH 1-1-1 | -120.5 against -127.9 dBc/Hz in the run of `make mash-compare` on commit d9504b2. 8.0 dB is the rise over the HK-MASH (-128.5 dBc/Hz), and the datasheet now gives both. |
| Words refused by the headroom rule | run of d8e8de4 (datasheet section 9), run of f71575e (doc/notes/ssc-vctrl-headroom.md) | run of d8e8de4 | The record of the d8e8de4 run moved the tracking and drift lines of the same table and kept the counts, so both runs gave them. The note now names d8e8de4 and says so. |
| Third pole of the loop filter | 13 to 22 MHz at tt (comment in cells/lpf.spice) | row third_pole | The comment held the fitted pole of the resized filter against the loads of doc/notes/lpf-varactor-load.md. The row measures the -3 dB frequency of the varactor node against vcp with the load in place (7.19 to 7.62 MHz in the run of 9e14813, datasheet section 9). |

The detector's gains at tt, 27 C, were left empty in datasheet section 12 because the recorded table gives them only over the corners. The run `signoff sim signoff/clkgen.toml pfd --corner tt -j 1 --out build/sim-pfd` on commit bf5b064 (schematic, 33 CPU s) gave 218.2, 101.6 and 118.0 ps, and fills that column.

## Rows given twice

The first generation from a real whole run (the values file of the run of 41a03af) stopped with "obuf_duty at tt is given twice": signoff writes some rows twice at a corner (obuf_duty and obuf_duty_low, whose bench prints its figure for two inputs), and the reader refused any repeat. The reader now keeps a repeated row and fails only where a table reads it (figure, "is given twice"), and a repeated seed sample still fails as it is read. The test of the repeat moved with the rule and keeps its assertion.
