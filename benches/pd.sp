* pd: supply current in power-down with the clock running
.include spice/tutqo.spice
.include benches/divider_load.spice

.param vt=0.9 code0=0 code1=0 clkon=1 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

ven ens 0 0
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

.control
save i(vdd) v(xdut.xanalog.vbb) v(xdut.xanalog.xbias.vg) v(c1p) v(ready)
tran 10p 200n 0 20p
let idd = -i(vdd)
meas tran idd_avg avg idd from=100n to=200n
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
meas tran vbb_avg avg v(xdut.xanalog.vbb) from=100n to=200n
let vbb_pd_mv = vbb_avg*1e3
echo "vbb_pd_mv = $&vbb_pd_mv"
meas tran vg_avg avg v(xdut.xanalog.xbias.vg) from=100n to=200n
let tail_gate_pd_mv = vg_avg*1e3
echo "tail_gate_pd_mv = $&tail_gate_pd_mv"
meas tran ready_pd_v max v(ready) from=100n to=200n
.endc
.end
