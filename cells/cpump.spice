* ============================================================================
* cpump.spice   Replica-fed charge pump with bleed and preset
* ============================================================================

* ----------------------------------------------------------------------------
* Rail-to-rail amplifier
* ----------------------------------------------------------------------------
* Neither input pair alone covers 0.3 to 0.85 V at a supply of 1.14 V. Both
* pairs fold into mirrors, so that the output can sit near 0.3 V while the
* inputs are at 0.85 V.
.subckt cpump_ota inp inn out vbr vbp vdd vss tails=1 drive=1

* nmos pair
xm1  da   inp  tn   vss  sg13_lv_nmos w=8u  l=0.5u ng=2              $ weak inversion, low Vgs
xm2  db   inn  tn   vss  sg13_lv_nmos w=8u  l=0.5u ng=2
xm3  tn   vbr  vss  vss  sg13_lv_nmos w={3u*tails} l=6u ng={tails}   $ reference finger, 5 uA
xm4  da   da   vdd  vdd  sg13_lv_pmos w=4u  l=2u
xm5  db   db   vdd  vdd  sg13_lv_pmos w=4u  l=2u

* pmos pair
xm6  dc   inp  tp   tp   sg13_lv_pmos w=16u l=0.5u ng=2              $ own well, no body effect
xm7  dd   inn  tp   tp   sg13_lv_pmos w=16u l=0.5u ng=2
xm8  tp   vbp  vdd  vdd  sg13_lv_pmos w={12u*tails} l=1.5u ng={tails} $ pump finger, 5 uA
xm9  dc   dc   vss  vss  sg13_lv_nmos w=3u  l=3u                     $ pump finger density, sits at vbn
xm10 dd   dd   vss  vss  sg13_lv_nmos w=3u  l=3u

* folding mirrors
xm11 de   db   vdd  vdd  sg13_lv_pmos w=4u  l=2u
xm12 de   de   vss  vss  sg13_lv_nmos w=3u  l=3u
xm13 df   dd   vss  vss  sg13_lv_nmos w=3u  l=3u
xm14 df   df   vdd  vdd  sg13_lv_pmos w=4u  l=2u

* output, drive times the pair currents
xm15 out  da   vdd  vdd  sg13_lv_pmos w=4u  l=2u m={drive}
xm16 out  df   vdd  vdd  sg13_lv_pmos w=4u  l=2u m={drive}
xm17 out  de   vss  vss  sg13_lv_nmos w=3u  l=3u m={drive}
xm18 out  dc   vss  vss  sg13_lv_nmos w=3u  l=3u m={drive}

* wire loads
xw1  out  vss  cparasitic c=5f
.ends cpump_ota

* ----------------------------------------------------------------------------
* Bleed quarter finger
* ----------------------------------------------------------------------------
* A quarter finger is four units of the pump finger's length in series, so
* that the bleed keeps its ratio to the replica at ss and -40 C, which a
* narrower single finger did not. The units are 8.5 um wide, because 8 um
* units carried 7 % under a quarter of a finger.
.subckt cpump_quarter d g vss stacks=1
xm1  d    g    s1   vss  sg13_lv_nmos w={8.5u*stacks} l=4u ng={stacks}
xm2  s1   g    s2   vss  sg13_lv_nmos w={8.5u*stacks} l=4u ng={stacks}
xm3  s2   g    s3   vss  sg13_lv_nmos w={8.5u*stacks} l=4u ng={stacks}
xm4  s3   g    vss  vss  sg13_lv_nmos w={8.5u*stacks} l=4u ng={stacks}
.ends cpump_quarter

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------
* A finger is 5 uA: nmos W=8u L=4u, pmos W=12u L=1.5u. Segments: base 12
* fingers, a 6 (sel0), b 12 (sel1), c 6 (sel0 and sel1), so the codes give
* 12, 18, 24 and 36 fingers.
.subckt cpump up upb dn dnb out en sel0 sel1 preset vmid ib vdd vss

