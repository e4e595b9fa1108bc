* detector: ramped 19.125 ghz tone into the detector, comparator and reference string
.param vt=0.55 code0=0 code1=0 clkon=0 ib=100u tstep=1 vstep=1 istep=1

* rate of the slow ramp, as a share of the final amplitude a nanosecond
* at typical (schematic) this rate gave a static trip of 0.80262 at -40 c
* and 0.81202 at 125 c, and half of it 0.80049 and 0.80919, 0.27% and 0.35%
* lower. the slow segment takes about 6 of the run's 8 minutes at -40 c
.param slowrate=0.00025
.csparam slowrate={slowrate} half={vdd/2}
.include benches/stimulus.spice

.include benches/detector_circuit.spice

.control
save v(c1p) v(c1n) v(det) v(dref) v(xbias.vset) v(vtrip) v(ready)

* wide ramp, 0.1 to 0.45 v a side in 10 ns, to locate the final amplitude
tran 1p $&tend 0 3p
let above = v(det) - v(xbias.vset)
meas tran tcross when above=0 rise=1 from=$&tknee
let locate = amp0 + (amp1 - amp0)*(tcross - tknee)/(tend - tknee)
echo "locate_amp_v = $&locate"

* fine ramp, half the located amplitude to 0.75 of it in 3 ns once charge
* has fallen, then to 1.1 of it in 60 ns
* det then rises about 1.5 mv/ns; it droops 0.21 v/ns between peaks on the
* 100 ua sink (about 0.48 pf), so the ramp takes 0.7 ua more from the
* followers and det lags by under 0.3 mv
* the comparator, slow near its threshold, adds about 10 mv of det at this
* rate to its 5 mv of hysteresis, and the trip ratio includes both
* the coarse ramp reads about 6% high, which the fine span covers
let low = 0.5*locate
let knee = 0.75*locate
let high = 1.1*locate
set knee = $&knee
set high = $&high
set start = 7.5e-9
set bend = 10.5e-9
set stop = 70.5e-9
alterparam amp0 = $&low
alterparam ampk = $&knee
alterparam amp1 = $&high
alterparam tramp = $start
alterparam tknee = $bend
alterparam tend = $stop
reset
tran 1p $stop 0 3p

* the measurement reads only the slow segment
let d = v(c1p) - v(c1n)
let det = v(det) - v(dref)
let vref = v(xbias.vset) - v(dref)
let trip = v(vtrip) - v(dref)
let ready = v(ready)
let ramp = time ge $bend
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata detector.dat d det vref trip ready ramp

* slow ramp for the static trip, from 0.86 to 1.01 of the amplitude where
* ready rose on the fine ramp
* the fine ramp starts above the static trip, so the slow ramp is placed
* from the fine trip and not from where det meets the tap
let above = det - vref
meas tran tfinal when above=0 rise=1 from=$bend
meas tran tready when ready=$&half rise=1 from=$bend
let final = $knee + ($high - $knee)*(tfinal - $bend)/($stop - $bend)
let tripped = $knee + ($high - $knee)*(tready - $bend)/($stop - $bend)
let slowlow = 0.86*tripped
let slowhigh = 1.01*tripped
let slowstop = $bend + 1e-9*(slowhigh - slowlow)/(slowrate*final)
alterparam ampk = $&slowlow
alterparam amp1 = $&slowhigh
alterparam tend = $&slowstop
set slowstop = $&slowstop
reset

* pause where ready rises and stop 10 ns later, since the rest of the ramp
* would take as long again. ngspice reports the first pause as too many
* iterations without convergence
stop when v(ready) > $&half
tran 1p $slowstop 0 3p
let tpause = time[length(time) - 1]
if tpause < $slowstop
  delete all
  let tafter = tpause + 10n
  stop when time > $&tafter
  resume
end
let d = v(c1p) - v(c1n)
let det = v(det) - v(dref)
let vref = v(xbias.vset) - v(dref)
let trip = v(vtrip) - v(dref)
let ready = v(ready)
let ramp = time ge $bend
wrdata detector_static.dat d det vref trip ready ramp
.endc
.end
