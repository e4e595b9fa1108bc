* the verilog-a model in band 1 from power-down, driven as the start-up run

.csparam tstop={tstop} supply={vdd}
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 20p {vdd})
ren ens en 200
vch chs 0 pwl(0 {vdd} 8n {vdd} 8.06n 0)
rch chs charge 200
vvt vts 0 {vt}
rvt vts vtune 1k
vb0 b0s 0 {vdd}
rb0 b0s band0 1k
vb1 b1s 0 0
rb1 b1s band1 1k
nmacro vdd 0 en charge vtune band0 band1 ready freq amp tutqo_model

.control
option numdgt=9
foreach vt 0.2 0.55 0.9
  alterparam vt = $vt
  reset
  tran 1p $&tstop 0 2p
  let last = tstop - 1e-9
  meas tran f avg v(freq) from=$&last to=$&tstop
  meas tran a avg v(amp) from=$&last to=$&tstop
  let half = supply/2
  meas tran wake when v(ready)=$&half rise=1
  echo "model $vt $&f $&a $&wake"
end
.endc