* control decode
xi1  enb  en     vdd  vss  sg13g2_inv_1
xi2  s0b  sel0   vdd  vss  sg13g2_inv_1
xi3  s1b  sel1   vdd  vss  sg13g2_inv_1
xi4  s01b sel0   sel1 vdd  vss  sg13g2_nand2_1
xi5  s01  s01b   vdd  vss  sg13g2_inv_1
xi6  prb  preset vdd  vss  sg13g2_inv_1

* nmos reference, W=3u L=6u a finger
xr1  ib   vbr  vss  rppd w=1u l=40u                                  $ 10 kOhm, holds ib at 0.59 V or more
xm1  vbr  vbr  vss  vss  sg13_lv_nmos w=12u l=6u ng=4                $ 4 fingers take the 20 uA
xm2  vbr  enb  vss  vss  sg13_lv_nmos w=1u  l=0.13u

* pmos reference
xm3  vbp  vbr  vss  vss  sg13_lv_nmos w=11.4u l=6u ng=4              $ 3.8 fingers, offsets its higher Vds
xm4  vbp  vbp  vdd  vdd  sg13_lv_pmos w=48u l=1.5u ng=4              $ 4 pump fingers
xm5  vbp  en   vdd  vdd  sg13_lv_pmos w=1u  l=0.13u

* servo of vbn, holds the replica at vctrl
xa1  rep  out  vbn  vbr  vbp  vdd  vss  cpump_ota tails=1
xc1  vbn  cz   cap_cmim w=30u l=30u m=2                              $ Miller, 2.7 pF
xr2  cz   rep  vss  rppd w=1u l=8u                                   $ 2.1 kOhm, above 1/gm of xm11, zero to the left
xm6  vbn  enb  vss  vss  sg13_lv_nmos w=1u  l=0.13u

* gate line filters, 11 kHz, shorted while preset is high
* The up and dummy sources and the replica take vbpf, so the servo copies the
* filtered up current into vbn. The down sources stay on vbn, because leakage
* through a filter resistor offsets its line, which the replica would not see.
* The bleed has no match to keep and takes vbnf.
xr3  vbn  vbnf vss  rppd w=0.5u l=96u b=4                           $ 250 kOhm, leakage offset under 0.5 mV
xc3  vbnf vss  cap_cmim w=30u l=30u m=41                            $ 55 pF, 11 kHz, a decade under the loop zero
xm68 vbn  preset vbnf vss  sg13_lv_nmos w=2u l=0.13u                $ vbn sits below 0.5 V
xr4  vbp  vbpf vss  rppd w=0.5u l=96u b=4
xc4  vbpf vdd  cap_cmim w=30u l=30u m=41                            $ to vdd, holds the pmos Vgs
xm69 vbp  preset vbpf vss  sg13_lv_nmos w=2u l=0.13u
xm70 vbp  prb  vbpf vdd  sg13_lv_pmos w=4u l=0.13u                  $ vbp sits near 0.75 V

* replica branch, 12 fingers a side
xm7  rp   vbpf vdd  vdd  sg13_lv_pmos w=144u l=1.5u ng=12
xm8  rep  vss  rp   vdd  sg13_lv_pmos w=6u   l=0.13u ng=2            $ as a 12-finger steering switch
xm9  rep  vdd  rn   vss  sg13_lv_nmos w=3u   l=0.13u ng=2
xm10 rn   en   rn0  vss  sg13_lv_nmos w=6u   l=0.13u ng=2            $ as a 12-finger segment switch
xm11 rn0  vbn  vss  vss  sg13_lv_nmos w=96u  l=4u    ng=12

