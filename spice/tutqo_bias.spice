* tutqo_bias: tail bias with amplitude regulation, power-down and fast charge

.subckt tutqo_bias vdd vss en charge ibias det dref vtrip vbb vbn e1 e2 e3 e4

* enable, sized for the switch gates across the block
* twice the nmos width for equal edges
xenbp enb en vdd vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u

* fast charge runs while charge is high and until the detector has seen
* amplitude; the latch holds it off until the next enable
* the latch and gate only hold levels, so they are near minimum size; fc
* and fcb then taper by about three to drive the wide switches
* latch pull-ups at 2u, twice the pull-downs, only hold a level
xsnp1 qx enb vdd vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xsnp2 q qb qx vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
* 1u pull-downs clear the latch in power-down
xsnn1 q enb vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xsnn2 q qb vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
* seen sets the latch through a 2u stack
xsmp1 qy seen vdd vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xsmp2 qb q qy vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xsmn1 qb seen vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xsmn2 qb q vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
* nand3 pull-ups at 2u each
xfnp1 fcn en vdd vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xfnp2 fcn charge vdd vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xfnp3 fcn qb vdd vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
* nand3 stack at 3u, wider since three devices share the pull-down
xfnn1 fcn en fcx1 vss sg13_lv_nmos w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
xfnn2 fcx1 charge fcx2 vss sg13_lv_nmos w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
xfnn3 fcx2 qb vss vss sg13_lv_nmos w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
* first driver, about three times the nand
xfip fc fcn vdd vdd sg13_lv_pmos w=24u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u l=0.13u
xfin fc fcn vss vss sg13_lv_nmos w=12u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u l=0.13u
* second driver, about three times the first, for the wide switches on fc and fcb
xfbp fcb fc vdd vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.13u
xfbn fcb fc vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u

* ibias input and the nmos bias line
* vbn is never switched: ibias holds it in power-down at no supply cost
* 8u x 0.5u diode at 100u, the master of every nmos mirror in the macro
xib ibias ibias vss vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
xrbn ibias vbn vss rppd w=1u l=3u

* pmos bias line, 100u
* the keeper holds the line about 0.2 v from its operating point in
* power-down, for about 0.5 ua, so it settles within a nanosecond of enable
* 8u x 0.5u, a copy of the ibias diode at 100u
xpref pr vbn vss vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
* minimum-length switch, it only opens the branch
xpsw vbp en pr vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
* 0.16u x 2u for about 0.5u in power-down
xpkeep vbp vbn vss vss sg13_lv_nmos w=0.16u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u l=2u
* 38.4u x 0.3u diode, the unit of every pmos source below (9.6u per 25u)
xpdio vbp vbp vdd vdd sg13_lv_pmos w=38.4u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u l=0.3u

* reference string, 100u through rppd units from dref
* vset = dref + vref (12 units), vhi two units higher for the fast sink,
* vtrip at 9/12, where the detector ramp trips at 0.86 to 0.89 of the
* final amplitude once the comparator's own lag is counted; the low
* resistance lets the string recover within 0.5 ns from the pairs' kicks
* a copy of the pmos diode, 100u into the string
xistr vhi vbp vdd vdd sg13_lv_pmos w=38.4u ng=8 as=8.736p ad=7.296p ps=51.64u pd=41.44u l=0.3u
xrs14 vhi vs13 vss rppd w=5u l=3u
xrs13 vs13 vset vss rppd w=5u l=3u
xrs12 vset vs11 vss rppd w=5u l=3u
xrs11 vs11 vs10 vss rppd w=5u l=3u
xrs10 vs10 vtrip vss rppd w=5u l=3u
xrs9 vtrip vs8 vss rppd w=5u l=3u
xrs8 vs8 vs7 vss rppd w=5u l=3u
xrs7 vs7 vs6 vss rppd w=5u l=3u
xrs6 vs6 vs5 vss rppd w=5u l=3u
xrs5 vs5 vs4 vss rppd w=5u l=3u
xrs4 vs4 vs3 vss rppd w=5u l=3u
xrs3 vs3 vs2 vss rppd w=5u l=3u
xrs2 vs2 vs1 vss rppd w=5u l=3u
xrs1 vs1 dref vss rppd w=5u l=3u

* amplitude error amplifier, an integrator on the tail gate line, 5u
* a pmos pair on det and vset directly; its tail runs short of drain
* voltage at the corners, which only lowers the loop gain
* 1u-long mirrors match at 5u, and their poles still sit far above the
* loop's crossover
* 1.92u of the pmos line gives 5u
xet ets vbp vdd vdd sg13_lv_pmos w=1.92u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u l=0.3u
* minimum-length enable switch, wide so that it drops no headroom
xes etp enb ets vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
* 40u x 0.3u pair in weak inversion, for gain on a 5u tail
xea da det etp etp sg13_lv_pmos w=40u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u l=0.3u
xeb db vset etp etp sg13_lv_pmos w=40u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u l=0.3u
* 8u x 1u diode loads, long for matching at 2.5u a side
xdad da da vss vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=1u
xdbd db db vss vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=1u
* 1:1 copy of the det side
xdam ia da vss vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=1u
* 16u x 1u pmos diode for the same density as the nmos side
xiad ia ia vdd vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=1u
* 1:1 output source into the gate line
xiao vg ia vdd vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=1u
* 1:1 output sink from the gate line
xdbo vg db vss vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=1u

