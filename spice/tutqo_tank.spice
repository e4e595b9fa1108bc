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
* fixed part of the tank, 0.44p, kept small because the switches add about
* 0.26p when off and band 0 must still reach the top of the range at slow
xcf1 c1p c1n cap_cmim w=17u l=17u
* bank bit 0, one unit of 270f a side
* 768u of switch gives the branch a q of 42 at slow, 125 c, and its
* 0.5 pf of junction and overlap a side leaves a third of the unit switched
xcb0p1 c1p s0p1 cap_cmim w=13.35u l=13.35u
xsw01 s0p1 band0 s0n1 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb0n1 c1n s0n1 cap_cmim w=13.35u l=13.35u
* 20k holds the switch nodes at vss with negligible loss
xrs0p1 s0p1 vss vss rppd w=0.5u l=38u
xrs0n1 s0n1 vss vss rppd w=0.5u l=38u
* bank bit 1, two units
xcb1ap1 c1p s1ap1 cap_cmim w=13.35u l=13.35u
xsw1a1 s1ap1 band1 s1an1 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb1an1 c1n s1an1 cap_cmim w=13.35u l=13.35u
xrs1ap1 s1ap1 vss vss rppd w=0.5u l=38u
xrs1an1 s1an1 vss vss rppd w=0.5u l=38u
xcb1bp1 c1p s1bp1 cap_cmim w=13.35u l=13.35u
xsw1b1 s1bp1 band1 s1bn1 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb1bn1 c1n s1bn1 cap_cmim w=13.35u l=13.35u
xrs1bp1 s1bp1 vss vss rppd w=0.5u l=38u
xrs1bn1 s1bn1 vss vss rppd w=0.5u l=38u
* varactor bias, 5k with 0.5p filters the tuning line for each core
xrt1 vtune vt1 vss rppd w=0.5u l=9.4u
xct1 vt1 vss cap_cmim w=18u l=18u

* core 2
xcc2p c2n b2p cap_cmim w=8.2u l=8.2u
xcc2n c2p b2n cap_cmim w=8.2u l=8.2u
xrb2p b2p vbb vss rppd w=0.5u l=6.1u
xrb2n b2n vbb vss rppd w=0.5u l=6.1u
xcf2 c2p c2n cap_cmim w=17u l=17u
xcb0p2 c2p s0p2 cap_cmim w=13.35u l=13.35u
xsw02 s0p2 band0 s0n2 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb0n2 c2n s0n2 cap_cmim w=13.35u l=13.35u
xrs0p2 s0p2 vss vss rppd w=0.5u l=38u
xrs0n2 s0n2 vss vss rppd w=0.5u l=38u
xcb1ap2 c2p s1ap2 cap_cmim w=13.35u l=13.35u
xsw1a2 s1ap2 band1 s1an2 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb1an2 c2n s1an2 cap_cmim w=13.35u l=13.35u
xrs1ap2 s1ap2 vss vss rppd w=0.5u l=38u
xrs1an2 s1an2 vss vss rppd w=0.5u l=38u
xcb1bp2 c2p s1bp2 cap_cmim w=13.35u l=13.35u
xsw1b2 s1bp2 band1 s1bn2 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb1bn2 c2n s1bn2 cap_cmim w=13.35u l=13.35u
xrs1bp2 s1bp2 vss vss rppd w=0.5u l=38u
xrs1bn2 s1bn2 vss vss rppd w=0.5u l=38u
xrt2 vtune vt2 vss rppd w=0.5u l=9.4u
xct2 vt2 vss cap_cmim w=18u l=18u

* core 3
xcc3p c3n b3p cap_cmim w=8.2u l=8.2u
xcc3n c3p b3n cap_cmim w=8.2u l=8.2u
xrb3p b3p vbb vss rppd w=0.5u l=6.1u
xrb3n b3n vbb vss rppd w=0.5u l=6.1u
xcf3 c3p c3n cap_cmim w=17u l=17u
xcb0p3 c3p s0p3 cap_cmim w=13.35u l=13.35u
xsw03 s0p3 band0 s0n3 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb0n3 c3n s0n3 cap_cmim w=13.35u l=13.35u
xrs0p3 s0p3 vss vss rppd w=0.5u l=38u
xrs0n3 s0n3 vss vss rppd w=0.5u l=38u
xcb1ap3 c3p s1ap3 cap_cmim w=13.35u l=13.35u
xsw1a3 s1ap3 band1 s1an3 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb1an3 c3n s1an3 cap_cmim w=13.35u l=13.35u
xrs1ap3 s1ap3 vss vss rppd w=0.5u l=38u
xrs1an3 s1an3 vss vss rppd w=0.5u l=38u
xcb1bp3 c3p s1bp3 cap_cmim w=13.35u l=13.35u
xsw1b3 s1bp3 band1 s1bn3 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb1bn3 c3n s1bn3 cap_cmim w=13.35u l=13.35u
xrs1bp3 s1bp3 vss vss rppd w=0.5u l=38u
xrs1bn3 s1bn3 vss vss rppd w=0.5u l=38u
xrt3 vtune vt3 vss rppd w=0.5u l=9.4u
xct3 vt3 vss cap_cmim w=18u l=18u

* core 4
xcc4p c4n b4p cap_cmim w=8.2u l=8.2u
xcc4n c4p b4n cap_cmim w=8.2u l=8.2u
xrb4p b4p vbb vss rppd w=0.5u l=6.1u
xrb4n b4n vbb vss rppd w=0.5u l=6.1u
xcf4 c4p c4n cap_cmim w=17u l=17u
xcb0p4 c4p s0p4 cap_cmim w=13.35u l=13.35u
xsw04 s0p4 band0 s0n4 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb0n4 c4n s0n4 cap_cmim w=13.35u l=13.35u
xrs0p4 s0p4 vss vss rppd w=0.5u l=38u
xrs0n4 s0n4 vss vss rppd w=0.5u l=38u
xcb1ap4 c4p s1ap4 cap_cmim w=13.35u l=13.35u
xsw1a4 s1ap4 band1 s1an4 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb1an4 c4n s1an4 cap_cmim w=13.35u l=13.35u
xrs1ap4 s1ap4 vss vss rppd w=0.5u l=38u
xrs1an4 s1an4 vss vss rppd w=0.5u l=38u
xcb1bp4 c4p s1bp4 cap_cmim w=13.35u l=13.35u
xsw1b4 s1bp4 band1 s1bn4 vss sg13_lv_nmos w=768u l=0.13u ng=192 as=147.12p ad=145.92p ps=849.56u pd=840.96u
xcb1bn4 c4n s1bn4 cap_cmim w=13.35u l=13.35u
xrs1bp4 s1bp4 vss vss rppd w=0.5u l=38u
xrs1bn4 s1bn4 vss vss rppd w=0.5u l=38u
xrt4 vtune vt4 vss rppd w=0.5u l=9.4u
xct4 vt4 vss cap_cmim w=18u l=18u
.ends tutqo_tank
