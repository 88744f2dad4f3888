# Charge pump: charge slope below the static up current

After the dummy fix (pump-dummy-current) the charge slope under a periodic reference stays 4 to 8 % below the static up current at tt: 112 to 114 uA at 0.4 V (static 119.1 uA), 111 to 113 uA at 0.6 V (118.8 uA), 106 to 109 uA at 0.8 V (117.4 uA). The static current comes from the same pump with its output forced and up held on.

What was tried: holding vctrl through 1 Ohm in place of 1 kOhm raised the slope at 0.8 V from about 108 to 112.8 uA, so the ripple on C1 costs about 4 points; a dummy capacitor of 8.1 pF in place of 2.7 pF and input pairs at twice the current in the follower each moved the slope by under 1 %. With up held on for 30 ns into a stiff vctrl, the output current settles to the static value within 1 ns. The cause of the remaining 4 % is not found. The row holds the slope within 10 % of the static up current, so the margin is small at 0.8 V.
