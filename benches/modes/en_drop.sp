* en_drop: enable dropped during fast charge and raised again
.include spice/tutqo.spice
.include benches/divider_load.spice

.param vt=0.9 code0=0 code1=0 clkon=1 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

* enable low at 5 ns, inside charge, and high again at 7 ns
ven ens 0 pwl(0 0 1n 0 1.06n {vdd} 5n {vdd} 5.06n 0 7n 0 7.06n {vdd})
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
meas tran ready_before_v max v(ready) from=0 to=7.5n
meas tran tready when v(ready)=0.5*v(vdd) rise=1
let wake_after_second_ns = (tready - 7.03e-9)*1e9
echo "wake_after_second_ns = $&wake_after_second_ns"
.endc
.end
