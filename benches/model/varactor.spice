* collector-node capacitance of one core against its gate voltage, npn off

.param vgate=1.2 vtcv=0.2
vgate gp 0 dc {vgate} ac 1
vgaten gn 0 dc {vgate}
vtcv tcv 0 {vtcv}
xcv gp gn 0 0 0 tcv gp2 gn2 0 0 0 tcv gp3 gn3 0 0 0 tcv gp4 gn4 0 0 0 tcv 0 tutqo_core
vg2p gp2 0 {vgate}
vg2n gn2 0 {vgate}
vg3p gp3 0 {vgate}
vg3n gn3 0 {vgate}
vg4p gp4 0 {vgate}
vg4n gn4 0 {vgate}

.control
option numdgt=9

* node capacitance at 19 ghz, gate from 0.5 to 1.9 v
foreach vtcv 0.2 0.55 0.9
  alterparam vtcv = $vtcv
  foreach vgate 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9
    alterparam vgate = $vgate
    reset
    ac lin 1 19e9 19e9
    let c = -imag(i(vgate))/(2*pi*19e9)
    echo "cv $vtcv $vgate $&c"
  end
end
.endc
