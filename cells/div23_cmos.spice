* ============================================================================
* div23_cmos.spice   Static CMOS 2/3 divider cell
* ============================================================================
.subckt div23_cmos ck mi p o mo h vdd vss

* clock complement
xmk1 ckb  ck   vss  vss  sg13_lv_nmos w=1u l=0.13u              $ drives ten transfer gates
xmk2 ckb  ck   vdd  vdd  sg13_lv_pmos w=2u l=0.13u

* ----------------------------------------------------------------------------
* Input gates
* ----------------------------------------------------------------------------
* dA = NOR(q, qe)
xga1 g1   q    vdd  vdd  sg13_lv_pmos w=1.6u l=0.13u            $ series pmos, 2x
xga2 da   qe   g1   vdd  sg13_lv_pmos w=1.6u l=0.13u
xga3 da   q    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xga4 da   qe   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* dC = NAND(q, mi)
xgc1 dc   q    vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u
xgc2 dc   mi   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u
xgc3 dc   q    g2   vss  sg13_lv_nmos w=1u l=0.13u              $ series nmos, 2x
xgc4 g2   mi   vss  vss  sg13_lv_nmos w=1u l=0.13u
* dE = NAND(C, p)
xge1 de   cb   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u
xge2 de   p    vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u
xge3 de   cb   g3   vss  sg13_lv_nmos w=1u l=0.13u
xge4 g3   p    vss  vss  sg13_lv_nmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Latches: transfer gate in, inverter out, weak clocked feedback
* ----------------------------------------------------------------------------
* A, master of Qp
xta1 da   ckb  xa   vss  sg13_lv_nmos w=0.5u l=0.13u
xta2 da   ck   xa   vdd  sg13_lv_pmos w=0.8u l=0.13u
xia1 ab   xa   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xia2 ab   xa   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
xfa1 fa   ab   vss  vss  sg13_lv_nmos w=0.3u l=0.13u            $ weak keeper
xfa2 fa   ab   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xka1 fa   ck   xa   vss  sg13_lv_nmos w=0.3u l=0.13u
xka2 fa   ckb  xa   vdd  sg13_lv_pmos w=0.3u l=0.13u
* B, slave of Qp: xb = OR(q, qe) held, q = NOR
xtb1 ab   ck   xb   vss  sg13_lv_nmos w=0.5u l=0.13u
xtb2 ab   ckb  xb   vdd  sg13_lv_pmos w=0.8u l=0.13u
xib1 q    xb   vss  vss  sg13_lv_nmos w=1u l=0.13u              $ drives four gate inputs
xib2 q    xb   vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xfb1 fb   q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xfb2 fb   q    vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xkb1 fb   ckb  xb   vss  sg13_lv_nmos w=0.3u l=0.13u
xkb2 fb   ck   xb   vdd  sg13_lv_pmos w=0.3u l=0.13u
* C, master of Qm: cb = AND(q, mi)
xtc1 dc   ckb  xc   vss  sg13_lv_nmos w=0.5u l=0.13u
xtc2 dc   ck   xc   vdd  sg13_lv_pmos w=0.8u l=0.13u
xic1 cb   xc   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xic2 cb   xc   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
xfc1 fc   cb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xfc2 fc   cb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xkc1 fc   ck   xc   vss  sg13_lv_nmos w=0.3u l=0.13u
xkc2 fc   ckb  xc   vdd  sg13_lv_pmos w=0.3u l=0.13u
* D, slave of Qm: xd = AND held, db = NAND
xtd1 cb   ck   xd   vss  sg13_lv_nmos w=0.5u l=0.13u
xtd2 cb   ckb  xd   vdd  sg13_lv_pmos w=0.8u l=0.13u
xid1 db   xd   vss  vss  sg13_lv_nmos w=0.8u l=0.13u
xid2 db   xd   vdd  vdd  sg13_lv_pmos w=1.6u l=0.13u
xfd1 fd   db   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xfd2 fd   db   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xkd1 fd   ckb  xd   vss  sg13_lv_nmos w=0.3u l=0.13u
xkd2 fd   ck   xd   vdd  sg13_lv_pmos w=0.3u l=0.13u
* E, slave of Qe: qe = AND(C, p)
xte1 de   ck   xe   vss  sg13_lv_nmos w=0.5u l=0.13u
xte2 de   ckb  xe   vdd  sg13_lv_pmos w=0.8u l=0.13u
xie1 qe   xe   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xie2 qe   xe   vdd  vdd  sg13_lv_pmos w=1u l=0.13u
xfe1 fe   qe   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xfe2 fe   qe   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xke1 fe   ckb  xe   vss  sg13_lv_nmos w=0.3u l=0.13u
xke2 fe   ck   xe   vdd  sg13_lv_pmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
xmo1 mo   db   vss  vss  sg13_lv_nmos w=2u l=0.13u              $ modulus out, one gate away
xmo2 mo   db   vdd  vdd  sg13_lv_pmos w=4u l=0.13u
xmq1 qb2  q    vss  vss  sg13_lv_nmos w=1u l=0.13u
xmq2 qb2  q    vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xmq3 o    qb2  vss  vss  sg13_lv_nmos w=3u l=0.13u              $ next cell's clock, about 30 fF
xmq4 o    qb2  vdd  vdd  sg13_lv_pmos w=6u l=0.13u
* h = NOR(xb, ck), that is Qp with ck low
xmh1 g4   xb   vdd  vdd  sg13_lv_pmos w=1.6u l=0.13u
xmh2 h    ck   g4   vdd  sg13_lv_pmos w=1.6u l=0.13u
xmh3 h    xb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xmh4 h    ck   vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xw1  ck   vss  cparasitic c=5f
xw2  ckb  vss  cparasitic c=5f
xw3  q    vss  cparasitic c=3f
xw4  cb   vss  cparasitic c=3f
xw5  o    vss  cparasitic c=5f
xw6  mo   vss  cparasitic c=5f
xw7  h    vss  cparasitic c=3f
.ends div23_cmos
