* lock: start from power-down, kick with core 3 anti-phase, settle in phase
.include spice/tutqo.spice
.include benches/divider_load.spice

* lowest band, lowest tuning voltage
.param vt=0.2 code0=1 code1=1 clkon=1 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

* kick at 5.25 ns, once the tails sit within 5% of their start-up maximum
* and before the cores' own start-up has grown past a millivolt; at 8.5 ns
* the cores at slow, -40 c already oscillated at full amplitude
* unequal currents into the four ports, core 3 anti-phase
vkick kick 0 pwl(0 0 5.25n 0 5.255n 1 5.275n 1 5.28n 0)
gk1 c1n c1p kick 0 2.0m
gk2 c2n c2p kick 0 1.5m
gk3 c3p c3n kick 0 1.8m
gk4 c4n c4p kick 0 1.1m

* buf_en rises as late as 21.1 ns at slow, 125 C, and the final window
* must open a nanosecond after it
.param tstop=23.5n
.csparam tstop={tstop}

.control
save v(c1p) v(c1n) v(c2p) v(c2n) v(c3p) v(c3n) v(c4p) v(c4n) v(en) v(ready) v(kick)
+ v(xdut.buf_en) v(xdut.xanalog.det) v(xdut.xanalog.dref) v(xdut.xanalog.xbias.vset)
+ @q.xdut.xanalog.xcore.xq1p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq1n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq2p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq2n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq3p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq3n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq4p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq4n.qnpn13g2[ie]
* trapezoidal here, which runs faster than gear and reads frequency closer
* to a fine step; the wake keeps gear, because the trapezoidal method
* stopped the typical wake with "timestep too small"
option method=trap
tran 1p $&tstop 0 1.5p
let d1 = v(c1p)-v(c1n)
let d2 = v(c2p)-v(c2n)
let d3 = v(c3p)-v(c3n)
let d4 = v(c4p)-v(c4n)
let en = v(en)
let ready = v(ready)
let buf_en = v(xdut.buf_en)
let kick = v(kick)
let det = v(xdut.xanalog.det)-v(xdut.xanalog.dref)
let vref = v(xdut.xanalog.xbias.vset)-v(xdut.xanalog.dref)

* tail currents from the two emitters of each core
let i1 = -@q.xdut.xanalog.xcore.xq1p.qnpn13g2[ie] - @q.xdut.xanalog.xcore.xq1n.qnpn13g2[ie]
let i2 = -@q.xdut.xanalog.xcore.xq2p.qnpn13g2[ie] - @q.xdut.xanalog.xcore.xq2n.qnpn13g2[ie]
let i3 = -@q.xdut.xanalog.xcore.xq3p.qnpn13g2[ie] - @q.xdut.xanalog.xcore.xq3n.qnpn13g2[ie]
let i4 = -@q.xdut.xanalog.xcore.xq4p.qnpn13g2[ie] - @q.xdut.xanalog.xcore.xq4n.qnpn13g2[ie]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lock.dat d1 d2 d3 d4 en ready buf_en kick det vref i1 i2 i3 i4

* loop error against vref over the last nanosecond
let wstart = tstop - 1e-9
let dd = v(xdut.xanalog.det)-v(xdut.xanalog.dref)
let vr = v(xdut.xanalog.xbias.vset)-v(xdut.xanalog.dref)
meas tran det_avg avg dd from=$&wstart to=$&tstop
meas tran vref_avg avg vr from=$&wstart to=$&tstop
let det_mv = det_avg*1e3
let vref_mv = vref_avg*1e3
let loop_error_pct = 100*(det_avg - vref_avg)/vref_avg
echo "det_mv = $&det_mv"
echo "vref_mv = $&vref_mv"
echo "loop_error_pct = $&loop_error_pct"
.endc
.end
