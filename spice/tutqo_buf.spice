* tutqo_buf

.subckt tutqo_buf vdd vss c1p c1n c2p c2n c3p c3n c4p c4n buf_en vbn outp outn

* collector taps
xtap1p c1p inp cap_cmim w=2.2u l=2.2u
xtap2p c2p inp cap_cmim w=2.2u l=2.2u
xtap3p c3p inp cap_cmim w=2.2u l=2.2u
xtap4p c4p inp cap_cmim w=2.2u l=2.2u
xtap1n c1n inn cap_cmim w=2.2u l=2.2u
xtap2n c2n inn cap_cmim w=2.2u l=2.2u
xtap3n c3n inn cap_cmim w=2.2u l=2.2u
xtap4n c4n inn cap_cmim w=2.2u l=2.2u

* base bias
* the feed is switched off and the bases pulled to vss while buf_en is low,
* since the tail leaks about 15 ua at fast and 125 c with its gate at vss
xsupply feed enb vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrquiet feed quiet vss rppd w=1u l=1.66u b=0
xcquiet quiet vss cap_cmim w=20u l=20u
xrbp quiet inp vss rppd w=1u l=7.5u b=0
xrbn quiet inn vss rppd w=1u l=7.5u b=0

* pair and loads
xqp outn inp tail vss npn13G2 Nx=4
xqn outp inn tail vss npn13G2 Nx=4
xrlp vdd outp vss rppd w=6u l=1.0u b=0
xrln vdd outn vss rppd w=6u l=1.0u b=0

* tail
xtail1 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail2 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail3 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail4 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail5 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail6 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail7 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail8 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail9 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xtail10 tail tailgate vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* tail bias
* vbn stays up in power-down, so buf_en opens the reference branch's drain
* as well as the mirror output; the bump on vbn stays small because only
* the 4u reference hangs on it
xref refd vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrefsw pgate buf_en refd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpmirror mirrord pgate vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xconnect tailgate enb mirrord vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xndiode tailgate tailgate vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* enable
xinvp enb buf_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn enb buf_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdischarge quiet enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpulldown tailgate enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends tutqo_buf
