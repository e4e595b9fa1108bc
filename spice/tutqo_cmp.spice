* tutqo_cmp: continuous-time ready comparator with hysteresis

.subckt tutqo_cmp vdd vss en charge det vtrip vbn ready

* bias, 25u into a pmos diode
xbn pbs vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbsw pb en pbs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, 100u tail
* at slow, 125 c vtrip sits near 0.6 v under a 1.08 v supply, and only a
* pair this wide runs deep enough in weak inversion to leave its tail
* 0.1 v of drain; its area gives about 1 mv sigma of offset
xtail cs pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xin1 o1 det cs cs sg13_lv_pmos w=80u l=0.3u ng=16 as=17.4p ad=15.9p ps=98u pd=88u
xin2 o2 vtrip cs cs sg13_lv_pmos w=80u l=0.3u ng=16 as=17.4p ad=15.9p ps=98u pd=88u

* diode loads with a cross-coupled pair for hysteresis
* cross width at 1.2 of the diodes gives a few mv of hysteresis
xld1 o1 o1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld2 o2 o2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlx1 o1 o2 vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xlx2 o2 o1 vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* second stage, the o2 branch against half the tail
xs2n x o2 vss vss sg13_lv_nmos w=4.4u l=0.5u ng=1 as=1.496p ad=1.496p ps=9.68u pd=9.68u
xs2p x pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* x would float in power-down, so it is pulled to vdd
xxoff x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* above = det over vtrip
xabp above x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xabn above x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ready = above and en and not charge
xchp chb charge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchn chb charge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnap rb above vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp rb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncp rb chb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnan rb above na1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnbn na1 en na2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xncn na2 chb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrdp ready rb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdn ready rb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tutqo_cmp
