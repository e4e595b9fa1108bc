* band 1 start-up from power-down, kicked in phase while the tails come up

.csparam tstop={tstop}
vdd vdd 0 {vdd}
vload vload 0 1.08
ven ens 0 pwl(0 0 20p {vdd})
ren ens en 200
* charge falls at the sequencer's fourth clock edge
vch chs 0 pwl(0 {vdd} 8n {vdd} 8.06n 0)
rch chs charge 200
vbe bes 0 pwl(0 0 20p {vdd})
rbe bes buf_en 200
iib 0 ibias 100u
vvt vts 0 {vt}
rvt vts vtune 1k
cvt vtune 0 1p
vb0 b0s 0 {vdd}
rb0 b0s band0 1k
vb1 b1s 0 0
rb1 b1s band1 1k
xdut vdd 0 en charge buf_en ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo_analog
xload outp outn vload 0 divider_load

* a kick before the tails conduct rings down to nothing at slow
vkick kick 0 pwl(0 0 3n 0 3.005n 1 3.025n 1 3.03n 0)
gk1 c1n c1p kick 0 2m
gk2 c2n c2p kick 0 2m
gk3 c3n c3p kick 0 2m
gk4 c4n c4p kick 0 2m

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(c1p) v(c1n) v(outp) v(outn) v(ready)

* trapezoidal at 1 ps reads the frequency within 0.01% of gear at 0.5 ps,
* where gear at 3 ps reads 0.45% low
option method=trap
tran 1p $&tstop 0 1p
let d1 = v(c1p)-v(c1n)
let dout = v(outp)-v(outn)
let common = (v(c1p)+v(c1n))/2
let ready = v(ready)
wrdata startup.dat d1 dout common ready
.endc
