# Charge pump: charge slope below the static up current

After the dummy fix (pump-dummy-current) the charge slope under a periodic reference stays below the static up current, most at high vctrl and at slow. The pulse bench gave the slopes below (schematic, icp_sel 10), each against the static up current at the same vctrl.

| Corner | 0.4 V | 0.6 V | 0.8 V |
|---|---|---|---|
| tt | 112.8 to 115.5 uA (119.1) | 112.5 to 114.1 uA (118.8) | 107.6 to 110.3 uA (117.4) |
| slow | 110.8 to 113.8 uA (116.4) | 109.3 to 113.1 uA (116.1) | 99.8 to 103.1 uA (114.7) |

The worst slope error reaches 13.0 % at slow and 0.8 V against the 10 % of the pump_slope row, and the zero-charge lead there (1.103 ns) passes the 1.10 ns limit. A later run showed that the bleed's share of the up current sets that lead, not the slope ("Charge pump: zero-charge lead at slow, third attempt", section 2). The static current comes from the same pump with its output forced and up held on, and falls by under 1.5 % from 0.8 to 0.85 V at tt and slow, so the up sources keep their headroom.

What was tried, each with three leads (0.4, 0.8 and 1.2 ns) at 0.8 V:
- vctrl held through 1 Ohm in place of 1 kOhm (tt): the slope rose from about 108 to 112.8 uA, so the ripple on C1 costs about 4 points.
- an ideal unity buffer in place of the dummy follower xa2 (slow): 109.7 uA against 101.9 uA with xa2, so the follower costs about 7 points at slow.
- the follower's input pairs at twice the current (tails 4): 100.1 uA at slow and 0.7 % more at tt.
- a dummy capacitor of 8.1 pF in place of 2.7 pF (tt): under 1 % change.

With up held on for 30 ns into a stiff vctrl, the output current settles to the static value within 1 ns. At slow and 0.8 V the follower's pmos pair has no headroom (its tail needs vctrl plus about 0.4 V against 1.14 V), so only the nmos pair drives the dummy. Why the follower costs 7 points even with twice the input current is not found, and the remaining 4 points with an ideal buffer are not explained either.
