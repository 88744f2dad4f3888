* ============================================================================
* lpf.spice   Passive third-order loop filter
* ============================================================================
* The oscillator's vtune input loads vtune with 0.66 to 1.75 pF through its
* 10 kOhm feed, and the varactor node behind that feed is what tunes. R3 and
* C3 are sized with that load in place, for a crossover of 0.5 to 1.0 MHz over
* every band and corner with Icp Kvco / N near 660 A Hz/V.
.subckt lpf vcp vtune vss

* C1, pole at 6.5 fc with C2 in series
xc1  vcp   vss   cap_cmim w=34u l=34u m=2           $ 3.48 pF, Ct/42

* R2 with C2, zero at fc/6.5 (fc 0.86 MHz at 660 A Hz/V)
xr2  vcp   nz    vss  rppd w=1u l=32.4u             $ 8.39 kOhm
xc2  nz    vss   cap_cmim w=30u l=30u m=106         $ 143.6 pF, 106 units of 1.35 pF

* R3 with C3, against the bleed's reference spur
xr3  vcp   vtune vss  rppd w=1u l=13.35u            $ 3.5 kOhm, third pole with the feed and load in row third_pole
xc3  vtune vss   cap_cmim w=20u l=20u               $ 0.60 pF, 147.7 pF of MIM in all

* wire loads
xw1  vcp   vss   cparasitic c=30f
xw2  nz    vss   cparasitic c=20f
xw3  vtune vss   cparasitic c=20f
.ends lpf
