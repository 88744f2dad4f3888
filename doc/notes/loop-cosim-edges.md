# Loop bench: doubled divider edges in Icarus

The first trial of d_cosim counted two rising edges of the divider for each real one, so a counter clocked by div stepped by 2. The adc_bridge had in_low and in_high 20 mV apart, and a node between them is passed to the logic as unknown. Icarus then sees 0 to x and x to 1, both of which are rising edges. Every adc_bridge in the loop decks now has in_low equal to in_high (half the supply), and the counter stepped by 1 in the rerun (trial deck in the loop run folder, 60 ns at 125 MHz).
