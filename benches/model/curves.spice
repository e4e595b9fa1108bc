* the model's tuning curves at the regulated amplitude

.param code0=0 code1=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vch charge 0 0
vvt vtune 0 0.2
vb0 band0 0 {code0*vdd}
vb1 band1 0 {code1*vdd}
nmacro vdd 0 en charge vtune band0 band1 ready freq amp tutqo_model

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* ngspice cuts a word at $code.dat, so the suffix comes from a variable
set suffix = .dat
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
  reset
  dc vvt 0.2 0.9 0.05
  wrdata curve_$code$suffix v(freq) v(amp)
end
.endc
