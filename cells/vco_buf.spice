* ============================================================================
* vco_buf.spice   Emitter-follower clock buffer with level shift
* ============================================================================
.subckt vco_buf tp tn op on ib vcc vss

* current reference
xrr  ib   ng   vss  rppd w=1u l=8u                       $ 2 kOhm lifts ib above 0.5 V
xmr  ng   ng   vss  vss  sg13_lv_nmos w=4u  l=0.5u ng=2  $ 50 uA near weak inversion

* followers, one Vbe below the tank common mode (vcc)
xq1  vcc  tp   ep   vss  npn13G2 Nx=10                   $ 1 mA, large for a low Vbe at -40 C
xq2  vcc  tn   en   vss  npn13G2 Nx=10
xm1  ep   ng   vss  vss  sg13_lv_nmos w=80u l=0.5u ng=20 $ 1 mA, 20x reference, Vdsat near 0.2 V
xm2  en   ng   vss  vss  sg13_lv_nmos w=80u l=0.5u ng=20

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------
* The follower level rises about 1 mV/K and follows vcc one for one. A current
* that grows with vcc - Vbe - Vgs is drawn through each shift resistor and a
* fixed one is pushed back, so the output falls by about 0.7 (vcc - Vbe - Vgs)
* and rises by a constant. The shift resistor is bypassed for the clock.
xrs1 ep   op   vss  rppd w=1u l=18u                      $ about 5 kOhm
xrs2 en   on   vss  rppd w=1u l=18u
xcs1 ep   op   cap_cmim w=37u l=37u                      $ 2 pF, loses 5 % of the swing to 0.1 pF
xcs2 en   on   cap_cmim w=37u l=37u

* replica of vcc - Vbe - Vgs
* Its supply comes through a switch on the pull-up's gate line, so that it and
* its copies turn off with ib. Without the switch they draw up to 0.26 mA.
xms  rc   pb   vcc  vcc  sg13_lv_pmos w=40u l=0.5u ng=20 $ 5 to 17 mV
xq3  rc   rc   rq   vss  npn13G2 Nx=1
xr3  rq   nr   vss  rppd w=1u l=102u                     $ about 29 kOhm, same rppd as the shift
xm3  nr   nr   vss  vss  sg13_lv_nmos w=8u  l=1u  ng=2   $ 8 to 26 uA
xm4  op   nr   vss  vss  sg13_lv_nmos w=32u l=1u  ng=8   $ 4x replica by width
xm5  on   nr   vss  vss  sg13_lv_nmos w=32u l=1u  ng=8

* fixed pull-up, a copy of the reference
xmu0 pb   ng   vss  vss  sg13_lv_nmos w=4u  l=0.5u ng=2
xmu1 pb   pb   vcc  vcc  sg13_lv_pmos w=12u l=0.5u ng=6
xmu2 op   pb   vcc  vcc  sg13_lv_pmos w=14u l=0.5u ng=7  $ 64 to 72 uA
xmu3 on   pb   vcc  vcc  sg13_lv_pmos w=14u l=0.5u ng=7

* wire loads
xw1  op   vss  cparasitic c=10f
xw2  on   vss  cparasitic c=10f
.ends vco_buf
