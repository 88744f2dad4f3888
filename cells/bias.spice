* ============================================================================
* bias.spice   Current-mode bandgap, bias currents and vmid
* ============================================================================
.subckt bias vcc vss en vmid ib_vco ib_buf ib_div ib_cp ib_obuf

* ----------------------------------------------------------------------------
* vmid temperature law
* ----------------------------------------------------------------------------
* vmid is a mix of a diode voltage (CTAT) and a PTAT current in a resistor.
* vmid_ctat sets the temperature coefficient alone: 0.565 is flat, smaller
* rises with temperature, larger falls. vmid_nom is the value at 27 C.
.param vmid_nom  = 0.6
.param vmid_ctat = 0.565
.param vbe_ref   = 0.693                    $ Q4 diode at 27 C with its load, typical
.param iptat_ref = 3.89u                    $ PTAT copy at 27 C, typical
.param r_par     = {(vmid_nom - vmid_ctat*vbe_ref)/iptat_ref}
.param r_ctat    = {r_par/vmid_ctat}
.param r_ground  = {r_par/(1 - vmid_ctat)}

* ----------------------------------------------------------------------------
* Enable level shift to vcc
* ----------------------------------------------------------------------------
* en swings only to vdd, so the first pmos is long and weak: with its gate at
* vdd it leaks well below what the nmos sinks.
xm_en1  enb  en   vcc  vcc  sg13_lv_pmos w=0.5u l=2u    ng=1   $ weak, gate at vdd when on
xm_en2  enb  en   vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ overrides xm_en1 at any vdd
xm_en3  env  enb  vcc  vcc  sg13_lv_pmos w=1u   l=0.13u ng=1
xm_en4  env  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Bandgap core
* ----------------------------------------------------------------------------
* pmos mirror, 10 uA a branch
xm_a    qa   pg   vcc  vcc  sg13_lv_pmos w=10u  l=1u    ng=2   $ unit 10 uA, Vsg 0.5 V
xm_b    qb   pg   vcc  vcc  sg13_lv_pmos w=10u  l=1u    ng=2   $ every pg copy is this unit or a part of it

* diodes 1:8, self-heating off: below 0.1 K at these currents, and its thermal
* node stalls the DC solution at ss and -40 C
xq1     qa   qa   vss  vss  npn13G2 Nx=1 selft=0            $ 3.9 uA PTAT at 27 C
xq2     qe   qe   vss  vss  npn13G2 Nx=8 selft=0            $ dVbe = VT ln 8
xr0     qb   qe   vss  rppd w=0.5u l=28.5u                   $ 14.9 kOhm, PTAT share for a flat current

* Vbe/R1 resistors, tapped at half to bring the amplifier input near 0.35 V
xr1a    qa   ta   vss  rppd w=0.5u l=109.5u                  $ 2 x 57 kOhm, 6.1 uA of Vbe/R1
xr1b    ta   vss  vss  rppd w=0.5u l=109.5u
xr1c    qb   tb   vss  rppd w=0.5u l=109.5u
xr1d    tb   vss  vss  rppd w=0.5u l=109.5u

* error amplifier, pmos pair for the low input level
xm_ot   ot   pg   vcc  vcc  sg13_lv_pmos w=2.5u l=1u    ng=1   $ 2.5 uA tail, low gm for the loop bandwidth
xm_ia   od   ta   ot   vcc  sg13_lv_pmos w=16u  l=2u    ng=4   $ weak inversion, large area for offset
xm_ib   oa   tb   ot   vcc  sg13_lv_pmos w=16u  l=2u    ng=4
xm_la   od   od   vss  vss  sg13_lv_nmos w=2u   l=4u    ng=1   $ long for gain
xm_lb   oa   od   vss  vss  sg13_lv_nmos w=2u   l=4u    ng=1
xc_oa   oa   vss  cap_cmim w=37u l=37u                       $ 2 pF, dominant pole well below the pg pole

* second stage sets the mirror current through a pmos diode
xm_cs   pg   oa   vss  vss  sg13_lv_nmos w=11u  l=4u    ng=2   $ puts oa at od for 10 uA, no systematic offset
xm_pd   pg   pg   vcc  vcc  sg13_lv_pmos w=10u  l=1u    ng=2   $ one unit, low pg impedance

* ----------------------------------------------------------------------------
* PTAT copy and start-up
* ----------------------------------------------------------------------------
* Q3 repeats the PTAT current of Q1. Its copy in st holds the kick off once
* the diodes conduct, which the resistor-only false state never does. The kick
* charges the compensation capacitor, so the loop starts near its own level.
xq3     pq   qa   vss  vss  npn13G2 Nx=1 selft=0
xm_pq   pq   pq   vcc  vcc  sg13_lv_pmos w=5u   l=1u    ng=1   $ half unit for 3.9 uA
xm_ps   st   pq   vcc  vcc  sg13_lv_pmos w=20u  l=1u    ng=4   $ 4x PTAT against a 2 uA sink
xm_sw   st   env  vss  vss  sg13_lv_nmos w=0.3u l=40u   ng=1   $ weak sink, about 2 uA
xm_sd   st   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static switches are minimum size
xm_k1   kx   enb  vcc  vcc  sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_k2   oa   st   kx   vcc  sg13_lv_pmos w=0.3u l=8u    ng=1   $ about 1 uA, a slow ramp that limits the overshoot

