# Loop bench: correction sign not shown at tt

The ten-cycle run on transistors at tt (band 7, icp_sel 10, signoff sim of the loop bench) placed each reference edge 1.239 ns ahead of its divider edge for ten cycles, the locked offset of the settling run plus 100 ps, and then 1.039 ns ahead for ten more. The net charge into the filter was -2.9 fC over the first ten cycles and -99.6 fC over the second, so the lagging offset was corrected with the right sign but the leading one was not, and correction_sign is 0. The difference between the two, 97 fC for 200 ps over ten cycles, is an incremental pump gain of about 48 uA where 120 uA was set. The earlier ten-cycle run, with a periodic reference, gave per-cycle charges that rise about 150 fC a nanosecond of lead below 1.06 ns and about 45 fC a nanosecond above 1.3 ns. Two causes are open: the zero-charge lead of the transistor divider's edge may differ by about 100 ps from that of the phase-domain divider's edge through a kit inverter, from which the locked offset is taken, and the pump may lose gain for up pulses longer than about 1.1 ns. Neither has been fixed, and the row lock_sign is missed.