* amplitude seen: det over dref + 7/12 of vref
* a 60u decision stage with minimum-length loads and 1u inverters; it
* only has to switch, not to match
* 23.04u of the pmos line gives 60u
xdt dts vbp vdd vdd sg13_lv_pmos w=23.04u ng=6 as=5.53p ad=4.378p ps=33.6u pd=25.32u l=0.3u
* minimum-length enable switch
xdts dtp enb dts vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
* 10u x 0.3u pair, enough to switch on a 60u tail
xda1 sd det dtp dtp sg13_lv_pmos w=10u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u l=0.3u
xda2 so vs7 dtp dtp sg13_lv_pmos w=10u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u l=0.3u
* minimum-length 2u loads, a decision needs no matching
xdsd sd sd vss vss sg13_lv_nmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xdso so sd vss vss sg13_lv_nmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
* holds so low in power-down
xdsoff so enb vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
* 1u inverters square the decision up
xsip sob so vdd vdd sg13_lv_pmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xsin sob so vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
* 2u pull-up drives the latch input
xsjp seen sob vdd vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xsjn seen sob vss vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* fast sink, only above vhi, up to 50u
* the integrator alone is slow to pull the start-up overshoot down
* an 80u pair turns over within a few mv of vhi; its 4u mirrors carry 50u
* 19.2u of the pmos line gives 50u
xft fts vbp vdd vdd sg13_lv_pmos w=19.2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u l=0.3u
* enable switch, wide for headroom
xfs ftp enb fts vdd sg13_lv_pmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.13u
* 80u x 0.3u pair turns over within a few mv of vhi
xfa fa det ftp ftp sg13_lv_pmos w=80u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u l=0.3u
xfb fy vhi ftp ftp sg13_lv_pmos w=80u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u l=0.3u
* 4u x 0.3u mirrors carry the full 50u
xfad fa fa vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.3u
xfam fy fa vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.3u
* 0.26u mirror pair, shorter for a faster output
xfyd fy fy vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.26u
xfyo vg fy vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.26u

* replica of one core half at a quarter of a tail
* nx=1 at a quarter of the tail current runs at the core's current density,
* so the replica tail sits at the tails' drain voltage, saturated or not;
* twice the core's base resistor gives the same base drop
* twice the core's base resistor for the half current
xrbr rbase vbb vss rppd w=0.5u l=12.2u
* nx=1 at a quarter of the core current, the same density
xrq rc rbase er vss npn13G2 Nx=1
* 120u, a quarter of a tail
xrt er vg vss vss sg13_lv_nmos w=120u ng=30 as=24p ad=22.8p ps=140u pd=131.4u l=0.13u

* replica current sensed in rppd against 50u in 25 times the resistance,
* so the start-up maximum is 4 x 25 x 50u, near 4.4 ma a tail; a higher
* maximum overshoots into a core saturation where ngspice loses the
* npn13g2, and a pmos diode here would saturate the replica at slow, 125 c
* 8u x 2u, low resistance so that the collector stays near vdd
xrs vdd rc vss rppd w=8u l=2u
* 1u x 6.9u, 27.6 times xrs, sets the maximum against 50u
xrm vdd rm vss rppd w=1u l=6.9u
* 4u x 0.5u of the nmos line, 50u
xim rms vbn vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.5u
* minimum-length switch opens the reference branch in power-down
xims rm en rms vss sg13_lv_nmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* matched followers bring both sense nodes down to the range of a pmos pair
* 200u each, so they follow the replica within 0.2 ns
* nx=1 followers, matched, on 200u each
xfc vdd rc rcf vss npn13G2 Nx=1
xfm vdd rm rmf vss npn13G2 Nx=1
* 16u x 0.5u of the nmos line, 200u
xfci rcfs vbn vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.5u
* enable switch, wide so that the follower keeps its current
xfcs rcf en rcfs vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xfmi rmfs vbn vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.5u
xfms rmf en rmfs vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u

* sense pair, 400u tail; the rcf side takes more once the replica is over
* 153.6u of the pmos line gives 400u
xst sts vbp vdd vdd sg13_lv_pmos w=153.6u ng=32 as=30.62p ad=29.18p ps=176u pd=165.8u l=0.3u
* enable switch at 0.26u, wide for headroom at 400u
xsts stp enb sts vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.26u
* source resistors keep the servo's gain down to where its delay allows
* 80u x 0.3u pair in weak inversion at 200u a side
xsa na rcf sa sa sg13_lv_pmos w=80u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u l=0.3u
xsb nb rmf sb sb sg13_lv_pmos w=80u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u l=0.3u
* 1u x 1.67u degeneration, about 430 ohm a side
xsra stp sa vdd rppd w=1u l=1.67u
xsrb stp sb vdd rppd w=1u l=1.67u
* the capacitor bypasses them above about 500 mhz, which adds phase margin
* 14u x 14u, about 0.3 pf across the degeneration
xcsd sa sb cap_cmim w=14u l=14u
* 16u x 0.3u diode loads for 200u
xnad na na vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.3u
xnbd nb nb vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.3u

