* ============================================================================
* cml2cmos.spice   CML to CMOS converter with emitter-follower level shift
* ============================================================================
* ip/in carry CML with its high level at vcc. vbn and vbp are the gate lines of
* the 50 uA nmos and pmos mirrors. Self-heating is off in the followers, as in
* div23_cml.
.subckt cml2cmos ip in out vbn vbp vcc vdd vss

* level shift, one Vbe and 0.1 V
xqf1 vcc  ip   e1   vss  npn13G2 Nx=1 selft=0
xqf2 vcc  in   e2   vss  npn13G2 Nx=1 selft=0
xrf1 e1   lp   vss  rppd w=0.5u l=1.7u                          $ 1 kOhm, 0.1 V at 100 uA
xrf2 e2   ln   vss  rppd w=0.5u l=1.7u
xmf1 lp   vbn  vss  vss  sg13_lv_nmos w=8u l=1u ng=4            $ 100 uA, 2x the diode
xmf2 ln   vbn  vss  vss  sg13_lv_nmos w=8u l=1u ng=4

* pmos pair, input common mode 0.25 to 0.5 V
xmt  t    vbp  vdd  vdd  sg13_lv_pmos w=16u l=0.5u ng=8         $ 200 uA, 4x the diode
xmp1 a    lp   t    vdd  sg13_lv_pmos w=8u l=0.13u ng=4
xmp2 b    ln   t    vdd  sg13_lv_pmos w=8u l=0.13u ng=4
xmm1 a    a    vss  vss  sg13_lv_nmos w=2u l=0.13u
xmm2 b    a    vss  vss  sg13_lv_nmos w=2u l=0.13u

* output inverters
xmi1 c    b    vss  vss  sg13_lv_nmos w=1.5u l=0.13u
xmi2 c    b    vdd  vdd  sg13_lv_pmos w=3u l=0.13u
xmo1 out  c    vss  vss  sg13_lv_nmos w=5u l=0.13u              $ drives 50 fF
xmo2 out  c    vdd  vdd  sg13_lv_pmos w=10u l=0.13u

* wire loads
xw1  lp   vss  cparasitic c=3f
xw2  ln   vss  cparasitic c=3f
xw3  b    vss  cparasitic c=2f
xw4  c    vss  cparasitic c=2f
xw5  out  vss  cparasitic c=10f
.ends cml2cmos
