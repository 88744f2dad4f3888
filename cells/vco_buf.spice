* ============================================================================
* vco_buf.spice   Emitter-follower clock buffer after the tank
* ============================================================================
.subckt vco_buf tp tn op on ib vcc vss

* current reference
xrr  ib   ng   vss  rppd w=1u l=8u                       $ 2 kOhm lifts ib above 0.5 V
xmr  ng   ng   vss  vss  sg13_lv_nmos w=4u  l=0.5u ng=2  $ 50 uA near weak inversion

* followers, one Vbe below the tank common mode (vcc)
xq1  vcc  tp   op   vss  npn13G2 Nx=10                   $ 1 mA, large for a low Vbe at -40 C
xq2  vcc  tn   on   vss  npn13G2 Nx=10
xm1  op   ng   vss  vss  sg13_lv_nmos w=80u l=0.5u ng=20 $ 1 mA, 20x reference, Vdsat near 0.2 V
xm2  on   ng   vss  vss  sg13_lv_nmos w=80u l=0.5u ng=20

* wire loads
xw1  op   vss  cparasitic c=10f
xw2  on   vss  cparasitic c=10f
.ends vco_buf
