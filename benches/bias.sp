* bias: start-up of the tail bias with the real sequencer driving charge

.param vt=0.55 code0=0 code1=0 clkon=1 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

ven ens 0 pwl(0 0 1n 0 1.06n {vdd})
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xcore c1p c1n b1p b1n e1 vt1 c2p c2n b2p b2n e2 vt2
+ c3p c3n b3p b3n e3 vt3 c4p c4n b4p b4n e4 vt4 0 tutqo_core
xtank c1p c1n b1p b1n vt1 c2p c2n b2p b2n vt2
+ c3p c3n b3p b3n vt3 c4p c4n b4p b4n vt4 vbb vtune band0 band1 0 tutqo_tank
xcoil c1p c1n c2p c2n c3p c3n c4p c4n vdd 0 coil
xbias vdd 0 en charge ibias det dref vtrip vbb vbn t1 t2 t3 t4 band0 band1 tutqo_bias
xdet vdd 0 en c1p c1n c2p c2n c3p c3n c4p c4n vbn det dref tutqo_det
xcmp vdd 0 en charge det vtrip vbn ready tutqo_cmp
xseq clk en ready charge buf_en vdd 0 tutqo_seq

* the ports are damped, so that the cores stay quiet while the tails sit at
* their start-up maximum for the whole charge phase; no dc flows in these
rq1 c1p c1n 30
rq2 c2p c2n 30
rq3 c3p c3n 30
rq4 c4p c4n 30

* ammeters in the tails
va1 e1 t1 0
va2 e2 t2 0
va3 e3 t3 0
va4 e4 t4 0

.control
save i(va1) i(va2) i(va3) i(va4) v(en) v(charge) v(xbias.vset) v(dref)
tran 2p 12n 0 5p
meas tran ten when v(en)=0.6 rise=1
meas tran tcharge when v(charge)=0.6 fall=1
let from = tcharge - 1e-9
let last = 0
foreach k 1 2 3 4
  let ik = i(va$k)
  meas tran final avg ik from=$&from to=$&tcharge
  let late = (abs(ik - final) gt 0.05*abs(final)) * (time lt tcharge) * time
  let tk = vecmax(late)
  if tk gt last
    let last = tk
  end
  let final_ma = final*1e3
  echo "tail_max_ma_$k = $&final_ma"
end
let start_ns = (last - ten)*1e9
let charge_ns = (tcharge - ten)*1e9
echo "start_ns = $&start_ns"
echo "charge_ns = $&charge_ns"

* reference for the settling figure in meas/bias.tcl
let vref = v(xbias.vset) - v(dref)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bias.dat en vref
.endc
.end
