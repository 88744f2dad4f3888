* ============================================================================
* pfd.spice   Tristate phase-frequency detector
* ============================================================================
.subckt pfd ref div up upb dn dnb en vdd vss

* phase flip-flops
xt1  one  vdd  vss  sg13g2_tiehi
xf1  qu   qub  ref  one  rstb vdd vss sg13g2_dfrbp_1
xf2  qd   qdb  div  one  rstb vdd vss sg13g2_dfrbp_1

* reset, held while en is low
xg1  enb  en   vdd  vss  sg13g2_inv_1
xg2  r0   qu   qd   enb  vdd  vss sg13g2_a21oi_1
xr1  r0   r1   vss  rppd w=0.5u l=22u                  $ 11 kOhm, sets 220 ps pulses at tt
xg3  r2   r1   vdd  vss  sg13g2_inv_1
xg4  rstb r2   vdd  vss  sg13g2_inv_4                  $ two flip-flops and two gates

* Both outputs are gated by rstb, so that a pulse ends before the flip-flop's
* own reset-to-output delay (220 ps at tt) has run.

* up drivers
xg5  xu   qu   rstb vdd  vss  sg13g2_nand2_1
xn1  xud  vdd  xu   vss  sg13_lv_nmos w=0.5u l=0.13u   $ matches xg6, skew 10 to 16 ps
xp1  xud  vss  xu   vdd  sg13_lv_pmos w=0.8u l=0.13u
xg6  yu   xu   vdd  vss  sg13g2_inv_1
xg7  up   xud  vdd  vss  sg13g2_inv_2                  $ 18 um of pmos switch gates
xg8  upb  yu   vdd  vss  sg13g2_inv_2

* down drivers
xg9  xd   qd   rstb vdd  vss  sg13g2_nand2_1
xn2  xdd  vdd  xd   vss  sg13_lv_nmos w=0.5u l=0.13u
xp2  xdd  vss  xd   vdd  sg13_lv_pmos w=0.8u l=0.13u
xg10 yd   xd   vdd  vss  sg13g2_inv_1
xg11 dn   xdd  vdd  vss  sg13g2_inv_2
xg12 dnb  yd   vdd  vss  sg13g2_inv_2

* wire loads
xw1  rstb vss  cparasitic c=10f
xw2  up   vss  cparasitic c=5f
xw3  upb  vss  cparasitic c=5f
xw4  dn   vss  cparasitic c=5f
xw5  dnb  vss  cparasitic c=5f
.ends pfd
