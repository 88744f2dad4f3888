* ============================================================================
* coil.spice   Centre-tapped tank coil, pi model
* ============================================================================
* The kit has no inductor model, so the coil is plain SPICE L and R. Its
* series resistance carries the +0.3 %/K of the top metal, which takes Q from
* about 15 at -40 C to about 9 at 125 C. The halves are left uncoupled.
.subckt coil tp tn ct

* halves, 1 nH differential
l1   tp   n1   0.5n                       $ with l2, 1 nH across the tank
r1   n1   ct   0.785  tc1=3e-3            $ Q = 12 at 3 GHz and 27 C
l2   ct   n2   0.5n
r2   n2   tn   0.785  tc1=3e-3

* shunt capacitance to substrate
xw1  tp   0    cparasitic c=40f           $ follows the capacitor corner
xw2  tn   0    cparasitic c=40f
.ends coil