* segment gates
xm12 gna  sel0 vbn  vss  sg13_lv_nmos w=2u  l=0.13u
xm13 gna  s0b  vbn  vdd  sg13_lv_pmos w=2u  l=0.13u
xm14 gna  s0b  vss  vss  sg13_lv_nmos w=1u  l=0.13u
xm15 gnb  sel1 vbn  vss  sg13_lv_nmos w=2u  l=0.13u
xm16 gnb  s1b  vbn  vdd  sg13_lv_pmos w=2u  l=0.13u
xm17 gnb  s1b  vss  vss  sg13_lv_nmos w=1u  l=0.13u
xm18 gnc  s01  vbn  vss  sg13_lv_nmos w=2u  l=0.13u
xm19 gnc  s01b vbn  vdd  sg13_lv_pmos w=2u  l=0.13u
xm20 gnc  s01b vss  vss  sg13_lv_nmos w=1u  l=0.13u
xm21 gpa  sel0 vbpf vss  sg13_lv_nmos w=2u  l=0.13u
xm22 gpa  s0b  vbpf vdd  sg13_lv_pmos w=2u  l=0.13u
xm23 gpa  sel0 vdd  vdd  sg13_lv_pmos w=1u  l=0.13u
xm24 gpb  sel1 vbpf vss  sg13_lv_nmos w=2u  l=0.13u
xm25 gpb  s1b  vbpf vdd  sg13_lv_pmos w=2u  l=0.13u
xm26 gpb  sel1 vdd  vdd  sg13_lv_pmos w=1u  l=0.13u
xm27 gpc  s01  vbpf vss  sg13_lv_nmos w=2u  l=0.13u
xm28 gpc  s01b vbpf vdd  sg13_lv_pmos w=2u  l=0.13u
xm29 gpc  s01  vdd  vdd  sg13_lv_pmos w=1u  l=0.13u
xm71 gla  sel0 vbnf vss  sg13_lv_nmos w=2u  l=0.13u
xm72 gla  s0b  vbnf vdd  sg13_lv_pmos w=2u  l=0.13u
xm73 gla  s0b  vss  vss  sg13_lv_nmos w=1u  l=0.13u
xm74 glb  sel1 vbnf vss  sg13_lv_nmos w=2u  l=0.13u
xm75 glb  s1b  vbnf vdd  sg13_lv_pmos w=2u  l=0.13u
xm76 glb  s1b  vss  vss  sg13_lv_nmos w=1u  l=0.13u
xm77 glc  s01  vbnf vss  sg13_lv_nmos w=2u  l=0.13u
xm78 glc  s01b vbnf vdd  sg13_lv_pmos w=2u  l=0.13u
xm79 glc  s01b vss  vss  sg13_lv_nmos w=1u  l=0.13u

* up sources
xm30 pbase vbpf vdd   vdd  sg13_lv_pmos w=144u l=1.5u ng=12
xm31 pa    gpa  vdd   vdd  sg13_lv_pmos w=72u  l=1.5u ng=6
xm32 pb    gpb  vdd   vdd  sg13_lv_pmos w=144u l=1.5u ng=12
xm33 pc    gpc  vdd   vdd  sg13_lv_pmos w=72u  l=1.5u ng=6

* up steering, one pair a segment so every switch drops what the replica's does
xm34 out   upb  pbase vdd  sg13_lv_pmos w=6u   l=0.13u ng=2
xm35 dummy up   pbase vdd  sg13_lv_pmos w=6u   l=0.13u ng=2
xm36 out   upb  pa    vdd  sg13_lv_pmos w=3u   l=0.13u
xm37 dummy up   pa    vdd  sg13_lv_pmos w=3u   l=0.13u
xm38 out   upb  pb    vdd  sg13_lv_pmos w=6u   l=0.13u ng=2
xm39 dummy up   pb    vdd  sg13_lv_pmos w=6u   l=0.13u ng=2
xm40 out   upb  pc    vdd  sg13_lv_pmos w=3u   l=0.13u
xm41 dummy up   pc    vdd  sg13_lv_pmos w=3u   l=0.13u

* down sources
xm42 nbase0 vbn vss   vss  sg13_lv_nmos w=96u  l=4u ng=12
xm43 na0   gna  vss   vss  sg13_lv_nmos w=48u  l=4u ng=6
xm44 nb0   gnb  vss   vss  sg13_lv_nmos w=96u  l=4u ng=12
xm45 nc0   gnc  vss   vss  sg13_lv_nmos w=48u  l=4u ng=6

