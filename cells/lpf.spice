* ============================================================================
* lpf.spice   Passive third-order loop filter
* ============================================================================
* The oscillator's vtune input loads vtune with 0.66 to 1.75 pF through its
* 10 kOhm feed, and the varactor node behind that feed is what tunes. R3 and
* C3 are sized with that load in place, for a crossover of 0.5 to 1.05 MHz over
* every band and corner with Icp Kvco / N near 660 A Hz/V.
.subckt lpf vcp vtune vss

* C1, pole at 7 fc with C2 in series
xc1  vcp   vss   cap_cmim w=31.35u l=31.35u m=2     $ 2.95 pF, Ct/49

* R2 with C2, zero at fc/7 (fc 0.90 MHz at 660 A Hz/V)
xr2  vcp   nz    vss  rppd w=1u l=33.8u             $ 8.75 kOhm
xc2  nz    vss   cap_cmim w=30u l=30u m=105         $ 141.8 pF, 105 units of 1.35 pF

* R3 with C3, against the bleed's reference spur
xr3  vcp   vtune vss  rppd w=1u l=15.3u             $ 4.0 kOhm, third pole 14 to 22 MHz at tt with the load
xc3  vtune vss   cap_cmim w=23.1u l=23.1u           $ 0.80 pF, 145.5 pF of MIM in all

* wire loads
xw1  vcp   vss   cparasitic c=30f
xw2  nz    vss   cparasitic c=20f
xw3  vtune vss   cparasitic c=20f
.ends lpf
