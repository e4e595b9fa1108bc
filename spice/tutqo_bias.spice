* tutqo_bias: tail bias as two cascaded loops, with power-down
* charge is a port for the sequencer's charge but reaches no device here:
* the fast charge (the boost below) acts on en alone, and charge only holds
* ready low in tutqo_cmp

.subckt tutqo_bias vdd vss en charge ibias det dref vtrip vbb vbn e1 e2 e3 e4 band0 band1

* enable, sized for the switch gates across the block
* twice the nmos width for equal edges
xenbp enb en vdd vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u

* band code for the pmos switches, gated by en so that no band switch
* conducts in power-down
* minimum-size nand gates, they only hold a gate
xib0pa band0b band0 vdd vdd sg13_lv_pmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xib0pb band0b en vdd vdd sg13_lv_pmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xib0na band0b band0 nb0 vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xib0nb nb0 en vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xib1pa band1b band1 vdd vdd sg13_lv_pmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xib1pb band1b en vdd vdd sg13_lv_pmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xib1na band1b band1 nb1 vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xib1nb nb1 en vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* ibias input and the nmos bias line
* vbn is never switched: ibias holds it in power-down at no supply cost
* 2 kohm of rsil above the diode lifts the pin by 0.2 v at 27 c, a drop
* that follows rsil's +3100 ppm/k for the start-up maximum below
xrsg ibias ibd vss rsil w=1u l=285u
* 8u x 0.5u diode at 100u, the master of every nmos mirror in the macro
xib ibd ibd vss vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
* filter into the line, no dc
xrbn ibd vbn vss rppd w=1u l=3u

* pmos bias line, 100u
* the keeper holds the line about 0.2 v from its operating point in
* power-down, for about 0.5 ua, so it settles within a nanosecond of enable
* 8u x 0.5u, a copy of the ibias diode at 100u
xpref pr vbn vss vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
* minimum-length switch, it only opens the branch
xpsw vbp en pr vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
* 0.16u x 2u for about 0.5u in power-down
xpkeep vbp vbn vss vss sg13_lv_nmos w=0.16u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u l=2u
* 38.4u x 0.3u diode, the unit of every pmos source below (38.4u per 100u)
xpdio vbp vbp vdd vdd sg13_lv_pmos w=38.4u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u l=0.3u

* reference string, 100u through rppd units from dref
* vset = dref + vref (12 units), vlim four units higher for the limit,
* vtrip at 9.1 units, which keeps the static trip at 0.80 of the final
* amplitude or above at both temperature ends
* a copy of the pmos diode, 100u into the string
xistr vlim vbp vdd vdd sg13_lv_pmos w=38.4u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u l=0.3u
* 5u x 3u units, low enough in resistance that the taps recover quickly
xrs16 vlim vs15 vss rppd w=5u l=3u
xrs15 vs15 vs14 vss rppd w=5u l=3u
xrs14 vs14 vs13 vss rppd w=5u l=3u
xrs13 vs13 vset vss rppd w=5u l=3u
xrs12 vset vs11 vss rppd w=5u l=3u
xrs11 vs11 vs10 vss rppd w=5u l=3u
* 0.9 and 1.1 of a unit place vtrip at 9.1 units
xrs10 vs10 vtrip vss rppd w=5u l=2.7u
xrs9 vtrip vs8 vss rppd w=5u l=3.3u
xrs8 vs8 vs7 vss rppd w=5u l=3u
xrs7 vs7 vs6 vss rppd w=5u l=3u
xrs6 vs6 vs5 vss rppd w=5u l=3u
xrs5 vs5 vs4 vss rppd w=5u l=3u
xrs4 vs4 vs3 vss rppd w=5u l=3u
xrs3 vs3 vs2 vss rppd w=5u l=3u
xrs2 vs2 vs1 vss rppd w=5u l=3u
xrs1 vs1 dref vss rppd w=5u l=3u
* the taps that the pairs load are tied to dref, so they follow dref as it
* slews down at enable and do not take the kicks of the pairs' gates
* 15.8u x 15.8u, about 0.5 pf each
xcsl vlim dref cap_cmim w=15.8u l=15.8u
xcss vset dref cap_cmim w=15.8u l=15.8u