* the pair's two sides are compared at unit size, where they match, and
* only the difference is scaled up for the line
* unit-size copies of each side
xpbc pb nb vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.3u
* pmos diodes at twice the nmos width for equal density
xpbd pb pb vdd vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.3u
xpac pa na vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.3u
xpad pa pa vdd vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.3u

* pa and pb are pulled up in power-down, or their copies leak
* minimum-size pull-ups, they only hold a gate at vdd
xpaoff pa en vdd vdd sg13_lv_pmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xpboff pb en vdd vdd sg13_lv_pmos w=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

* fast charge, fine part: 3 times the replica's shortfall into the line and
* 3 times its excess out of it; a higher gain rings with the mirrors' delay
* z1 and z2 idle at 50u so that they answer without delay
* 32u pmos and 16u nmos copies scale each side by one
xz2a z2 pa vdd vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.3u
xz2b z2 nb vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.3u
* 4u x 0.5u of the nmos line, the 50u idle of z2
xz2i z2s vbn vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.5u
* minimum-length switch enables the idle
xz2w z2 fc z2s vss sg13_lv_nmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
* 8u diode, a quarter of the copies
xz2d z2 z2 vdd vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.3u
* 64u enable switch, wide for headroom into the line
xfss fso fcb vdd vdd sg13_lv_pmos w=64u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u l=0.13u
* 24u x 0.3u, three times the z2 diode
xfso vg z2 fso vdd sg13_lv_pmos w=24u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u l=0.3u
* copies as in z2
xz1a z1 pa vdd vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.3u
xz1b z1 nb vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.3u
* 19.2u of the pmos line, the 50u idle of z1
xz1i z1s vbp vdd vdd sg13_lv_pmos w=19.2u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u l=0.3u
* enable switch of the idle
xz1w z1 fcb z1s vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
* 4u diode
xz1d z1 z1 vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.3u
* 12u x 0.3u, three times the z1 diode
xfko vg z1 fko vss sg13_lv_nmos w=12u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u l=0.3u
* 32u enable switch, wide for headroom
xfks fko fc vss vss sg13_lv_nmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.13u

* fast charge, coarse part: about 2 ma while the pb side carries over 1.6 times
* the na side, that is while the replica is below about a tenth of its
* maximum and the line still short of the tails' threshold
* 20u pmos copy of pb against a 16u copy of na, so u trips near 1.6
xua u pb vdd vdd sg13_lv_pmos w=20u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u l=0.3u
xub u na vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.3u
* nand2 on u and fc, minimum length
xbgp1 bg u vdd vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xbgp2 bg fc vdd vdd sg13_lv_pmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
* 3u stack for the two-high pull-down
xbgn1 bg u bgx vss sg13_lv_nmos w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
xbgn2 bgx fc vss vss sg13_lv_nmos w=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
* 128u switch for 2 ma at a low drop
xbsw bso bg vdd vdd sg13_lv_pmos w=128u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u l=0.13u
* 256u x 0.3u, eight times the pb diode, about 2 ma
xbso vg pb bso vdd sg13_lv_pmos w=256u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u l=0.3u

* once charge ends the replica only stops the integrator from charging the
* line further; lim falls once the replica is over its maximum
* the same 32u and 16u copies as the fine part
xla lim pb vdd vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.3u
xlb lim na vss vss sg13_lv_nmos w=16u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u l=0.3u
* 4u switch, enough to pull ia to vdd against the integrator
xlim ia lim vdd vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u

* the integrator is held off the line while the fast charge drives it
* minimum-length switches, since they only pull nodes to a rail
xfhi ia fcb vdd vdd sg13_lv_pmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xfcd db fc vss vss sg13_lv_nmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* gate line held at vss in power-down, small since the line is idle then
xvgoff vg enb vss vss sg13_lv_nmos w=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u

* tails, 480u each for the start-up maximum with 50 mv of drain at slow,
* -40 c
xt1 e1 vg vss vss sg13_lv_nmos w=480u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u l=0.13u
xt2 e2 vg vss vss sg13_lv_nmos w=480u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u l=0.13u
xt3 e3 vg vss vss sg13_lv_nmos w=480u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u l=0.13u
xt4 e4 vg vss vss sg13_lv_nmos w=480u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u l=0.13u

* switched base-bias source, vdd when enabled and vss in power-down
* the 32u pmos keeps the base drop under a few mv at the cores' base
* current; the capacitor holds vbb through the cores' kicks
xbbp vbb enb vdd vdd sg13_lv_pmos w=32u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u l=0.13u
* 2u pull-down, vbb is idle in power-down
xbbn vbb enb vss vss sg13_lv_nmos w=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
* 18u x 18u, about 0.5 pf
xcbb vbb vss cap_cmim w=18u l=18u
.ends tutqo_bias
