* tutqo_det: emitter-follower full-wave peak detector with matched reference

.subckt tutqo_det vdd vss en c1p c1n c2p c2n c3p c3n c4p c4n vbn det dref

* detector followers, one equal tap per collector
* nx=1 keeps each tap near 5 ff
* at fast and 125 c the mean vce falls to about 0.36 v at a 0.3 v amplitude,
* a little under the model's fitted range
xdet1p vdd c1p det vss npn13G2 Nx=1
xdet1n vdd c1n det vss npn13G2 Nx=1
xdet2p vdd c2p det vss npn13G2 Nx=1
xdet2n vdd c2n det vss npn13G2 Nx=1
xdet3p vdd c3p det vss npn13G2 Nx=1
xdet3n vdd c3n det vss npn13G2 Nx=1
xdet4p vdd c4p det vss npn13G2 Nx=1
xdet4n vdd c4n det vss npn13G2 Nx=1

* detector sink, 100 uA
* the sink sets how fast det falls from vdd at enable, about 2 ns at slow
* and -40 c; every 25 uA leaks about 80 nA at ff, 125 c in power-down
xdetsink dets vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

* vbn stays up in power-down, so the sinks' drains are switched
xdetsw det en dets vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefsw dref en refs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstrsw dref en strs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* keepers hold det and dref near their operating points in power-down, so
* that both settle within a nanosecond of enable
* det keeper, about 0.25u
xdetkeep det vbn vss vss sg13_lv_nmos w=0.16u l=4u ng=1 as=0.054p ad=0.054p ps=0.98u pd=0.98u
* dref keeper, about 0.8u: the string's pmos source keeps about 0.5u in
* power-down (the copy of the bias line's keeper) and pours it into dref;
* at 0.25u that lifted dref to vdd, and vref then overshot 40% and took
* 20 ns to settle after enable; 1.25u cost 1.9 ua of power-down current at
* fast, 125 c, and 0.8u about 1.1 ua
xrefkeep dref vbn vss vss sg13_lv_nmos w=0.16u l=1.2u ng=1 as=0.054p ad=0.054p ps=0.98u pd=0.98u

* hold capacitor, bottom plate on vdd so that det follows supply steps as
* dref does; ripple near 1.5% of det - dref at 100 ua
xhold det vdd cap_cmim w=13u l=13u

* reference followers
* a full copy of the detector side, so that det and dref match at zero
* amplitude; the bases sit at vdd, so the few mv of collector feed drop
* appear as a negative offset of det - dref
xref1 vdd vdd dref vss npn13G2 Nx=1
xref2 vdd vdd dref vss npn13G2 Nx=1
xref3 vdd vdd dref vss npn13G2 Nx=1
xref4 vdd vdd dref vss npn13G2 Nx=1
xref5 vdd vdd dref vss npn13G2 Nx=1
xref6 vdd vdd dref vss npn13G2 Nx=1
xref7 vdd vdd dref vss npn13G2 Nx=1
xref8 vdd vdd dref vss npn13G2 Nx=1

* reference sink, matched part
xrefsink refs vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

* reference sink, 100 ua of the vref string
xstringsink strs vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

* reference hold capacitor
* det and dref float up near vdd in power-down, and equal capacitance per
* sink current lets them slew down together at enable; the plate is a
* little larger than the hold capacitor to stand in for the load on det
xholdref dref vdd cap_cmim w=13.9u l=13.9u

.ends tutqo_det
