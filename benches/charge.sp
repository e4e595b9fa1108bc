* charge: the bias's fast charge against the sequencer's charge, at the operating point

.param vt=0.55 code0=0 code1=0 clkon=0 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

* enable held high, charge high and then low, each through the kit's buffer
ven ens 0 {vdd}
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1
vch chs 0 {vdd}
rch chs cha 200
xch charge cha vdrv 0 sg13g2_buf_1

* the bias with the detector and the comparator that load its lines; the
* collectors sit at vdd, so the detector reads no amplitude, det sits at
* dref and the loop asks for the start-up maximum
xbias vdd 0 en charge ibias det dref vtrip vbb vbn t1 t2 t3 t4 band0 band1 tutqo_bias
xdet vdd 0 en vdd vdd vdd vdd vdd vdd vdd vdd vbn det dref tutqo_det
xcmp vdd 0 en charge det vtrip vbn ready tutqo_cmp

* the four tails' drains held at 0.4 v through ammeters
va1 vd t1 0
va2 vd t2 0
va3 vd t3 0
va4 vd t4 0
vdr vd 0 0.4

.control
* the fast-charge current is the boost follower's drain current
save all @n.xbias.xqf.nsg13_lv_nmos[ids]
op
let boost_on_ua = @n.xbias.xqf.nsg13_lv_nmos[ids]*1e6
let tail_on_ma = (i(va1) + i(va2) + i(va3) + i(va4))/4*1e3
let gate_on_mv = v(xbias.vg)*1e3
alter vch dc = 0
op
let boost_off_ua = @n.xbias.xqf.nsg13_lv_nmos[ids]*1e6
let tail_off_ma = (i(va1) + i(va2) + i(va3) + i(va4))/4*1e3
let gate_off_mv = v(xbias.vg)*1e3
let boost_on_ua = op1.boost_on_ua
let tail_on_ma = op1.tail_on_ma
let gate_on_mv = op1.gate_on_mv
echo "boost_on_ua = $&boost_on_ua"
echo "boost_off_ua = $&boost_off_ua"
echo "tail_on_ma = $&tail_on_ma"
echo "tail_off_ma = $&tail_off_ma"
echo "gate_on_mv = $&gate_on_mv"
echo "gate_off_mv = $&gate_off_mv"
.endc
.end
