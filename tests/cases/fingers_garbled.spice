.subckt cell a c vss
X0 c a c vss sg13_lv_nmos ad=0.38p pd=2.38u as=three ps=20u w=2u l=0.3u
.ends