* pmos line of the start-up maximum, apart from the 100u line so that its
* large gate load settles within a nanosecond of enable
* the line follows the tank loss, which nearly doubles from -40 to 125 c:
* the pin's rsil drop over rppd and rhigh sets it, about 1.5 times from
* -40 to 125 c, and a supply-referred current taken out of the same
* degeneration steepens that and takes out the copies' and the master's
* gain at 1.32 v; in the bias bench the band-0 maximum is 3.3 ma a tail at
* slow, -40 c, 6.1 ma at slow, 125 c and 6.8 ma at fast, 125 c
* 64u x 0.5u, eight copies of the ibias diode at its density
xmref mr ibias ms vss sg13_lv_nmos w=64u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u l=0.5u
* 240 ohm, a quarter in rhigh, whose -2300 ppm/k steepens the line and
* whose wider corner spread matches rsil's, so the line holds across the
* resistor corners
xrmp ms mh vss rppd w=4u l=2.635u
xrmh mh vss vss rhigh w=13u l=0.5u
* 0.3 to 0.6 ma from vdd through 1.6 kohm and a 4u switch, whose resistance
* is a third of the path at slow, 125 c and rises when hot and slow, so
* that corner loses least of the line
xmjw mj enb vdd vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xrmj mj ms vss rppd w=1u l=6.02u
* 40u switch; at slow, 125 c it drops about 0.12 v and leaves the mirror
* 0.16 v of drain, where an 8u switch had left it in triode
xmsw vbm en mr vss sg13_lv_nmos w=40u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u l=0.13u
* 0.16u x 2u keeper, as on the 100u line
xmkeep vbm vbn vss vss sg13_lv_nmos w=0.16u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u l=2u
* 153.6u x 0.3u diode, four units of the 100u line's density
xmdio vbm vbm vdd vdd sg13_lv_pmos w=153.6u ng=32 as=30.62p ad=29.18p ps=176u pd=165.8u l=0.3u

* start-up maximum, pmos copies of that line into the steering tail
* in units of a quarter of the line's diode: 8.5 in every band, 1.65 more
* with band0 and 3.0 more with band1, into a master at a quarter of a tail;
* the bands need 1.15, 1.3 and 1.4 times band 0's current at slow, 125 c
* 326u x 0.3u, 8.5 units
xsm0 sm0 vbm vdd vdd sg13_lv_pmos w=326.4u ng=68 as=63.46p ad=62.02p ps=362.4u pd=352.2u l=0.3u
* 64u switches keep the drop near 20 mv at the largest copy
xsm0w stn enb sm0 vdd sg13_lv_pmos w=64u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u l=0.13u
* 63u x 0.3u, 1.65 units
xsm1 sm1 vbm vdd vdd sg13_lv_pmos w=63.36u ng=13 as=12.77p ad=12.77p ps=73.47u pd=73.47u l=0.3u
xsm1w stn band0b sm1 vdd sg13_lv_pmos w=64u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u l=0.13u
* 115u x 0.3u, 3.0 units
xsm2 sm2 vbm vdd vdd sg13_lv_pmos w=115.2u ng=24 as=23.33p ad=21.89p ps=134.5u pd=124.3u l=0.3u
xsm2w stn band1b sm2 vdd sg13_lv_pmos w=64u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u l=0.13u

