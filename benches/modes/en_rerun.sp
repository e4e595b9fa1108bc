* en_rerun: enable dropped for 5 ns in run and raised again
.include spice/tutqo.spice
.include benches/divider_load.spice

.param vt=0.9 code0=0 code1=0 clkon=1 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

* enable low at 16 ns, once the buffer is on, and high again at 21 ns; the
* run is read 20 ns after the second rise
ven ens 0 pwl(0 0 1n 0 1.06n {vdd} 16n {vdd} 16.06n 0 21n 0 21.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

.control
save v(c1p) v(c1n) v(c2p) v(c2n) v(c3p) v(c3n) v(c4p) v(c4n) v(en) v(ready)
+ v(xdut.buf_en) v(xdut.xanalog.det) v(xdut.xanalog.dref) v(xdut.xanalog.xbias.vset)
+ @q.xdut.xanalog.xcore.xq1p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq1n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq2p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq2n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq3p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq3n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq4p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq4n.qnpn13g2[ie]
tran 1p 41n 0 1.5p
let d1 = v(c1p)-v(c1n)
let d2 = v(c2p)-v(c2n)
let d3 = v(c3p)-v(c3n)
let d4 = v(c4p)-v(c4n)
let en = v(en)
let ready = v(ready)
let buf_en = v(xdut.buf_en)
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
wrdata modes.dat d1 d2 d3 d4 en ready buf_en det vref i1 i2 i3 i4

* ready while enable is low, from 0.5 ns after ready has followed it down
meas tran ready_low_v max v(ready) from=17n to=21n
meas tran det_avg avg det from=40n to=41n
meas tran vref_avg avg vref from=40n to=41n
let det_mv = det_avg*1e3
let vref_mv = vref_avg*1e3
let loop_error_pct = 100*(det_avg - vref_avg)/vref_avg
echo "det_mv = $&det_mv"
echo "vref_mv = $&vref_mv"
echo "loop_error_pct = $&loop_error_pct"
.endc
.end
