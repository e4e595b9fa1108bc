* tune: frequency, output swing and tank q of every coarse band
.include spice/tutqo.spice
.include benches/divider_load.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vload vload 0 1.08

* no sequencer, so en, charge and buf_en come from the bench
* en and buf_en are high from the operating point on, which skips the
* wake-up; charge keeps the loop filter bypassed until the amplitude is up
.param code0=0 code1=0 vt=0.2 on=1 tcharge=3n
ven ens 0 {on*vdd}
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1
vch chs 0 pwl(0 {vdd} {tcharge} {vdd} {tcharge+0.06n} 0)
rch chs cha 200
xch charge cha vdrv 0 sg13g2_buf_1
vbe bes 0 {on*vdd}
rbe bes bea 200
xbe buf_en bea vdrv 0 sg13g2_buf_1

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

* in-phase kick, so every point starts at once
vkick kick 0 pwl(0 0 0.1n 0 0.105n 1 0.125n 1 0.13n 0)
gk1 c1n c1p kick 0 2m
gk2 c2n c2p kick 0 2m
gk3 c3n c3p kick 0 2m
gk4 c4n c4p kick 0 2m

* in-phase test currents for the tank q, mode 1
it1 c1n c1p dc 0 ac 1
it2 c2n c2p dc 0 ac 1
it3 c3n c3p dc 0 ac 1
it4 c4n c4p dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* ngspice cuts a word at $end.dat, so the suffix comes from a variable
set suffix = .dat

* tank q of each band from the powered-down macro, middle of the tuning range
* a 100 gohm shunt, as in the wake bench, carries the powered-down operating
* point at ff, -40 c; each transient's reset restores the project's options
alterparam on = 0
alterparam vt = 0.55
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
  option rshunt=1e11
  ac lin 801 15e9 25e9
  let z = mag(v(c1p)-v(c1n))
  let zmax = vecmax(z)
  let zhalf = zmax/sqrt(2)
  meas ac flo when z=zhalf rise=1
  meas ac fhi when z=zhalf fall=1
  let q = sqrt(flo*fhi)/(fhi-flo)
  echo "q_band_$code = $&q"
end
alterparam on = 1

* the last 3.2 ns of every run go to tune_<code><end>.dat
* the amplitude loop rings for about 18 ns after the kick at the fast corner,
* so the run ends there
set tstop = 18n
set tkeep = 14.8n
save v(c1p) v(c1n) v(outp) v(outn)
foreach code 0 1 2 3
  foreach end 2 9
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
    alterparam vt = 0.$end
    reset
    tran 2p $tstop $tkeep 3p
    let d1 = v(c1p)-v(c1n)
    let dout = v(outp)-v(outn)
    wrdata tune_$code$end$suffix d1 dout
  end
end
.endc
.end
