* coil: inductance and q of modes 1, 3 and 4 at 19.125 ghz
vdd vdd 0 {vdd}
.param s2=1 s3=1 s4=1
v1p c1p vdd dc 0 ac 0.5
v1n c1n vdd dc 0 ac -0.5
v2p c2p vdd dc 0 ac {0.5*s2}
v2n c2n vdd dc 0 ac {-0.5*s2}
v3p c3p vdd dc 0 ac {0.5*s3}
v3n c3n vdd dc 0 ac {-0.5*s3}
v4p c4p vdd dc 0 ac {0.5*s4}
v4n c4n vdd dc 0 ac {-0.5*s4}
xdut c1p c1n c2p c2n c3p c3n c4p c4n vdd coil_winding

* the tied coil, for the damping that the ties add to each pattern
.param t2=1 t3=1 t4=1
vw1p d1p vdd dc 0 ac 0.5
vw1n d1n vdd dc 0 ac -0.5
vw2p d2p vdd dc 0 ac {0.5*t2}
vw2n d2n vdd dc 0 ac {-0.5*t2}
vw3p d3p vdd dc 0 ac {0.5*t3}
vw3n d3n vdd dc 0 ac {-0.5*t3}
vw4p d4p vdd dc 0 ac {0.5*t4}
vw4n d4n vdd dc 0 ac {-0.5*t4}
xtied d1p d1n d2p d2n d3p d3n d4p d4n vdd 0 coil

.control
set f0 = 19.125e9
* mode 1 (+ + + +)
ac lin 1 19.125e9 19.125e9
let z = -1/i(v1p)
let l1_ph = imag(z)/(2*pi*19.125e9)*1e12
let q1 = imag(z)/real(z)
let y = -i(vw1p)
let gport1_ms = real(y)*1e3
echo "l1_ph = $&l1_ph"
echo "q1 = $&q1"
echo "gport1_ms = $&gport1_ms"
* mode 3 (+ + - -)
alterparam s3=-1
alterparam s4=-1
alterparam t3=-1
alterparam t4=-1
reset
ac lin 1 19.125e9 19.125e9
let z = -1/i(v1p)
let l3_ph = imag(z)/(2*pi*19.125e9)*1e12
let q3 = imag(z)/real(z)
let y = -i(vw1p)
let gport3_ms = real(y)*1e3
echo "l3_ph = $&l3_ph"
echo "q3 = $&q3"
echo "gport3_ms = $&gport3_ms"
* mode 4 (+ - - +)
alterparam s2=-1
alterparam s3=-1
alterparam s4=1
alterparam t2=-1
alterparam t3=-1
alterparam t4=1
reset
ac lin 1 19.125e9 19.125e9
let z = -1/i(v1p)
let l4_ph = imag(z)/(2*pi*19.125e9)*1e12
let q4 = imag(z)/real(z)
let y = -i(vw1p)
let gport4_ms = real(y)*1e3
echo "l4_ph = $&l4_ph"
echo "q4 = $&q4"
echo "gport4_ms = $&gport4_ms"
* pattern (+ - + -), outside the table
alterparam s2=-1
alterparam s3=1
alterparam s4=-1
alterparam t2=-1
alterparam t3=1
alterparam t4=-1
reset
ac lin 1 19.125e9 19.125e9
let z = -1/i(v1p)
let l2_ph = imag(z)/(2*pi*19.125e9)*1e12
let q2 = imag(z)/real(z)
let y = -i(vw1p)
let gport2_ms = real(y)*1e3
echo "l2_ph = $&l2_ph"
echo "q2 = $&q2"
echo "gport2_ms = $&gport2_ms"
.endc
.end
