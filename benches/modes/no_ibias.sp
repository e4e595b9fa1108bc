* no_ibias: enable high with the bias current missing
.include spice/tutqo.spice
.include benches/divider_load.spice

.param vt=0.9 code0=0 code1=0 clkon=1 ib=0 tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

.control
save v(ready) i(vdd) v(c1p) v(c1n)
tran 10p 40n 0 20p
meas tran ready_max_v max v(ready)
let idd = -i(vdd)
meas tran idd_avg avg idd from=30n to=40n
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
let d1 = v(c1p)-v(c1n)
meas tran d1_max_v max d1 from=30n to=40n
.endc
.end
