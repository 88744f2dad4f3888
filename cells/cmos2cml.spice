* ============================================================================
* cmos2cml.spice   CMOS to CML level converter
* ============================================================================
* a is a CMOS input on vdd. op/on swing from vcc down by 0.3 V, the levels of
* div23_cml. vbn is the gate line of the 50 uA nmos mirror.
.subckt cmos2cml a op on vbn vcc vdd vss

* complement
xmi1 ab   a    vss  vss  sg13_lv_nmos w=1u l=0.13u              $ light load, fast edge
xmi2 ab   a    vdd  vdd  sg13_lv_pmos w=2u l=0.13u

* switched pair, gates swing rail to rail
xmp1 on   a    t    vss  sg13_lv_nmos w=2u l=0.13u              $ 100 uA, fully steered at 1.14 V
xmp2 op   ab   t    vss  sg13_lv_nmos w=2u l=0.13u
xmt  t    vbn  vss  vss  sg13_lv_nmos w=8u l=1u ng=4            $ 2x the diode
xrp  vcc  op   vss  rppd w=0.5u l=5.63u                         $ 3 kOhm, 0.3 V at 100 uA
xrn  vcc  on   vss  rppd w=0.5u l=5.63u

* wire loads
xw1  op   vss  cparasitic c=10f
xw2  on   vss  cparasitic c=10f
xw3  ab   vss  cparasitic c=2f
.ends cmos2cml
