* tutqo_core: the four oscillator cores, active devices and varactors

.subckt tutqo_core c1p c1n b1p b1n e1 vt1 c2p c2n b2p b2n e2 vt2
+ c3p c3n b3p b3n e3 vt3 c4p c4n b4p b4n e4 vt4 vss

* core 1
* nx=2 holds the 3.6 ma start-up current under 3 ma an emitter, near the ft peak
xq1p c1p b1p e1 vss npn13G2 Nx=2
xq1n c1n b1n e1 vss npn13G2 Nx=2
* inversion-mode varactors with the gate on the tank, l=0.3u for a q near 50
xv1p vt1 c1p vt1 vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u
xv1n vt1 c1n vt1 vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u

* core 2
xq2p c2p b2p e2 vss npn13G2 Nx=2
xq2n c2n b2n e2 vss npn13G2 Nx=2
xv2p vt2 c2p vt2 vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u
xv2n vt2 c2n vt2 vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u

* core 3
xq3p c3p b3p e3 vss npn13G2 Nx=2
xq3n c3n b3n e3 vss npn13G2 Nx=2
xv3p vt3 c3p vt3 vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u
xv3n vt3 c3n vt3 vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u

* core 4
xq4p c4p b4p e4 vss npn13G2 Nx=2
xq4n c4n b4n e4 vss npn13G2 Nx=2
xv4p vt4 c4p vt4 vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u
xv4n vt4 c4n vt4 vss sg13_lv_nmos w=70u l=0.3u ng=35 as=13.6p ad=13.6p ps=85.6u pd=85.6u
.ends tutqo_core
