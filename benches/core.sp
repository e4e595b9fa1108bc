* core: start-up margin of the drawn cores in mode 1, band 3, lowest tuning voltage
.include spice/tutqo_tank.spice
.include spice/coil.spice
.include spice/tutqo_bias.spice
.include spice/tutqo_det.spice
.include spice/tutqo_buf.spice
.include benches/divider_load.spice

vdd vdd 0 {vdd}
vload vload 0 1.08

* enabled with charge held high, so the tails sit at their start-up maximum
.param enable=1
ven ens 0 {enable*vdd}
ren ens en 1k
vch chs 0 {vdd}
rch chs charge 1k
vbe bes 0 0
rbe bes buf_en 1k
iib 0 ibias 100u
vvt vts 0 0.2
rvt vts vtune 1k
cvt vtune 0 1p
vb0 b0s 0 {vdd}
rb0 b0s band0 1k
vb1 b1s 0 {vdd}
rb1 b1s band1 1k

* every block that loads the tank, wired as in tutqo_analog, ammeters in the tails
xcore c1p c1n b1p b1n e1 vt1 c2p c2n b2p b2n e2 vt2
+ c3p c3n b3p b3n e3 vt3 c4p c4n b4p b4n e4 vt4 0 tutqo_core
xtank c1p c1n b1p b1n vt1 c2p c2n b2p b2n vt2
+ c3p c3n b3p b3n vt3 c4p c4n b4p b4n vt4 vbb vtune band0 band1 0 tutqo_tank
xcoil c1p c1n c2p c2n c3p c3n c4p c4n vdd 0 coil
xbias vdd 0 en charge ibias det dref vtrip vbb vbn t1 t2 t3 t4 band0 band1 tutqo_bias
xdet vdd 0 en c1p c1n c2p c2n c3p c3n c4p c4n vbn det dref tutqo_det
xbuf vdd 0 c1p c1n c2p c2n c3p c3n c4p c4n buf_en vbn outp outn tutqo_buf
xload outp outn vload 0 divider_load
va1 e1 t1 0
va2 e2 t2 0
va3 e3 t3 0
va4 e4 t4 0

* equal in-phase test currents into the four ports, mode 1
it1 c1n c1p dc 0 ac 1
it2 c2n c2p dc 0 ac 1
it3 c3n c3p dc 0 ac 1
it4 c4n c4p dc 0 ac 1

.control
* tails at the start-up maximum
* a 1 gohm shunt on every node for this operating point only: with the
* bias of the quarter-size master the operating point at typical, 125 c
* failed under gmin and source stepping at the project's 1 tohm (and at
* slow, 125 c under 10 gohm); with 1 gohm it converges at all six points
* and start_margin moves by under 0.004% where both converge (runs outside
* CI, design failures); the reset before the second analysis restores the
* project's options
option rshunt=1e9
op
let tail = (i(va1) + i(va2) + i(va3) + i(va4))/4
let tail_ma = tail*1e3
echo "start_tail_ma = $&tail_ma"
* at the swing's peak one device of a pair takes the whole tail on its two
* emitters; the model is characterised to 3 ma an emitter
let emitter_peak_ma = tail_ma/2
echo "emitter_peak_ma = $&emitter_peak_ma"
ac lin 561 12e9 26e9
let y = 1/(v(c1p) - v(c1n))
let g = real(y)
let b = imag(y)
meas ac f0 when b=0 rise=1
meas ac g_on find g at=f0
set f0v = "$&f0"
set gon = "$&g_on"

* tails off: the same tank with the macro powered down
alterparam enable=0
reset
ac lin 561 12e9 26e9
let y = 1/(v(c1p) - v(c1n))
let g = real(y)
meas ac g_off find g at=$f0v

let g_core = g_off - $gon
let start_margin = g_core/g_off
let f0_ghz = $f0v/1e9
let g_on_ms = $gon*1e3
let g_off_ms = g_off*1e3
echo "f0_ghz = $&f0_ghz"
echo "g_on_ms = $&g_on_ms"
echo "g_off_ms = $&g_off_ms"
echo "start_margin = $&start_margin"
echo "start_margin_budget = 2"
.endc
.end
