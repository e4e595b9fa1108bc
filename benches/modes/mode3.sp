* mode3: start from a pure mode-3 pattern (+ + - -)
.include spice/tutqo.spice
.include benches/divider_load.spice

.param vt=0.2 code0=1 code1=1 clkon=1 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

* equal kicks in the mode pattern at 4.5 ns, once the tails are near their
* start-up maximum and before the cores' own start-up has grown at typical;
* at 8.5 ns the cores already oscillated in phase at full amplitude
vkick kick 0 pwl(0 0 4.5n 0 4.505n 1 4.525n 1 4.53n 0)
gk1 c1n c1p kick 0 2m
gk2 c2n c2p kick 0 2m
gk3 c3p c3n kick 0 2m
gk4 c4p c4n kick 0 2m

.control
save v(c1p) v(c1n) v(c2p) v(c2n) v(c3p) v(c3n) v(c4p) v(c4n) v(en) v(ready)
+ v(xdut.buf_en) i(vdd) v(vdd) v(kick)
tran 1p 24n 0 1.5p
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
wrdata modes.dat d1 d2 d3 d4 en ready buf_en kick
.endc
.end
