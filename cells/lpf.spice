* ============================================================================
* lpf.spice   Passive third-order loop filter
* ============================================================================
.subckt lpf vcp vtune vss

* C1, pole at 7 fc with C2 in series (Icp 120 uA, Kvco 130 MHz/V, N 24)
xc1  vcp   vss   cap_cmim w=28u l=28u m=2           $ 2.36 pF

* R2 with C2, zero at fc/7
xr2  vcp   nz    vss  rppd w=1u l=37.8u             $ 9.78 kOhm
xc2  nz    vss   cap_cmim w=30u l=30u m=84          $ 113.8 pF, 84 units of 1.35 pF

* R3 with C3, pole at 5 MHz against the bleed's reference spur
xr3  vcp   vtune vss  rppd w=0.5u l=103.7u          $ 52.8 kOhm
xc3  vtune vss   cap_cmim w=20u l=20u               $ 0.60 pF, C1/4

* wire loads
xw1  vcp   vss   cparasitic c=30f
xw2  nz    vss   cparasitic c=20f
xw3  vtune vss   cparasitic c=20f
.ends lpf
