* wake: enable to ready from power-down, whole macro, start from noise
.include spice/tutqo.spice
.include benches/divider_load.spice

.param vt=0.9 code0=0 code1=0 clkon=1 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

* enable through the kit's buffer, falling at toff; the final window is the
* nanosecond before
.param toff=26n
.csparam toff={toff}
ven ens 0 pwl(0 0 1n 0 1.06n {vdd} {toff} {vdd} {toff+60p} 0)
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

* start-up noise, white current across each port, seeded
* sigma is set below from the tank's noise so the ports start near kT/C
.param sig=1u
in1 c1p c1n dc 0 trrandom(2 5p 0 {sig} 0)
in2 c2p c2n dc 0 trrandom(2 5p 0 {sig} 0)
in3 c3p c3n dc 0 trrandom(2 5p 0 {sig} 0)
in4 c4p c4n dc 0 trrandom(2 5p 0 {sig} 0)

.control
* tank noise in power-down, 10 to 30 ghz
* the powered-down operating point fails at ff, 1.32 v, -40 c with the
* 1 tohm shunt of the project's options, so the noise runs with 100 gohm;
* the reset below restores the options for the transient
option rshunt=1e11
noise v(c1p,c1n) vvt lin 201 10e9 30e9
* the spectrum is integrated here because the total that ngspice integrates
* comes out as nan at ff, -40 c in band 3, where the spectrum is finite
setplot noise1
let vn2i = integ(onoise_spectrum^2)
let vn2 = vn2i[length(vn2i)-1]
* white current that gives the same tank voltage: s = 4 vn2 c / rp,
* c = 0.86p and rp = 116 ohm from the mode-1 tank, sampled every 5 ps
let sigma = sqrt(4*vn2*0.86e-12/116/(2*5e-12))
let noise_uv = sqrt(vn2)*1e6
echo "noise_uv = $&noise_uv"
let sigma_na = sigma*1e9
echo "noise_sigma_na = $&sigma_na"
alterparam sig = $&sigma
reset

save v(c1p) v(c1n) v(c2p) v(c2n) v(c3p) v(c3n) v(c4p) v(c4n) v(en) v(ready)
+ v(xdut.xanalog.e1) v(xdut.xanalog.e2) v(xdut.xanalog.e3) v(xdut.xanalog.e4)
+ v(xdut.xanalog.det) v(xdut.xanalog.dref) v(xdut.xanalog.xbias.vset)
+ v(xdut.xanalog.xbuf.tail) v(outp) v(outn)
+ v(xdut.buf_en) i(vdd) v(xload.tail) v(vdd)
+ @q.xdut.xanalog.xcore.xq1p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq1n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq2p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq2n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq3p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq3n.qnpn13g2[ie]
+ @q.xdut.xanalog.xcore.xq4p.qnpn13g2[ie] @q.xdut.xanalog.xcore.xq4n.qnpn13g2[ie]
let tstop = toff + 2e-9
tran 1p $&tstop 0 1.5p
let wstart = toff - 1e-9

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
wrdata wake.dat d1 d2 d3 d4 en ready buf_en det vref i1 i2 i3 i4

* peak collector-emitter voltage of every npn13g2, whole run
let hi1 = (v(c1p)+v(c1n)+abs(v(c1p)-v(c1n)))/2
let hi2 = (v(c2p)+v(c2n)+abs(v(c2p)-v(c2n)))/2
let hi3 = (v(c3p)+v(c3n)+abs(v(c3p)-v(c3n)))/2
let hi4 = (v(c4p)+v(c4n)+abs(v(c4p)-v(c4n)))/2
let hib = (v(outp)+v(outn)+abs(v(outp)-v(outn)))/2
let vcecore = vecmax(hi1-v(xdut.xanalog.e1))
let x = vecmax(hi2-v(xdut.xanalog.e2))
if x gt vcecore
  let vcecore = x
end
let x = vecmax(hi3-v(xdut.xanalog.e3))
if x gt vcecore
  let vcecore = x
end
let x = vecmax(hi4-v(xdut.xanalog.e4))
if x gt vcecore
  let vcecore = x
end
let vcedet = vecmax(v(vdd)-v(xdut.xanalog.det))
let vcebuf = vecmax(hib-v(xdut.xanalog.xbuf.tail))
let vce_max_v = vcecore
if vcedet gt vce_max_v
  let vce_max_v = vcedet
end
if vcebuf gt vce_max_v
  let vce_max_v = vcebuf
end
echo "vce_max_v = $&vce_max_v"
echo "vce_core_max_v = $&vcecore"
echo "vce_det_max_v = $&vcedet"
echo "vce_buf_max_v = $&vcebuf"

* final window, the nanosecond before en falls
let lo1 = (v(c1p)+v(c1n)-abs(v(c1p)-v(c1n)))/2 - v(xdut.xanalog.e1)
meas tran vce_min_v min lo1 from=$&wstart to=$&toff
let idd = -i(vdd)
meas tran idd_avg avg idd from=$&wstart to=$&toff
let idd_ma = idd_avg*1e3
echo "idd_ma = $&idd_ma"
let dd = v(xdut.xanalog.det)-v(xdut.xanalog.dref)
meas tran det_mv_avg avg dd from=$&wstart to=$&toff
let det_mv = det_mv_avg*1e3
echo "det_mv = $&det_mv"

* loop error against vref, the string from dref to vset
let vr = v(xdut.xanalog.xbias.vset)-v(xdut.xanalog.dref)
meas tran vref_avg avg vr from=$&wstart to=$&toff
let vref_mv = vref_avg*1e3
let loop_error_pct = 100*(det_mv_avg - vref_avg)/vref_avg
echo "vref_mv = $&vref_mv"
echo "loop_error_pct = $&loop_error_pct"
let dout = v(outp)-v(outn)
meas tran out_hi max dout from=$&wstart to=$&toff
meas tran out_lo min dout from=$&wstart to=$&toff
let out_vpp = out_hi-out_lo
echo "out_vpp = $&out_vpp"
meas tran out_cm avg v(outp) from=$&wstart to=$&toff
meas tran buf_tail_v avg v(xdut.xanalog.xbuf.tail) from=$&wstart to=$&toff
meas tran load_tail_v avg v(xload.tail) from=$&wstart to=$&toff
let late = toff - 0.1e-9
meas tran buf_en_v find v(xdut.buf_en) at=$&late
.endc
.end
