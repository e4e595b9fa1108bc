* vdd_step: supply stepped down by 10% once the macro runs
.include spice/tutqo.spice
.include benches/divider_load.spice

* the step lands at 18 ns, after buf_en has risen at every corner
.param vt=0.9 code0=0 code1=0 clkon=1 ib=100u tstep=18n vstep=0.9 istep=1
.include benches/stimulus.spice

ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

.control
save v(c1p) v(c1n) v(c2p) v(c2n) v(c3p) v(c3n) v(c4p) v(c4n) v(en) v(ready)
+ v(xdut.buf_en) i(vdd)
tran 1p 26n 0 1.5p
let d1 = v(c1p)-v(c1n)
let d2 = v(c2p)-v(c2n)
let d3 = v(c3p)-v(c3n)
let d4 = v(c4p)-v(c4n)
let en = v(en)
let ready = v(ready)
let buf_en = v(xdut.buf_en)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata modes.dat d1 d2 d3 d4 en ready buf_en
meas tran vdd_after avg v(vdd) from=25n to=26n
meas tran ready_after_min_v min v(ready) from=18n to=26n
meas tran tbefore when d1=0 rise=1 from=16n
meas tran tbefore2 when d1=0 rise=21 from=16n
meas tran tafter when d1=0 rise=1 from=24n
meas tran tafter2 when d1=0 rise=21 from=24n
let pushing_mhz = (20/(tafter2-tafter) - 20/(tbefore2-tbefore))/1e6
echo "pushing_mhz = $&pushing_mhz"
.endc
.end