* the same maximum at a sixteenth, an eighth of the master's current,
* for the cascode replica (rtn) and the boost replica (qtn)
* sixteenth-size copies, 20.4u, 3.96u and 7.2u
xrm0 rm0 vbm vdd vdd sg13_lv_pmos w=20.4u ng=4 as=5.406p ad=3.876p ps=32.72u pd=21.92u l=0.3u
* 4u switches, the drop is small at a sixteenth of the current
xrm0w rtn enb rm0 vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xrm1 rm1 vbm vdd vdd sg13_lv_pmos w=3.96u ng=1 as=1.346p ad=1.346p ps=8.6u pd=8.6u l=0.3u
xrm1w rtn band0b rm1 vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xrm2 rm2 vbm vdd vdd sg13_lv_pmos w=7.2u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u l=0.3u
xrm2w rtn band1b rm2 vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xqm0 qm0 vbm vdd vdd sg13_lv_pmos w=20.4u ng=4 as=5.406p ad=3.876p ps=32.72u pd=21.92u l=0.3u
xqm0w qtn enb qm0 vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xqm1 qm1 vbm vdd vdd sg13_lv_pmos w=3.96u ng=1 as=1.346p ad=1.346p ps=8.6u pd=8.6u l=0.3u
xqm1w qtn band0b qm1 vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xqm2 qm2 vbm vdd vdd sg13_lv_pmos w=7.2u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u l=0.3u
xqm2w qtn band1b qm2 vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u

* steering pairs: the amplitude loop's integrator vi against vcm splits
* each maximum between the master and ground
* 400u x 0.13u, wide enough to pass 2.6 mA with vi near ground
* the dump sides are an eighth as wide, so that vcm carries little gate
* and is up within a nanosecond of the pmos line; the split then centres
* about 70 mv under vcm
xsa vg vi stn vdd sg13_lv_pmos w=400u ng=100 as=77.2p ad=76p ps=446.6u pd=438u l=0.13u
xsb vss vcm stn vdd sg13_lv_pmos w=50u ng=12 as=10.75p ad=9.5p ps=63.49u pd=54.56u l=0.13u
* sixteenth-size pairs, 25u and 3.1u, at the main pair's density
xra vc vi rtn vdd sg13_lv_pmos w=25u ng=6 as=6p ad=4.75p ps=36.21u pd=27.28u l=0.13u
xrb vss vcm rtn vdd sg13_lv_pmos w=3.125u ng=1 as=1.062p ad=1.062p ps=6.93u pd=6.93u l=0.13u
xqa vgr vi qtn vdd sg13_lv_pmos w=25u ng=6 as=6p ad=4.75p ps=36.21u pd=27.28u l=0.13u
xqb vss vcm qtn vdd sg13_lv_pmos w=3.125u ng=1 as=1.062p ad=1.062p ps=6.93u pd=6.93u l=0.13u

* floor, 1.5 units into the master, about 0.7 ma a tail at 27 c, so the
* line never leaves its bias while the loop holds the steering off
* 57.6u x 0.3u, 1.5 units
xfl fl vbm vdd vdd sg13_lv_pmos w=57.6u ng=12 as=12.38p ad=10.94p ps=72.36u pd=62.16u l=0.3u
* 16u enable switch, wide for headroom at about 170u
xflw vg enb fl vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
* sixteenth-size floors into both replicas
xflr flr vbm vdd vdd sg13_lv_pmos w=3.6u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u l=0.3u
xflrw vc enb flr vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xflq flq vbm vdd vdd sg13_lv_pmos w=3.6u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u l=0.3u
xflqw vgr enb flq vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* inner loop: a master at a quarter of a tail, cascoded so that its drain
* sits at the tails' averaged drain voltage, in triode or not
* 120u x 0.13u, a quarter of a 480u tail at the same finger width; at an
* eighth the gate line took 2.3 ns after the boost to reach 95% of its
* current at slow, -40 c, and bias_start read 5.2 ns
xmr dm vg vss vss sg13_lv_nmos w=120u ng=30 as=24p ad=22.8p ps=140u pd=131.4u l=0.13u
* 120u cascode, the master's own size, so that its vgs matches the replica
xmc vg vc dm vss sg13_lv_nmos w=120u ng=30 as=24p ad=22.8p ps=140u pd=131.4u l=0.13u
* 7.5u replica cascode at an eighth of the master's current, the same
* density as the 120u cascode
xmcr vc vc ea vss sg13_lv_nmos w=7.5u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u l=0.13u
* about 57 ohm in parallel average the four drains; the capacitor
* takes out the swing
xre1 e1 ea vss rppd w=4u l=3.08u
xre2 e2 ea vss rppd w=4u l=3.08u
xre3 e3 ea vss rppd w=4u l=3.08u
xre4 e4 ea vss rppd w=4u l=3.08u
* 26u x 26u, about 1 pf
xcea ea vss cap_cmim w=26u l=26u

