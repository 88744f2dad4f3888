# Loop bench: detector and pump run stopped on a voltage-dependent capacitor

The first run of the zero-charge lead at tt (detector, pump and filter driven by the divider's measured edge, reference 1.6 ns ahead) stopped at 37.7 ns with "Timestep too small", naming en_pfd, on the fifth divider edge. The vco's vtune input was then a kit feed resistor with a capacitor whose value followed a quadratic fit of the measured C(v) (an ngspice c = expression). The same deck with that capacitor held at 1.1 pF ran through all 102.6 ns, and so did the deck with the expression and a largest step of 50 ps in place of 100 ps. en_pfd only names the first free node: it is driven through 1 kOhm and does not switch at that time.

The loop decks now take the capacitance of the AC run at the deck's vctrl as a fixed capacitor behind the kit feed resistor. vctrl moves by tens of mV in these runs, over which the load changes by about 5 %.
