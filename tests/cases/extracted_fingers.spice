* deliberate small extraction: a tail of three fingers, one drawn the other way round
.subckt cell a b t vbn vcc vss
Cw0 a b 1.5e-15
X0 t vbn vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 vss vbn t vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 t vbn vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 a vbn t vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 t vbn vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
Xq1 a b t vss npn13g2 nx=1
Xq2 b a t vss npn13g2 nx=1 selft=1
X5 vcc a vss rppd l=2.68u w=0.5u b=0
.ends cell