* boost, the fast charge: a replica master at the steered current sets
* vgr, and a follower lifts the gate line to it within a nanosecond of
* enable; it stays on while en is high, idling at 0.2 to 61u across the
* corners once the line is there (charge bench)
* 7.5u replica master at an eighth of the master's current, the same
* density
xqr vgr vgr vss vss sg13_lv_nmos w=7.5u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u l=0.13u
* 19.2u x 0.3u, 50u into the level shift, so gb is up within half a
* nanosecond
xqs qs vbp vdd vdd sg13_lv_pmos w=19.2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u l=0.3u
xqsw gb enb qs vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
* 10u level shift; at typical the 8u follower idles near half of its
* current
xqls gb gb vgr vss sg13_lv_nmos w=10u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u l=0.13u
* 4u x 0.5u of the nmos line takes the shift's 50u back out of vgr
xqk vgr vbn vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.5u
* 8u follower, strong enough to slew the 4.5 pf line at several ma
xqf vdd gb vg vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u

* power-down holds, minimum size since every node is idle then
xvcoff vc enb vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xvgoff vg enb vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xgboff gb enb vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xvioff vi enb vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* steering reference vcm, 100u into 4 kohm, about 0.4 v, where the
* integrator's output mirrors sit near their diodes' voltage
* 38.4u x 0.3u, one unit
xcm cm vbp vdd vdd sg13_lv_pmos w=38.4u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u l=0.3u
xcmw vcm enb cm vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xrcm vcm vss vss rppd w=1u l=13.6u

* amplitude loop: an integrator on det against vset into vi, with its zero
* in a resistor in series with the capacitor
* vi has no clamp of its own: a follower clamp leaked enough through its
* drain voltage to hold the detector several percent under vset, and one
* at 0.8 of vcm held it 5 to 13% under
* 19.4u x 19.4u, about 0.75 pf: 0.25 pf with a 4 kohm zero settled the
* loop faster where the pairs had headroom, but the steering pair's gate
* then took vi up by 0.4 v with the steering tail at enable (bias_start
* 6.4 ns at slow), and a hold of vi over that edge left band 3 at slow,
* -40 c without the start-up cut that had bounded its envelope
xci vci vss cap_cmim w=19.4u l=19.4u
* 1 kohm zero
xrci vi vci vss rppd w=1u l=3.4u

* pmos half, 60u tail, for the cold corners
* 23u x 0.3u, 0.6 units
xot ot vbp vdd vdd sg13_lv_pmos w=23.04u ng=5 as=5.069p ad=5.069p ps=29.85u pd=29.85u l=0.3u
* 16u enable switch, wide because the tail has little headroom at slow, 125 c
xotw otp enb ot vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
* holds the tail at vss in power-down, where it would float; at vdd it
* would feed the pair while det sits low
xotoff otp enb vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
* 80u x 0.3u pair in weak inversion, as far from vdd as it can sit
xoa oa det oas oas sg13_lv_pmos w=80u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u l=0.3u
xob vi vset obs obs sg13_lv_pmos w=80u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u l=0.3u
* 0.5 kohm a side widens the linear range a little
xroa otp oas vss rppd w=1u l=1.7u
xrob otp obs vss rppd w=1u l=1.7u
* 16u x 1u mirror in weak inversion, accurate down to 0.1 v on vi
xoad oa oa vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=1u
xoam vi oa vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=1u

