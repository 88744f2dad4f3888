* ============================================================================
* div23_cml.spice   CML 2/3 divider cell on npn13G2
* ============================================================================
* Self-heating is off in every HBT (selft=0). It warms a junction by under 3 K
* here, and with it on the kit's VBIC returns NaN in the operating point and
* stalled the divider transient at the fast corner.
.subckt div23_cml ckp ckn mip min pp pn qp qn fp fn mop mon rp rn dp dn
+ vbn vbf vbs vck vref vcc vss

* clock coupling
xcp  ckp  gp   cap_cmim w=12u l=12u                             $ 218 fF, 4x the gate load
xcn  ckn  gn   cap_cmim w=12u l=12u
xrp  gp   vck  vss  rppd w=0.5u l=39u                           $ 20 kOhm, corner near 80 MHz
xrn  gn   vck  vss  rppd w=0.5u l=39u

* ----------------------------------------------------------------------------
* Latch A, master of Qp: A = NOR(Qp, Qe), transparent while the clock is low
* ----------------------------------------------------------------------------
xra1 vcc  ap   vss  rppd w=0.5u l=2.68u                         $ 1.5 kOhm, 0.28 V at 190 uA
xra2 vcc  an   vss  rppd w=0.5u l=2.68u
xqa1 ap   qp   sa   vss  npn13G2 Nx=1 selft=0                   $ 190 uA, fT near 200 GHz
xqa2 ap   ep   sa   vss  npn13G2 Nx=1 selft=0
xqa3 an   vref sa   vss  npn13G2 Nx=1 selft=0
xqa4 an   ap   ha   vss  npn13G2 Nx=1 selft=0
xqa5 ap   an   ha   vss  npn13G2 Nx=1 selft=0
xma1 sa   gn   ta   vss  sg13_lv_nmos w=4u l=0.13u ng=2         $ switches fully at 0.5 V pp
xma2 ha   gp   ta   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xma3 ta   vbn  vss  vss  sg13_lv_nmos w=16u l=1u ng=8           $ 4x the diode, 190 uA at 0.25 V

* ----------------------------------------------------------------------------
* Latch B, slave of Qp
* ----------------------------------------------------------------------------
xrb1 vcc  qp   vss  rppd w=0.5u l=2.68u
xrb2 vcc  qn   vss  rppd w=0.5u l=2.68u
xqb1 qn   ap   sb   vss  npn13G2 Nx=1 selft=0
xqb2 qp   an   sb   vss  npn13G2 Nx=1 selft=0
xqb3 qn   qp   hb   vss  npn13G2 Nx=1 selft=0
xqb4 qp   qn   hb   vss  npn13G2 Nx=1 selft=0
xmb1 sb   gp   tb   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xmb2 hb   gn   tb   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xmb3 tb   vbn  vss  vss  sg13_lv_nmos w=16u l=1u ng=8

* ----------------------------------------------------------------------------
* Latch C, master of Qm: C = AND(Qp, mod_in)
* ----------------------------------------------------------------------------
xrc1 vcc  cp   vss  rppd w=0.5u l=2.68u
xrc2 vcc  cn   vss  rppd w=0.5u l=2.68u
xqc1 cp   qn   sc   vss  npn13G2 Nx=1 selft=0
xqc2 cp   min  sc   vss  npn13G2 Nx=1 selft=0
xqc3 cn   vref sc   vss  npn13G2 Nx=1 selft=0
xqc4 cn   cp   hc   vss  npn13G2 Nx=1 selft=0
xqc5 cp   cn   hc   vss  npn13G2 Nx=1 selft=0
xmc1 sc   gn   tc   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xmc2 hc   gp   tc   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xmc3 tc   vbn  vss  vss  sg13_lv_nmos w=16u l=1u ng=8

* ----------------------------------------------------------------------------
* Latch D, slave of Qm: the modulus output
* ----------------------------------------------------------------------------
xrd1 vcc  mop  vss  rppd w=0.5u l=2.68u
xrd2 vcc  mon  vss  rppd w=0.5u l=2.68u
xqd1 mon  cp   sd   vss  npn13G2 Nx=1 selft=0
xqd2 mop  cn   sd   vss  npn13G2 Nx=1 selft=0
xqd3 mon  mop  hd   vss  npn13G2 Nx=1 selft=0
xqd4 mop  mon  hd   vss  npn13G2 Nx=1 selft=0
xmd1 sd   gp   td   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xmd2 hd   gn   td   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xmd3 td   vbn  vss  vss  sg13_lv_nmos w=16u l=1u ng=8

* ----------------------------------------------------------------------------
* Latch E, slave of Qe: Qe = AND(C, p)
* ----------------------------------------------------------------------------
xre1 vcc  ep   vss  rppd w=0.5u l=2.68u
xre2 vcc  en   vss  rppd w=0.5u l=2.68u
xqe1 ep   cn   se   vss  npn13G2 Nx=1 selft=0
xqe2 ep   pn   se   vss  npn13G2 Nx=1 selft=0
xqe3 en   vref se   vss  npn13G2 Nx=1 selft=0
xqe4 en   ep   he   vss  npn13G2 Nx=1 selft=0
xqe5 ep   en   he   vss  npn13G2 Nx=1 selft=0
xme1 se   gp   te   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xme2 he   gn   te   vss  sg13_lv_nmos w=4u l=0.13u ng=2
xme3 te   vbn  vss  vss  sg13_lv_nmos w=16u l=1u ng=8

* ----------------------------------------------------------------------------
* Stretch: set by Qm, cleared by r; off when vbs is at vss
* ----------------------------------------------------------------------------
xrs1 vcc  sq   vss  rppd w=0.5u l=5.63u                         $ 3 kOhm at 100 uA
xrs2 vcc  sqb  vss  rppd w=0.5u l=5.63u
xqs1 sq   rp   ss1  vss  npn13G2 Nx=1 selft=0
xqs2 sq   dn   ss1  vss  npn13G2 Nx=1 selft=0
xqs3 sqb  vref ss1  vss  npn13G2 Nx=1 selft=0
xms1 ss1  vbs  vss  vss  sg13_lv_nmos w=8u l=1u ng=4            $ 2x the diode
xrs3 vcc  dn   vss  rppd w=0.5u l=5.63u
xrs4 vcc  dp   vss  rppd w=0.5u l=5.63u
xqs4 dn   mop  ss2  vss  npn13G2 Nx=1 selft=0
xqs5 dn   sq   ss2  vss  npn13G2 Nx=1 selft=0
xqs6 dp   vref ss2  vss  npn13G2 Nx=1 selft=0
xms2 ss2  vbs  vss  vss  sg13_lv_nmos w=8u l=1u ng=4

* ----------------------------------------------------------------------------
* Output followers for the next cell's clock; off when vbf is at vss
* ----------------------------------------------------------------------------
xqf1 vcc  qp   fp   vss  npn13G2 Nx=1 selft=0
xqf2 vcc  qn   fn   vss  npn13G2 Nx=1 selft=0
xmf1 fp   vbf  vss  vss  sg13_lv_nmos w=20u l=1u ng=10          $ 250 uA, slews 60 fF at 4 V/ns
xmf2 fn   vbf  vss  vss  sg13_lv_nmos w=20u l=1u ng=10

.ends div23_cml
