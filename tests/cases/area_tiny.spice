* ============================================================================
* area_tiny.spice   Small netlist with a hand-counted device area
* ============================================================================
.subckt area_leaf a b vss n=1
xm1  a  b  vss  vss  sg13_lv_nmos w={2u*n} l=0.5u ng={2*n}    $ 2.08 x 1.36 at n = 1
xw1  a  vss  cparasitic c=5f
.ends area_leaf

.subckt area_tiny a b vdd vss
xm2  a  b  vdd  vdd  sg13_lv_pmos w=1u l=1u                   $ 2.34 x 1.62
xq1  a  b  vss  vss  npn13G2 Nx=2 selft=0                     $ 8.55 x 7.11
xc1  a  vss  cap_cmim w=10u l=10u m=2                          $ 2 x 11.2 x 11.2
xr1  a  b  vss  rppd w=1u
+ l=10u                                                        $ 1.4 x 11.22
xi1  b  a  vdd  vss  sg13g2_inv_1                              $ 1.44 x 3.78
xs1  a  b  vss  area_leaf
xs2  a  b  vss  area_leaf n=2 m=3
.ends area_tiny

.subckt area_coil tp tn ct
l1   tp   n1   0.5n
r1   n1   ct   0.785  tc1=3e-3
l2   ct   n2   0.5n
r2   n2   tn   0.785  tc1=3e-3
.ends area_coil

.subckt area_top a b vdd vss
xt1  a  b  vdd  vss  area_tiny m=2
xk1  a  b  vdd  area_coil
xm9  a  b  vss  vss  sg13_lv_nmos w=1u l=1u                   $ 1.72 x 1.36
.ends area_top
