# Pump curve bench: CPU time a corner

The pulse bench costs 648, 725 and 740 CPU s at tt, slow and fast (schematic, trap, chgtol 1e-15, largest step 400 ps), about 1.05 CPU s a reference cycle over 175 cycles at each of three vctrl values. A budget of about 250 s a corner needs about 0.45 s a cycle. No setting tried here reached it at the bench's accuracy, so the bench is unchanged.

## 1. Where the time goes

The accepted time points of the present deck were counted over ten reference cycles (tt, 0.8 V, 0.8 ns lead). Of about 160 points a cycle, 95 lie in the 2 ns after the reference's rising edge (detector pulse and pump settling), 53 in the 1.5 ns after the falling edges of the reference and divider, where the pump does not switch, and about 12 in the idle rest of the period. The deck takes about 3.8 Newton iterations a point, and about a quarter of its attempted time points are rejected.

## 2. Settings tried

Each setting was run once at tt on a short deck at 0.8 V with leads 0.4, 0.6, 0.8 and 1.0 ns, 10 cycles at the first lead and 10 a lead, the last 5 averaged (schematic cells of the pulse bench). The slope error within 0.5 points that the bench must keep needs the charge difference of adjacent leads to hold within about 0.1 fC. CPU times on the shared machine scatter by about 30 % (one deck took 32 and 42 s), so the accepted time points and iterations are the steadier measure. The table gives each setting's cost and result.

| Setting | Points | Iterations | CPU s | Charge at 0.4 / 0.6 / 0.8 / 1.0 ns (fC) | Slopes (uA) |
|---|---|---|---|---|---|
| trap, chgtol 1e-15, 400 ps (present) | 7909 | 39254 | 70 | -69.92 / -47.58 / -26.03 / -4.16 | 111.7, 107.8, 109.4 |
| trap, chgtol 1e-15, 2 ns | 7567 | 38051 | 55 | -69.75 / -47.59 / -26.07 / -4.14 | 110.8, 107.6, 109.6 |
| trap, chgtol 1e-15, 400 ps, 1 ns falling edges of the bench sources | 6944 | 36431 | 48 | -69.86 / -47.37 / -25.96 / -4.26 | 112.5, 107.0, 108.5 |
| trap, chgtol 3e-15, 400 ps | 5692 | 27563 | 55 | -69.17 / -46.79 / -25.00 / -3.11 | 111.9, 108.9, 109.4 |
| trap, chgtol 1e-15, reltol 3e-3, 400 ps | 5121 | 23127 | 37 | -68.97 / -46.77 / -25.11 / -3.19 | 111.0, 108.3, 109.6 |
| trap, chgtol 3e-15, reltol 3e-3, 2 ns | 4077 | 26070 | 58 | -74.00 / -50.95 / -28.99 / -7.03 | 115.3, 109.8, 109.8 |
| trap, chgtol 1e-15, abstol 1e-10, vntol 1e-5, 400 ps | 7986 | 39010 | 62 | -69.76 / -47.53 / -26.05 / -4.15 | 111.2, 107.4, 109.5 |
| trap, default tolerances, 400 ps | 4228 | 23030 | 32 to 49 | -75.56 / -45.50 / -24.05 / -2.04 | 150.3, 107.3, 110.0 |
| gear, chgtol 1e-15, 400 ps | 10651 | | 103 | -69.50 / -47.36 / -25.66 / -4.09 | 110.7, 108.5, 107.9 |
| gear, default tolerances, 400 ps | 5322 | | 47 | -67.70 / -48.74 / -25.03 / -4.85 | 94.8, 118.6, 100.9 |
| trap, default, current sensor gain 10, 1 ns | 4285 | 23354 | 35 | -69.53 / -45.60 / -24.01 / -1.94 | 119.7, 107.9, 110.3 |
| trap, default, current sensor gain 100, 10 ps | 4749 | 25777 | 46 | -70.08 / -45.53 / -23.70 / -1.71 | 122.7, 109.2, 109.9 |

An ideal measuring capacitor fed from the 0 V source by a unity current-controlled current source gave the same charges as the trapezoidal sum over the accepted points within 0.1 fC, at default tolerances. The 4 fC error at default tolerances is therefore in the circuit solution, not in the measurement, and an exact integral of the output current does not let chgtol return to its default.

The current sensor rows feed the pump's output current, scaled by the gain, into a capacitor with a leak of the given time constant, so that the time step's error control watches the output charge more closely than the other devices. It added few points and left the 0.6 to 1.0 ns charges about 2 fC off, so the error comes from device charges inside the pump and detector that the output current does not reveal.

## 3. Result

Gear costs more at equal accuracy and is less accurate at default tolerances. A largest step of 2 ns saves 3 % of the iterations, and 1 ns falling edges of the bench sources save 7 % but move one slope by 0.9 uA. A looser abstol and vntol change nothing. Chgtol 3e-15 saves 30 % of the iterations and reltol 3e-3 saves 41 %, but each moves every charge up by about 1 fC (about 9 ps of zero-charge lead) and one slope by 0.5 to 1.2 uA (up to 1 point), at the edge of the accuracy the bench must keep. Both together with a 2 ns largest step save nothing more and leave the charges 3 to 4 fC off, with one lead not steady. Even at reltol 3e-3 the deck takes about 460 iterations a cycle, which would give about 380 CPU s a corner. Default tolerances take as many iterations, with charges up to 5.6 fC off. A reduced filter load was not tried. The bench keeps trap, chgtol 1e-15 and 400 ps, with its figures and CPU times unchanged (tt 8.4 %, 0.973 to 1.041 ns, 118.8 uA, 648 s).
