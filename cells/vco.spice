* ============================================================================
* vco.spice   Cross-coupled npn13G2 LC oscillator core
* ============================================================================
* The coil is outside this cell (coil.spice, centre tap to vcc). The varactor
* gate bias is one Vbe above ground plus constant-current offsets, so it falls
* about 1.1 mV/K. That cancels the drift of the varactor threshold and of the
* coil's Q over temperature, so a band found cold still holds the word hot.
.subckt vco tp tn vtune b0 b1 b2 b3 ib start vcc vdd vss

* tail mirror
* xmt draws up to 6.4 nA of gate current (ff, 125 C) through xrl. The start
* bypass removes that drop and the line falls back by it after the release, so
* xrl is kept at 62.5 kOhm to hold the step under 0.4 mV.
xrr  ib   ng   vss  rppd w=1u l=8u                        $ 2 kOhm lifts ib above 0.5 V
xmr  ng   ng   vss  vss  sg13_lv_nmos w=8u   l=1u  ng=2   $ 100 uA reference, 8x Lmin for flicker
xrl  ng   nf   vss  rppd w=0.5u l=125u                    $ 62.5 kOhm gate line filter
xcl  nf   vss  cap_cmim w=115.5u l=115.5u                 $ 20 pF, below 130 kHz with the gates
xmt  tail nf   vss  vss  sg13_lv_nmos w=400u l=1u  ng=100 $ 5 mA, 50x, Vds 0.25 V at tt

* base bias, a fixed drop below vcc
* The drop sets the emitters. The peak Vce is about the drop plus Vbe plus
* 0.4 of the single-ended swing. 0.28 V holds it under 1.37 V with the weak HBT,
* bcs passives and -40 C, and keeps the collector-base forward bias under 0.7 V.
xmb  vb   nf   vss  vss  sg13_lv_nmos w=8u   l=1u  ng=2   $ 100 uA
xrb  vcc  vb   vss  rppd w=1u l=9u                       $ 0.28 V below vcc

* varactor gate bias
xmn  pd   nf   vss  vss  sg13_lv_nmos w=7.5u l=1u  ng=2   $ 100 uA at its higher Vds, fills 40 pF in 0.4 us
xmpd pd   pd   vcc  vcc  sg13_lv_pmos w=80u  l=1u  ng=16  $ weak inversion, 0.1 V headroom
xmps vs2  pd   vcc  vcc  sg13_lv_pmos w=80u  l=1u  ng=16
xro  vs2  vr   vss  rppd w=2u   l=20.5u                   $ with xrh, 0.38 V between the sections
xrh  vr   vs1  vss  rhigh w=4u l=3.5u                     $ -2300 ppm/K, so vg2 falls as fast as vg1
xrx  vs1  vy   vss  rppd w=2u   l=8u                      $ vg1 0.85 V at 27 C
xqd  vy   vy   vss  vss  npn13G2 Nx=4                     $ Vbe at 25 uA a unit, -1.1 mV/K

* varactor bias filters, no dc current
xrd1 vs1  vg1  vss  rppd w=0.5u l=250u                    $ 125 kOhm
xcd1 vg1  vss  cap_cmim w=115.5u l=115.5u                 $ 20 pF, corner 51 to 78 kHz over the corners
xrd2 vs2  vg2  vss  rppd w=0.5u l=250u
xcd2 vg2  vss  cap_cmim w=115.5u l=115.5u

* start bypass of the bias filters
* While start is high the switches short the three 125 kOhm resistors, so the
* lines settle within the bias wait instead of the filters' 30 us. The pmos
* gates swing to vcc, because vg2 sits above vdd.
xmsp startb start  vcc  vcc  sg13_lv_pmos w=0.5u l=2u     $ weak, leaks with its gate at vdd
xmsn startb start  vss  vss  sg13_lv_nmos w=1u   l=0.13u
xssl ng     start  nf   vss  sg13_lv_nmos w=4u   l=0.13u  $ 0.1 mV injection on 20 pF, nf settles at ss
xss1 vs1    startb vg1  vcc  sg13_lv_pmos w=8u   l=0.13u  $ wide for the body effect at 0.75 V
xss2 vs2    startb vg2  vcc  sg13_lv_pmos w=4u   l=0.13u  $ off above 1 GOhm at ff and 125 C

