# Oscillator: varactor tuning saturating at the top of the window

With one varactor section whose gate sat 1.0 V above ground, Kvco at band 0 peaked at 250 MHz/V between 0.45 and 0.6 V and fell to 25 MHz/V above 0.75 V, because the channel was already depleted there (dev run of the cell at the typical corner, five vtune points). Half of the pump window added almost nothing to the band's range. The varactor is now two equal sections with gate biases 0.38 V apart (0.86 V and 1.24 V at 27 C), and Kvco at the typical corner stays between 109 and 192 MHz/V over every band and the whole window (vco bench, schematic).
