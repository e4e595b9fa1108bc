* no_clock: enable high with the sequencer clock stopped
.include spice/tutqo.spice
.include benches/divider_load.spice

.param vt=0.9 code0=0 code1=0 clkon=0 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

.control
save v(ready) v(xdut.charge) v(xdut.buf_en) i(vdd)
tran 5p 30n 0 10p
meas tran ready_max_v max v(ready)
meas tran charge_min_v min v(xdut.charge) from=2n to=30n
meas tran buf_en_max_v max v(xdut.buf_en)
let idd = -i(vdd)
meas tran idd_avg avg idd from=25n to=30n
let idd_ma = idd_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