* nmos half, 60u tail, for the hot and fast corners, where the pmos pair
* runs out of headroom
* 4.8u x 0.5u of the nmos line, 60u
xnot not vbn vss vss sg13_lv_nmos w=4.8u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u l=0.5u
xnotw notp en not vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
* 80u x 0.3u pair, the pmos half's size
xnoa na det noas vss sg13_lv_nmos w=80u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u l=0.3u
xnob nb vset nobs vss sg13_lv_nmos w=80u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u l=0.3u
xrnoa noas notp vss rppd w=1u l=1.7u
xrnob nobs notp vss rppd w=1u l=1.7u
* 16u x 2u mirrors, long for a small offset across the swing of vi: the
* det side sources into vi, the vset side sinks
xnad na na vdd vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=2u
xnam vi na vdd vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=2u
xnbd nb nb vdd vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=2u
xnbm nc nb vdd vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=2u
xncd nc nc vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=2u
xncm vi nc vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=2u

* limit: det over vlim steals from the steering tails at once; a pmos pair
* covers the cold corners and an nmos pair the hot and fast ones
* 76.8u x 0.3u, 200u
xplt plt vbp vdd vdd sg13_lv_pmos w=76.8u ng=16 as=16.03p ad=14.59p ps=93.08u pd=82.88u l=0.3u
xpltw pltp enb plt vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
xploff pltp enb vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
* 160u x 0.3u, weak inversion at 100u a side
xpla vss det pltp pltp sg13_lv_pmos w=160u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u l=0.3u
xplb nl vlim pltp pltp sg13_lv_pmos w=160u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u l=0.3u
* 16u x 0.5u of the nmos line, 200u
xnlt nlt vbn vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.5u
xnltw nltp en nlt vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
* 160u x 0.13u, weak inversion at 100u a side
xnla pl det nltp vss sg13_lv_nmos w=160u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u l=0.13u
xnlb vdd vlim nltp vss sg13_lv_nmos w=160u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u l=0.13u
* 16u mirror from the nmos pair into the common diode
xpld pl pl vdd vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
xplc nl pl vdd vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
* 16u diode; 48u and 3u sinks take three and 0.19 times its current from
* the steering tails
xnld nl nl vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
* 4.8u x 0.5u of the nmos line, a 60u dead zone: the pairs in weak
* inversion pass 15 to 50u to the vlim side with det at vset, which stole
* several percent of the maximum at the regulated amplitude; the diode
* now conducts only above 60u, about 1.2 vref
xnldz nl vbn vss vss sg13_lv_nmos w=4.8u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u l=0.5u
xnls stn nl vss vss sg13_lv_nmos w=48u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u l=0.13u
xnlr rtn nl vss vss sg13_lv_nmos w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
xnlq qtn nl vss vss sg13_lv_nmos w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u

* tails, 480u each for the start-up maximum with 50 mv of drain at slow,
* -40 c
xt1 e1 vg vss vss sg13_lv_nmos w=480u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u l=0.13u
xt2 e2 vg vss vss sg13_lv_nmos w=480u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u l=0.13u
xt3 e3 vg vss vss sg13_lv_nmos w=480u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u l=0.13u
xt4 e4 vg vss vss sg13_lv_nmos w=480u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u l=0.13u

* switched base-bias source, vdd when enabled and vss in power-down
* the 32u pmos keeps the base drop under a few mv at the cores' base
* current
xbbp vbb enb vdd vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.13u
* 2u pull-down, vbb is idle in power-down
xbbn vbb enb vss vss sg13_lv_nmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
* 18u x 18u, about 0.5 pf, holds vbb through the cores' kicks
xcbb vbb vss cap_cmim w=18u l=18u
.ends tutqo_bias
