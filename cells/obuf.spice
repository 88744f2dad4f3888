* ============================================================================
* obuf.spice   CML to CMOS clock output buffer
* ============================================================================
* The clock is AC-coupled twice: onto the first CML stage, whose gates sit at
* the bias diode, and after the second onto a self-biased inverter, which then
* switches at its own threshold at every corner. The duty cycle follows from
* that alone. Two CML stages give the inverter a swing near 0.6 V, because at
* ss and -40 C an inverter biased at vdd/2 has a gain near 1 at 3 GHz. vcc is
* not used.
.subckt obuf ip in out en ib vcc vdd vss

* enable
xm_e1   enb  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
xm_e2   enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Bias from ib, 50 uA
* ----------------------------------------------------------------------------
xr_ib   ib   nb   vss  rppd w=1u l=23u                   $ 6 kOhm lifts ib, and so the pair gates, to 0.8 V
xm_ib   nb   nb   vss  vss  sg13_lv_nmos w=4u  l=0.5u ng=2
xm_ibo  nb   enb  vss  vss  sg13_lv_nmos w=1u  l=0.13u   $ cuts both tails when off
xc_ib   ib   vss  cap_cmim w=10u l=10u                   $ quiet gate bias for the pair

* ----------------------------------------------------------------------------
* Two CML stages, 0.6 mA and 0.75 mA
* ----------------------------------------------------------------------------
xc_ip   ip   gp   cap_cmim w=8u l=8u                     $ 100 fF, 4x the pair gate
xc_in   in   gn   cap_cmim w=8u l=8u
xr_gp   gp   ib   vss  rppd w=0.5u l=39u                 $ 20 kOhm, corner near 80 MHz
xr_gn   gn   ib   vss  rppd w=0.5u l=39u
xm_p1   an   gp   t1   vss  sg13_lv_nmos w=16u l=0.13u ng=4  $ wide for gain at 0.3 mA a side
xm_p2   ap   gn   t1   vss  sg13_lv_nmos w=16u l=0.13u ng=4
xm_t1   t1   nb   vss  vss  sg13_lv_nmos w=48u l=0.5u ng=12  $ 12x the diode
xr_a1   vdd  ap   vss  rppd w=2u l=7.4u                  $ 1 kOhm, 0.6 V swing
xr_a2   vdd  an   vss  rppd w=2u l=7.4u

xm_q1   bn   ap   t2   vss  sg13_lv_nmos w=16u l=0.13u ng=4
xm_q2   bp   an   t2   vss  sg13_lv_nmos w=16u l=0.13u ng=4
xm_t2   t2   nb   vss  vss  sg13_lv_nmos w=60u l=0.5u ng=15  $ 15x the diode
xr_b1   vdd  bp   vss  rppd w=2u l=7.4u                  $ 1 kOhm, 0.75 V swing
xr_b2   vdd  bn   vss  rppd w=2u l=7.4u

* ----------------------------------------------------------------------------
* Self-biased inverters, each AC-coupled
* ----------------------------------------------------------------------------
* The inverter on bn only loads the second stage like the one on bp.
xm_hd   vh   enb  vdd  vdd  sg13_lv_pmos w=40u l=0.13u ng=8  $ header and footer, no crowbar current when off
xm_ft   vf   en   vss  vss  sg13_lv_nmos w=20u l=0.13u ng=4
xc_bp   bp   cp   cap_cmim w=8u l=8u                     $ 100 fF, 6x the inverter gate
xc_bn   bn   cn   cap_cmim w=8u l=8u
xr_fp   cp   dp   vss  rppd w=0.5u l=39u                 $ 20 kOhm feedback sets the threshold
xr_fn   cn   dn   vss  rppd w=0.5u l=39u
xm_ip1  dp   cp   vh   vdd  sg13_lv_pmos w=8u  l=0.13u ng=2
xm_ip2  dp   cp   vf   vss  sg13_lv_nmos w=4u  l=0.13u
xm_in1  dn   cn   vh   vdd  sg13_lv_pmos w=8u  l=0.13u ng=2
xm_in2  dn   cn   vf   vss  sg13_lv_nmos w=4u  l=0.13u

* off state: dp low, so out is low
xm_pk1  dp   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xm_pk2  dn   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Inverter chain to the output, fanout 2
* ----------------------------------------------------------------------------
xm_fp1  fp   dp   vdd  vdd  sg13_lv_pmos w=16u l=0.13u ng=4
xm_fp2  fp   dp   vss  vss  sg13_lv_nmos w=8u  l=0.13u ng=2
xm_op   out  fp   vdd  vdd  sg13_lv_pmos w=32u l=0.13u ng=8  $ 50 fF in about 35 ps at tt
xm_on   out  fp   vss  vss  sg13_lv_nmos w=16u l=0.13u ng=4

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xw1   ap   vss  cparasitic c=10f
xw2   an   vss  cparasitic c=10f
xw3   bp   vss  cparasitic c=10f
xw4   bn   vss  cparasitic c=10f
xw5   gp   vss  cparasitic c=3f
xw6   gn   vss  cparasitic c=3f
xw7   dp   vss  cparasitic c=5f
xw8   dn   vss  cparasitic c=5f
xw9   fp   vss  cparasitic c=5f
xw10  out  vss  cparasitic c=10f
.ends obuf
