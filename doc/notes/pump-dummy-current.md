# Charge pump: dummy follower out of current in lock

The pump curve bench (periodic reference at 125 MHz, vctrl held at 0.6 V through 1 kOhm behind the filter's C1, 15 cycles a lead, tt, schematic) gave a charge slope that fell from 99 uA between 0.6 and 0.8 ns of lead to 81 uA between 1.8 and 2.0 ns, against a static up current of 118.8 uA. The dummy node sat up to 277 mV below out. In lock the down segments sink Icp from the dummy for the whole lead, an average of Icp/8 at 1 ns, and the follower xa2 could supply about 14 uA. Only the dummy's supply and its follower were then changed: a pmos source of Icp/8 into the dummy in quarter pump fingers, segmented like the bleed and gated by the same lines as the up segments, and output devices at four times the pair currents (80 uA either way). The slope at 0.6 V became 112 to 114 uA at every lead from 0.2 to 2.0 ns (pulse bench at tt), and the dummy stays within 90 mV of out. The dummy capacitor went from 2.7 to 8.1 pF, which cut that excursion to 32 mV but did not move the slope (111.5 against 112.5 uA at 0.8 to 1.0 ns).

The small-lead slopes of the first run (85 and 125 uA) are not used here, because that run had the simulator's default charge tolerance (pump-curve-charge-accuracy).
