* the powered-down macro driven in mode 1 at the four ports, every band

.param vt=0.2 code0=0 code1=0
vdd vdd 0 {vdd}
vload vload 0 1.08
ven ens 0 0
ren ens en 200
vch chs 0 {vdd}
rch chs charge 200
vbe bes 0 0
rbe bes buf_en 200
iib 0 ibias 100u
vvt vts 0 {vt}
rvt vts vtune 1k
cvt vtune 0 1p
vb0 b0s 0 {code0*vdd}
rb0 b0s band0 1k
vb1 b1s 0 {code1*vdd}
rb1 b1s band1 1k
xdut vdd 0 en charge buf_en ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo_analog
xload outp outn vload 0 divider_load
it1 c1n c1p dc 0 ac 1
it2 c2n c2p dc 0 ac 1
it3 c3n c3p dc 0 ac 1
it4 c4n c4p dc 0 ac 1

.control
option numdgt=9

* resonance where the port reactance changes sign
foreach code 0 1 2 3
  if $code = 1 | $code = 3
    alterparam code0 = 1
  else
    alterparam code0 = 0
  end
  if $code gt 1
    alterparam code1 = 1
  else
    alterparam code1 = 0
  end
  foreach vt 0.2 0.9
    alterparam vt = $vt
    reset
    ac lin 2001 15e9 25e9
    let x = imag(v(c1p)-v(c1n))
    meas ac f0 when x=0 fall=1
    echo "resonance $code $vt $&f0"
  end
end
.endc
