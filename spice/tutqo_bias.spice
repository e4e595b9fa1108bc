* tutqo_bias: tail bias with amplitude regulation, power-down and fast charge

.subckt tutqo_bias vdd vss en charge ibias det dref vtrip vbb vbn e1 e2 e3 e4

* enable logic
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfcap fcb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfcbp fcb charge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfcan fcb en fcx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfcbn fcx charge vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfcp fc fcb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfcn fc fcb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ibias input, 100u at the density of the 25u bias line
xib ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* bias line vbn follows the input only while enabled
xvbnon ibias en vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvbnoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos bias line, 100u
* wide diode for about 0.15v of overdrive, so every pmos source off this
* line keeps its current with little headroom
xpref vbp vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpdio vbp vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference string, 20u through 7 equal rppd units from dref
* the trip point sits at 6/7 of vref, about 88% of the final amplitude
xistr vset vbp vdd vdd sg13_lv_pmos w=12.8u l=0.5u ng=4 as=3.392p ad=2.432p ps=21.32u pd=14.32u
xrs7 vset vtrip vss rppd w=1u l=5.2u
xrs6 vtrip vs5 vss rppd w=1u l=5.2u
xrs5 vs5 vs4 vss rppd w=1u l=5.2u
xrs4 vs4 vs3 vss rppd w=1u l=5.2u
xrs3 vs3 vs2 vss rppd w=1u l=5.2u
xrs2 vs2 vs1 vss rppd w=1u l=5.2u
xrs1 vs1 dref vss rppd w=1u l=5.2u

* amplitude error amplifier
* det and vset sit one vbe below vdd, too high for a pmos pair at the fast
* corner and too low for an nmos pair at the slow one, so pmos followers
* lift both by a matched vgs into an nmos pair
xlfa da vbp vdd vdd sg13_lv_pmos w=12.8u l=0.5u ng=4 as=3.392p ad=2.432p ps=21.32u pd=14.32u
xlfb sa vbp vdd vdd sg13_lv_pmos w=12.8u l=0.5u ng=4 as=3.392p ad=2.432p ps=21.32u pd=14.32u
xfa vss det da da sg13_lv_pmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xfb vss vset sa sa sg13_lv_pmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* nmos pair, 200u tail from vbn
xeat ens vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xeaa eaa da ens vss sg13_lv_nmos w=160u l=0.5u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
xeab eab sa ens vss sg13_lv_nmos w=160u l=0.5u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* the vset side, which wins while the amplitude is short, feeds the tail replica
* wide mirrors leave the pair's drains room above its source
xmbd eab eab vdd vdd sg13_lv_pmos w=80u l=0.3u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xmbo vgd eab vdd vdd sg13_lv_pmos w=80u l=0.3u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* the det side is copied for the fast-charge pull-down
xmad eaa eaa vdd vdd sg13_lv_pmos w=80u l=0.3u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xmao eax eaa vdd vdd sg13_lv_pmos w=80u l=0.3u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xeal eax eax vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* tail replica, 1/30 of a tail, so the full 200u sets a 6m start-up maximum
* and the regulated current sits near the middle of the pair's range
xrep vgd vgd vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* loop filter into the tail gate line
xrf vgd vg vss rppd w=1u l=1.7u
xcf vg vss cap_cmim w=18u l=18u

* fast charge, about 3m while charge is high
* the switched replica at 0.4 of the tail width lands the line at the start-up level
xfcs fcs fcb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xrfc fcs vg vss rppd w=4u l=2.8u
xfcsw vg fc fcr vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xfcrep fcr vg vss vss sg13_lv_nmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u

* the amplitude loop keeps control during fast charge
* ten times the off-side current of the pair is taken from the fast-charge
* current, so the cores cannot run at the start-up maximum once the
* amplitude has arrived
xfcpd fcq eax vss vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xfcpdsw vg fc fcq vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* the filter would stop the fast charge, so it is bypassed meanwhile
xrfsw vgd fc vg vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* gate line held at vss in power-down
xvgoff vg enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tails, 7.2m at start-up with 0.13v of drain at slow and -40 c
xt1 e1 vg vss vss sg13_lv_nmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u
xt2 e2 vg vss vss sg13_lv_nmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u
xt3 e3 vg vss vss sg13_lv_nmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u
xt4 e4 vg vss vss sg13_lv_nmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u

* switched base-bias source, vdd when enabled and vss in power-down
xbbp vbb enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbbn vbb enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbb vbb vss cap_cmim w=18u l=18u
.ends tutqo_bias
