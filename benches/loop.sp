* loop: amplitude loop of the settled macro, ibias stepped up by 10%
.include spice/tutqo.spice
.include benches/divider_load.spice

* band 0 at mid tuning; the measurement refuses the step at 30 ns unless
* the detector has held within 2% of vref for the 2 ns before it, and a run
* still moving at its end
.param vt=0.55 code0=0 code1=0 clkon=1 ib=100u tstep=30n vstep=1 istep=1.1
.include benches/stimulus.spice

ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

vkick kick 0 pwl(0 0 9n 0 9.005n 1 9.025n 1 9.03n 0)
gk1 c1n c1p kick 0 2m
gk2 c2n c2p kick 0 2m
gk3 c3n c3p kick 0 2m
gk4 c4n c4p kick 0 2m

.param tstop=42n
.csparam tstop={tstop}

.control
save v(xdut.xanalog.det) v(xdut.xanalog.dref) v(xdut.xanalog.xbias.vset) @iib[current]
* trapezoidal, as in the lock bench
option method=trap
tran 1p $&tstop 0 2p
let det = v(xdut.xanalog.det)-v(xdut.xanalog.dref)
let vref = v(xdut.xanalog.xbias.vset)-v(xdut.xanalog.dref)
let ibias = @iib[current]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat det vref ibias
.endc
.end
