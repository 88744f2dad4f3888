* ============================================================================
* mmd.spice   Multi-modulus divider, 16 to 31
* ============================================================================
.subckt mmd ckp ckn p0 p1 p2 p3 div ib vcc vdd vss

* ----------------------------------------------------------------------------
* Bias from the 50 uA reference
* ----------------------------------------------------------------------------
xmb1 ib   ib   vss  vss  sg13_lv_nmos w=4u l=1u ng=2            $ 50 uA diode, unit of every tail
xmb2 pc   ib   vss  vss  sg13_lv_nmos w=4u l=1u ng=2
xmb3 pc   pc   vcc  vcc  sg13_lv_pmos w=8u l=1u ng=4
xmb4 vck  pc   vcc  vcc  sg13_lv_pmos w=8u l=1u ng=4
xmb5 vck  vck  ks   vss  sg13_lv_nmos w=2u l=0.13u              $ half a clock switch, same density
xrb1 ks   vss  vss  rppd w=0.5u l=9.6u                          $ 5 kOhm, 0.25 V under the switches
xrb2 vcc  vref vss  rppd w=0.5u l=5.63u                         $ 3 kOhm, half the CML swing
xmb6 vref ib   vss  vss  sg13_lv_nmos w=4u l=1u ng=2
xmb7 vbp  ib   vss  vss  sg13_lv_nmos w=4u l=1u ng=2
xmb8 vbp  vbp  vdd  vdd  sg13_lv_pmos w=4u l=0.5u ng=2          $ 50 uA pmos unit on vdd
xcb1 ib   vss  cap_cmim w=10u l=10u                             $ 150 fF against clock feedthrough, settles in 3 ns
xcb2 vref vss  cap_cmim w=10u l=10u
xcb3 vck  vss  cap_cmim w=10u l=10u
xcb4 vbp  vdd  cap_cmim w=10u l=10u

* The first cell's tails run 25 % above the unit. At ss, 125 C and the wcs HBT
* its modulus latch (C) takes the second cell's pulse too weakly at the unit
* current, and every division by 3 is lost.
xmb9  ibt  pc   vcc  vcc  sg13_lv_pmos w=10u l=1u ng=5          $ 62.5 uA
xmb10 ibt  ibt  vss  vss  sg13_lv_nmos w=4u l=1u ng=2
xcb5  ibt  vss  cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* CML cells: the first one carries the stretch, its followers clock the second
* ----------------------------------------------------------------------------
x1   ckp  ckn  m2p  m2n  p0p  p0n  q1p  q1n  f1p  f1n  m1p  m1n  rsp  rsn  dvp  dvn
+    ibt  ib   ib   vck  vref vcc  vss  div23_cml
x2   f1p  f1n  m3p  m3n  p1p  p1n  q2p  q2n  f2p  f2n  m2p  m2n  vcc  vcc  d2p  d2n
+    ib   vss  vss  vck  vref vcc  vss  div23_cml

* ----------------------------------------------------------------------------
* CMOS cells. The third is clocked by the falling edge of the second cell's
* output. Its modulus pulse then reaches the second cell well inside the one
* clock that samples it, at every corner. The rising edge left 35 ps of setup
* at slow after cml2cmos, the third cell and cmos2cml.
* ----------------------------------------------------------------------------
xk2  q2n  q2p  ck3  ib   vbp  vcc  vdd  vss  cml2cmos
x3   ck3  m4   p2   ck4  m3   h3   vdd  vss  div23_cmos
x4   ck4  vdd  p3   o4   m4   h4   vdd  vss  div23_cmos

* ----------------------------------------------------------------------------
* Level converters
* ----------------------------------------------------------------------------
xc0  p0   p0p  p0n  ib   vcc  vdd  vss  cmos2cml
xc1  p1   p1p  p1n  ib   vcc  vdd  vss  cmos2cml
xc3  m3   m3p  m3n  ib   vcc  vdd  vss  cmos2cml
xc4  h4   rsp  rsn  ib   vcc  vdd  vss  cmos2cml
xkd  dvp  dvn  div  ib   vbp  vcc  vdd  vss  cml2cmos

* wire loads
xw1  f1p  vss  cparasitic c=15f
xw2  f1n  vss  cparasitic c=15f
xw3  m2p  vss  cparasitic c=10f
xw4  m2n  vss  cparasitic c=10f
xw5  q2p  vss  cparasitic c=10f
xw6  q2n  vss  cparasitic c=10f
xw7  m3p  vss  cparasitic c=10f
xw8  m3n  vss  cparasitic c=10f
xw9  ck3  vss  cparasitic c=10f
xw10 ck4  vss  cparasitic c=10f
xw11 m3   vss  cparasitic c=5f
xw12 m4   vss  cparasitic c=5f
xw13 dvp  vss  cparasitic c=10f
xw14 dvn  vss  cparasitic c=10f
xw15 div  vss  cparasitic c=20f
.ends mmd
