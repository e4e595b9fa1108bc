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
* transmission gate, since an nmos alone barely turns on at slow and -40 c
xvbnon ibias en vbn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xvbnonp ibias enb vbn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xvbnoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos bias line, 100u
* wide diode for about 0.15 v of overdrive, so every pmos source off this
* line keeps its current with little headroom, and l=0.3u for a small gate
* area, so the line settles within about 1 ns of enable
xpref vbp vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpdio vbp vbp vdd vdd sg13_lv_pmos w=38.4u l=0.3u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u
xpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference string, 20u through 7 equal rppd units from dref, vref near 0.13 v
* keeps det low enough for the pmos pair at the fast corner
* the trip point sits at 6/7 of vref, near 88% of the final amplitude
xistr vset vbp vdd vdd sg13_lv_pmos w=7.68u l=0.3u ng=2 as=2.611p ad=1.459p ps=16.72u pd=8.44u
xrs7 vset vtrip vss rppd w=1u l=3u
xrs6 vtrip vs5 vss rppd w=1u l=3u
xrs5 vs5 vs4 vss rppd w=1u l=3u
xrs4 vs4 vs3 vss rppd w=1u l=3u
xrs3 vs3 vs2 vss rppd w=1u l=3u
xrs2 vs2 vs1 vss rppd w=1u l=3u
xrs1 vs1 dref vss rppd w=1u l=3u

* amplitude error amplifier
* det and vset sit one vbe below vdd, too high for a pmos pair at the fast
* corner and too low for an nmos pair at the slow one, so pmos followers
* lift both by a matched vgs into an nmos pair
* 100u a follower slews the pair's gates within about 1 ns of enable
xlfa da vbp vdd vdd sg13_lv_pmos w=38.4u l=0.3u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u
xlfb sa vbp vdd vdd sg13_lv_pmos w=38.4u l=0.3u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u
xfa vss det da da sg13_lv_pmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xfb vss vset sa sa sg13_lv_pmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* nmos pair, 400u tail from vbn
xeat ens vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xeaa eaa da ens vss sg13_lv_nmos w=80u l=0.3u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xeab eab sa ens vss sg13_lv_nmos w=80u l=0.3u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* pmos pair on det and vset directly, 200u tail
* it has headroom at slow and -40 c, where the followers run out of it, and
* its det side is added to the nmos pair's vset side through an nmos mirror
xpt pts vbp vdd vdd sg13_lv_pmos w=76.8u l=0.3u ng=16 as=16.13p ad=14.59p ps=98.48u pd=89.48u
xpa pdet det pts pts sg13_lv_pmos w=80u l=0.3u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xpb pvs vset pts pts sg13_lv_pmos w=80u l=0.3u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xpvd pvs pvs vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpnd pdet pdet vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpno eab pdet vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* the vset side, which wins while the amplitude is short, feeds the tail
* replica through a 1:5 mirror, so the line slews at up to 2 ma
* short channels keep the mirror's gate small enough to wake in about 1 ns
xmbd eab eab vdd vdd sg13_lv_pmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
xmbo vgd eab mbs vdd sg13_lv_pmos w=800u l=0.13u ng=200 as=153.2p ad=152p ps=884.6u pd=876u
* series switch, since even with its gate at vdd the 800u device leaks
* several ua at ff and 125 c
xmbs mbs enb vdd vdd sg13_lv_pmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* the wide output mirror leaks about 25 ua at ff and 125 c unless its gate
* sits right at vdd, so both mirror gates are pulled up in power-down
xeaboff eab en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeaaoff eaa en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* matching load on the det side
xmad eaa eaa vdd vdd sg13_lv_pmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* tail replica, a quarter of a tail, so the full 2 ma sets an 8 ma start-up
* maximum in saturation, and about 4.3 ma with the tails in triode at
* slow and -40 c
xrep vgd vgd vss vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u

* loop filter into the tail gate line
* 2k with the 1p and the tail gates, roughly 10 ns, is the loop's dominant pole
xrf vgd vg vss rppd w=1u l=7.4u
xcf vg vss cap_cmim w=26u l=26u

* fast charge: while charge is high the amplifier's 2 ma drives the line
* straight, and the filter comes in afterwards with no step on the line
xrfsw vgd fc vg vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* gate line held at vss in power-down
xvgoff vg enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tails
* 480u so that the triode tail still reaches the regulated amplitude with
* 0.15 v of drain at slow and -40 c
xt1 e1 vg vss vss sg13_lv_nmos w=480u l=0.13u ng=120 as=92.4p ad=91.2p ps=541.4u pd=532.8u
xt2 e2 vg vss vss sg13_lv_nmos w=480u l=0.13u ng=120 as=92.4p ad=91.2p ps=541.4u pd=532.8u
xt3 e3 vg vss vss sg13_lv_nmos w=480u l=0.13u ng=120 as=92.4p ad=91.2p ps=541.4u pd=532.8u
xt4 e4 vg vss vss sg13_lv_nmos w=480u l=0.13u ng=120 as=92.4p ad=91.2p ps=541.4u pd=532.8u

* switched base-bias source, vdd when enabled and vss in power-down
xbbp vbb enb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xbbn vbb enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbb vbb vss cap_cmim w=18u l=18u
.ends tutqo_bias
