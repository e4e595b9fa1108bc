* tutqo_tank: cross-coupling, base feed, coarse bank and varactor bias of the four cores

.subckt tutqo_tank c1p c1n b1p b1n vt1 c2p c2n b2p b2n vt2
+ c3p c3n b3p b3n vt3 c4p c4n b4p b4n vt4 vbb vtune band0 band1 vss

* core 1
* cc = 100f against about 70f of cpi sets the coupling ratio near 0.6
xcc1p c1n b1p cap_cmim w=8.2u l=8.2u
xcc1n c1p b1n cap_cmim w=8.2u l=8.2u
* 3.3k drops about 15 mv of base current and barely loads the tank
xrb1p b1p vbb vss rppd w=0.5u l=6.1u
xrb1n b1n vbb vss rppd w=0.5u l=6.1u
* fixed part of the tank, the 80.2p port inductance needs about 0.86p in all
xcf1 c1p c1n cap_cmim w=21.1u l=21.1u
* bank bit 0, 90f a side, switch sized for a q near 20 against its off capacitance
xcb0p1 c1p s0p1 cap_cmim w=7.7u l=7.7u
xsw01 s0p1 band0 s0n1 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xcb0n1 c1n s0n1 cap_cmim w=7.7u l=7.7u
* 20k holds the switch nodes at vss with negligible loss
xrs0p1 s0p1 vss vss rppd w=0.5u l=38u
xrs0n1 s0n1 vss vss rppd w=0.5u l=38u
* bank bit 1, twice bit 0
xcb1p1 c1p s1p1 cap_cmim w=10.9u l=10.9u
xsw11 s1p1 band1 s1n1 vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xcb1n1 c1n s1n1 cap_cmim w=10.9u l=10.9u
xrs1p1 s1p1 vss vss rppd w=0.5u l=38u
xrs1n1 s1n1 vss vss rppd w=0.5u l=38u
* varactor bias, 5k with 0.5p filters the tuning line for each core
xrt1 vtune vt1 vss rppd w=0.5u l=9.4u
xct1 vt1 vss cap_cmim w=18u l=18u

* core 2
xcc2p c2n b2p cap_cmim w=8.2u l=8.2u
xcc2n c2p b2n cap_cmim w=8.2u l=8.2u
xrb2p b2p vbb vss rppd w=0.5u l=6.1u
xrb2n b2n vbb vss rppd w=0.5u l=6.1u
xcf2 c2p c2n cap_cmim w=21.1u l=21.1u
xcb0p2 c2p s0p2 cap_cmim w=7.7u l=7.7u
xsw02 s0p2 band0 s0n2 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xcb0n2 c2n s0n2 cap_cmim w=7.7u l=7.7u
xrs0p2 s0p2 vss vss rppd w=0.5u l=38u
xrs0n2 s0n2 vss vss rppd w=0.5u l=38u
xcb1p2 c2p s1p2 cap_cmim w=10.9u l=10.9u
xsw12 s1p2 band1 s1n2 vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xcb1n2 c2n s1n2 cap_cmim w=10.9u l=10.9u
xrs1p2 s1p2 vss vss rppd w=0.5u l=38u
xrs1n2 s1n2 vss vss rppd w=0.5u l=38u
xrt2 vtune vt2 vss rppd w=0.5u l=9.4u
xct2 vt2 vss cap_cmim w=18u l=18u

* core 3
xcc3p c3n b3p cap_cmim w=8.2u l=8.2u
xcc3n c3p b3n cap_cmim w=8.2u l=8.2u
xrb3p b3p vbb vss rppd w=0.5u l=6.1u
xrb3n b3n vbb vss rppd w=0.5u l=6.1u
xcf3 c3p c3n cap_cmim w=21.1u l=21.1u
xcb0p3 c3p s0p3 cap_cmim w=7.7u l=7.7u
xsw03 s0p3 band0 s0n3 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xcb0n3 c3n s0n3 cap_cmim w=7.7u l=7.7u
xrs0p3 s0p3 vss vss rppd w=0.5u l=38u
xrs0n3 s0n3 vss vss rppd w=0.5u l=38u
xcb1p3 c3p s1p3 cap_cmim w=10.9u l=10.9u
xsw13 s1p3 band1 s1n3 vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xcb1n3 c3n s1n3 cap_cmim w=10.9u l=10.9u
xrs1p3 s1p3 vss vss rppd w=0.5u l=38u
xrs1n3 s1n3 vss vss rppd w=0.5u l=38u
xrt3 vtune vt3 vss rppd w=0.5u l=9.4u
xct3 vt3 vss cap_cmim w=18u l=18u

* core 4
xcc4p c4n b4p cap_cmim w=8.2u l=8.2u
xcc4n c4p b4n cap_cmim w=8.2u l=8.2u
xrb4p b4p vbb vss rppd w=0.5u l=6.1u
xrb4n b4n vbb vss rppd w=0.5u l=6.1u
xcf4 c4p c4n cap_cmim w=21.1u l=21.1u
xcb0p4 c4p s0p4 cap_cmim w=7.7u l=7.7u
xsw04 s0p4 band0 s0n4 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xcb0n4 c4n s0n4 cap_cmim w=7.7u l=7.7u
xrs0p4 s0p4 vss vss rppd w=0.5u l=38u
xrs0n4 s0n4 vss vss rppd w=0.5u l=38u
xcb1p4 c4p s1p4 cap_cmim w=10.9u l=10.9u
xsw14 s1p4 band1 s1n4 vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
xcb1n4 c4n s1n4 cap_cmim w=10.9u l=10.9u
xrs1p4 s1p4 vss vss rppd w=0.5u l=38u
xrs1n4 s1n4 vss vss rppd w=0.5u l=38u
xrt4 vtune vt4 vss rppd w=0.5u l=9.4u
xct4 vt4 vss cap_cmim w=18u l=18u
.ends tutqo_tank
