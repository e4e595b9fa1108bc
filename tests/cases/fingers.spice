* three fingers of one varactor, one of another, a dummy, a device and a capacitor
.subckt cell a b c vss
X0 c a c vss sg13_lv_nmos ad=0.38p pd=2.38u as=3p ps=20u w=2u l=0.3u pre_layout=0
X1 c b c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.3u pre_layout=0
X2 c a c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.3u pre_layout=0
X3 c a c vss sg13_lv_nmos ad=0.68p pd=4.68u
+ as=0 ps=0 w=2u l=0.3u pre_layout=0
X4 c a c vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
Xq1 a b c vss npn13g2 nx=2
Cw0 a vss 1.5e-15
.ends