* ----------------------------------------------------------------------------
* Power down
* ----------------------------------------------------------------------------
xm_off1 pg   env  vcc  vcc  sg13_lv_pmos w=1u   l=0.13u ng=1   $ holds every copy off
xm_off2 oa   enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
xm_off3 pq   env  vcc  vcc  sg13_lv_pmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Bandgap voltage and vmid reference
* ----------------------------------------------------------------------------
xm_bg   vbg  pg   vcc  vcc  sg13_lv_pmos w=5u   l=1u    ng=1   $ half the core current into 2 R1 gives vbg
xr_bg   vbg  vss  vss  rppd w=0.5u l=438u                    $ 4 x R1 halves

xm_q4   q4   pg   vcc  vcc  sg13_lv_pmos w=5u   l=1u    ng=1   $ 5 uA
xq4     q4   q4   vss  vss  npn13G2 Nx=1 selft=0            $ CTAT source of the vmid mix
xm_pr   vref pq   vcc  vcc  sg13_lv_pmos w=5u   l=1u    ng=1   $ PTAT copy
xr_ct   q4   vref vss  rppd w=0.5u l={r_ctat/260*0.5e-6}    $ 260 Ohm/sq
xr_gd   vref vss  vss  rppd w=0.5u l={r_ground/260*0.5e-6}
xc_ref  vref vss  cap_cmim w=10u l=10u                       $ filters the reference

* ----------------------------------------------------------------------------
* vmid buffer, class AB
* ----------------------------------------------------------------------------
* nmos bias
xm_nb   nb   pg   vcc  vcc  sg13_lv_pmos w=2.5u l=1u    ng=1   $ 2.5 uA
xm_nd   nb   nb   vss  vss  sg13_lv_nmos w=2u   l=8u    ng=1   $ long, matches xm_bot at its higher Vds

* input stage, vmid on the diode side for negative feedback
xm_vt   vt   pg   vcc  vcc  sg13_lv_pmos w=5u   l=1u    ng=1   $ 5 uA tail
xm_v1   vd   vmid vt   vcc  sg13_lv_pmos w=8u   l=1u    ng=2   $ pmos pair for the 0.6 V input
xm_v2   gn   vref vt   vcc  sg13_lv_pmos w=8u   l=1u    ng=2
xm_v3   vd   vd   vss  vss  sg13_lv_nmos w=1u   l=4u    ng=1   $ vd near gn, no systematic offset
xm_v4   gn   vd   vss  vss  sg13_lv_nmos w=1u   l=4u    ng=1

* floating class-AB control
xm_top  gp   pg   vcc  vcc  sg13_lv_pmos w=5u   l=1u    ng=1   $ 5 uA
xm_bot  gn   nb   vss  vss  sg13_lv_nmos w=3.7u l=8u    ng=2   $ 5 uA, trimmed to xm_top
xm_fp   gn   vbp  gp   vcc  sg13_lv_pmos w=2u   l=0.13u ng=1   $ 2.5 uA each when idle
xm_fn   gp   vbn  gn   vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* translinear references for the quiescent output current
xm_bn0  vbn  pg   vcc  vcc  sg13_lv_pmos w=2.5u l=1u    ng=1   $ 2.5 uA
xm_bn1  vbn  vbn  bn1  vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ replica of xm_fn
xm_bn2  bn1  bn1  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ replica of xm_out_n / 4
xm_bp2  bp1  bp1  vcc  vcc  sg13_lv_pmos w=4u   l=0.13u ng=1   $ replica of xm_out_p / 4
xm_bp1  vbp  vbp  bp1  vcc  sg13_lv_pmos w=2u   l=0.13u ng=1   $ replica of xm_fp
xm_bp0  vbp  nb   vss  vss  sg13_lv_nmos w=2u   l=8u    ng=1   $ 2.5 uA

* output stage, 20 uA quiescent
xm_out_p vmid gp  vcc  vcc  sg13_lv_pmos w=16u  l=0.13u ng=4  $ wide for the preset current
xm_out_n vmid gn  vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=2
xc_cp   vmid gp   cap_cmim w=7u l=7u                         $ 74 fF Miller, pmos side
xc_cn   vmid gn   cap_cmim w=7u l=7u                         $ Miller, nmos side

* power down of the buffer
xm_off4 gp   env  vcc  vcc  sg13_lv_pmos w=1u   l=0.13u ng=1
xm_off5 gn   enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output currents, sourced from vcc
* ----------------------------------------------------------------------------
xm_vco  ib_vco  pg vcc vcc sg13_lv_pmos w=100u l=1u ng=20   $ 10 units
xm_buf  ib_buf  pg vcc vcc sg13_lv_pmos w=50u  l=1u ng=10   $ 5 units
xm_div  ib_div  pg vcc vcc sg13_lv_pmos w=50u  l=1u ng=10   $ 5 units
xm_cp   ib_cp   pg vcc vcc sg13_lv_pmos w=20u  l=1u ng=4    $ 2 units
xm_obuf ib_obuf pg vcc vcc sg13_lv_pmos w=50u  l=1u ng=10   $ 5 units

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xw1  pg      vss cparasitic c=30f
xw2  vmid    vss cparasitic c=40f
xw3  ib_vco  vss cparasitic c=20f
xw4  ib_buf  vss cparasitic c=20f
xw5  ib_div  vss cparasitic c=20f
xw6  ib_cp   vss cparasitic c=20f
xw7  ib_obuf vss cparasitic c=20f
xw8  vref    vss cparasitic c=5f
.ends bias