* A segment that is off is cut from out by its series switch, because an off
* nmos of 144 um leaks 0.6 uA at 125 C, 1 % of the lowest current.
xm46 nbase en   nbase0 vss sg13_lv_nmos w=6u   l=0.13u ng=2          $ 8 mV at 60 uA
xm47 na    sel0 na0   vss  sg13_lv_nmos w=3u   l=0.13u
xm48 nb    sel1 nb0   vss  sg13_lv_nmos w=6u   l=0.13u ng=2
xm49 nc    s01  nc0   vss  sg13_lv_nmos w=3u   l=0.13u

* down steering
xm50 out   dn   nbase vss  sg13_lv_nmos w=3u   l=0.13u ng=2
xm51 dummy dnb  nbase vss  sg13_lv_nmos w=3u   l=0.13u ng=2
xm52 out   dn   na    vss  sg13_lv_nmos w=1.5u l=0.13u
xm53 dummy dnb  na    vss  sg13_lv_nmos w=1.5u l=0.13u
xm54 out   dn   nb    vss  sg13_lv_nmos w=3u   l=0.13u ng=2
xm55 dummy dnb  nb    vss  sg13_lv_nmos w=3u   l=0.13u ng=2
xm56 out   dn   nc    vss  sg13_lv_nmos w=1.5u l=0.13u
xm57 dummy dnb  nc    vss  sg13_lv_nmos w=1.5u l=0.13u

* dummy follows out
xa2  out   dummy dummy vbr vbp vdd vss cpump_ota tails=2 drive=4        $ 80 uA either way
xc2  dummy vss  cap_cmim w=30u l=30u m=6                             $ 8.1 pF, 15 mV droop in a 1 ns pulse

* Icp/8 into the dummy, which loses Icp for the 1 ns lead in lock
xm64 dummy vbpf vdd   vdd  sg13_lv_pmos w=18u  l=1.5u ng=6            $ quarter pump fingers
xm65 dummy gpa  vdd   vdd  sg13_lv_pmos w=9u   l=1.5u ng=3
xm66 dummy gpb  vdd   vdd  sg13_lv_pmos w=18u  l=1.5u ng=6
xm67 dummy gpc  vdd   vdd  sg13_lv_pmos w=9u   l=1.5u ng=3

* bleed, Icp/8 in quarter fingers
* A cascode holds the bleed's drain near the down sources' drains, which stay
* near 0.43 V behind their switches at slow and vctrl 0.8 V. With its drain on
* out, the bleed rose with vctrl and set a zero-charge lead of 1.10 ns there.
* Its gate is at vdd, not en, so that bl never floats while en is low.
xq1  bl    vbnf vss   cpump_quarter stacks=6
xq2  bl    gla  vss   cpump_quarter stacks=3
xq3  bl    glb  vss   cpump_quarter stacks=6
xq4  bl    glc  vss   cpump_quarter stacks=3
xm80 out   vdd  bl    vss  sg13_lv_nmos w=0.75u l=0.13u               $ down steering switch density at code 10

* preset switch
xm62 out   preset vmid vss sg13_lv_nmos w=20u l=0.13u ng=4           $ presets 120 pF within 1 us at slow-cold
xm63 out   prb    vmid vdd sg13_lv_pmos w=40u l=0.13u ng=8

* wire loads
xw1  out   vss  cparasitic c=20f
xw2  dummy vss  cparasitic c=20f
xw3  pbase vss  cparasitic c=10f
xw4  pb    vss  cparasitic c=10f
xw5  nbase vss  cparasitic c=10f
xw6  nb    vss  cparasitic c=10f
xw7  rep   vss  cparasitic c=10f
xw8  vbn   vss  cparasitic c=20f
xw9  vbp   vss  cparasitic c=20f
xw10 ib    vss  cparasitic c=20f
xw11 vbnf  vss  cparasitic c=20f
xw12 vbpf  vss  cparasitic c=20f
xw13 bl    vss  cparasitic c=10f
.ends cpump
