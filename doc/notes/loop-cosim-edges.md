# Loop bench: doubled divider edges in Icarus

The first trial of d_cosim counted two rising edges of the divider for each real one, so a counter clocked by div stepped by 2. The adc_bridge had in_low and in_high 20 mV apart, and a node between them is passed to the logic as unknown. Icarus then sees 0 to x and x to 1, both of which are rising edges. The bridges then had in_low equal to in_high (half the supply), and the counter stepped by 1 in the rerun (trial deck in the loop run folder, 60 ns at 125 MHz). A sharp edge into such a bridge can stop a run on its time step (loop-fast-settle-timestep.md), so the bridges now have 10 % of vdd between their thresholds, and loop_cosim keeps the last known level of div, which gives the logic one clean edge with hysteresis. rst_n passes unheld, because the modulator resets on its first falling edge: a held copy first changed at the release of reset in a trial deck, the modulator never reset, and every logged ratio read x.