* cross-coupled pair
xq1  tp   bp   tail vss  npn13G2 Nx=4                     $ 5 mA tail, below peak-fT density
xq2  tn   bn   tail vss  npn13G2 Nx=4
xcc1 tn   bp   cap_cmim w=12u l=12u                       $ 216 fF, base swing 0.6 of the tank
xcc2 tp   bn   cap_cmim w=12u l=12u
xrf1 bp   vb   vss  rppd w=0.5u l=10u                     $ 5 kOhm base feed
xrf2 bn   vb   vss  rppd w=0.5u l=10u

* fixed tank capacitance
xcf  tp   tn   cap_cmim w=37.2u l=37.2u                   $ 2.08 pF sets the band set at 2.72 to 3.23 GHz

* varactor, two sections biased 0.38 V apart to flatten Kvco over vtune
xcv1 tp   gp1  cap_cmim w=30u l=30u                       $ 1.35 pF coupling
xcv2 tn   gn1  cap_cmim w=30u l=30u
xmv1 vt   gp1  vt   vss  sg13_lv_nmos w=100u l=0.3u ng=40 rfmode=1
xmv2 vt   gn1  vt   vss  sg13_lv_nmos w=100u l=0.3u ng=40 rfmode=1
xrg1 gp1  vg1  vss  rppd w=0.5u l=40u                     $ 20 kOhm gate feed
xrg2 gn1  vg1  vss  rppd w=0.5u l=40u
xcv3 tp   gp2  cap_cmim w=30u l=30u
xcv4 tn   gn2  cap_cmim w=30u l=30u
xmv3 vt   gp2  vt   vss  sg13_lv_nmos w=100u l=0.3u ng=40 rfmode=1
xmv4 vt   gn2  vt   vss  sg13_lv_nmos w=100u l=0.3u ng=40 rfmode=1
xrg3 gp2  vg2  vss  rppd w=0.5u l=40u
xrg4 gn2  vg2  vss  rppd w=0.5u l=40u
xrt  vtune vt  vss  rppd w=0.5u l=20u                     $ 10 kOhm keeps the tank off vtune

* band bit inverters, plates of an off capacitor sit at vdd
xmi0 bx0  b0   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u       $ drives only the 20 kOhm plate feeds
xmj0 bx0  b0   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xmi1 bx1  b1   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmj1 bx1  b1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xmi2 bx2  b2   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmj2 bx2  b2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xmi3 bx3  b3   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xmj3 bx3  b3   vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* capacitor bank, binary, 140 fF a side for the LSB
xcp0 tp   dp0  cap_cmim w=9.3u  l=9.3u
xcn0 tn   dn0  cap_cmim w=9.3u  l=9.3u
xms0 dp0  b0   dn0  vss  sg13_lv_nmos w=36u  l=0.13u ng=12 $ 15 Ohm, switch Q near 50
xrp0 dp0  bx0  vss  rppd w=0.5u l=40u                     $ 20 kOhm, plates at vdd while the bit is off
xrn0 dn0  bx0  vss  rppd w=0.5u l=40u
xcp1 tp   dp1  cap_cmim w=13.15u l=13.15u
xcn1 tn   dn1  cap_cmim w=13.15u l=13.15u
xms1 dp1  b1   dn1  vss  sg13_lv_nmos w=72u  l=0.13u ng=24
xrp1 dp1  bx1  vss  rppd w=0.5u l=40u
xrn1 dn1  bx1  vss  rppd w=0.5u l=40u
xcp2 tp   dp2  cap_cmim w=18.6u l=18.6u
xcn2 tn   dn2  cap_cmim w=18.6u l=18.6u
xms2 dp2  b2   dn2  vss  sg13_lv_nmos w=144u l=0.13u ng=48
xrp2 dp2  bx2  vss  rppd w=0.5u l=40u
xrn2 dn2  bx2  vss  rppd w=0.5u l=40u
xcp3 tp   dp3  cap_cmim w=26.3u l=26.3u
xcn3 tn   dn3  cap_cmim w=26.3u l=26.3u
xms3 dp3  b3   dn3  vss  sg13_lv_nmos w=288u l=0.13u ng=96
xrp3 dp3  bx3  vss  rppd w=0.5u l=40u
xrn3 dn3  bx3  vss  rppd w=0.5u l=40u

* wire loads
xw1  tp   vss  cparasitic c=30f
xw2  tn   vss  cparasitic c=30f
xw3  tail vss  cparasitic c=10f
.ends vco
