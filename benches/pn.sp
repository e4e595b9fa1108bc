* pn: phase noise at 1 mhz, a leeson estimate from .noise and the tank q
.include spice/tutqo.spice
.include benches/divider_load.spice

* the macro powered down, so its tank is passive, middle of band 1
.param vt=0.55 code0=1 code1=0 clkon=0 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

ven ens 0 0
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

* equal in-phase test currents into the four ports, mode 1
it1 c1n c1p dc 0 ac 1
it2 c2n c2p dc 0 ac 1
it3 c3n c3p dc 0 ac 1
it4 c4n c4p dc 0 ac 1

* one core transistor at its share of the 4.5 ma core current, base held
* at ac ground, for the collector noise that the pair puts into the tank
iqb 0 qref 2.25m
xqref qref qref 0 0 npn13G2 Nx=2
rqb qref qb 10k noisy=0
cqb qb 0 100p
vqc qcs 0 dc 1.0 ac 1
vqa qcs qc 0
xqn qc qb 0 0 npn13G2 Nx=2
fqn 0 qout vqa 1
rqn qout 0 1k noisy=0

* absolute temperature, for kT
btk tk 0 v=temper+273.15

.control
* the tuning source's ac drive serves the wake bench's noise run only
alter vvt acmag = 0
op
let tkel = v(tk)
set tkel = "$&tkel"
* tank: peak of the mode-1 impedance and its half-power width
ac lin 801 15e9 25e9
let z = mag(v(c1p)-v(c1n))
meas ac rp max z
meas ac f0 when z=rp*0.99999 rise=1
let zmax = vecmax(z)
let zhalf = zmax/sqrt(2)
meas ac flo when z=zhalf rise=1
meas ac fhi when z=zhalf fall=1
let q = f0/(fhi-flo)
let f0_ghz = f0/1e9
echo "tank_f0_ghz = $&f0_ghz"
echo "tank_q = $&q"
echo "tank_rp_ohm = $&zmax"

* collector noise of one transistor at the tank frequency
noise v(qout) vqc lin 3 19e9 19.25e9
setplot noise1
let sic = onoise_spectrum[1]^2/1e6
set sicv = "$&sic"
setplot ac1
let sic = $sicv
let kt = 1.380649e-23*$tkel
let sic_pa = sqrt(sic)*1e12
echo "collector_noise_pa = $&sic_pa"

* leeson: f = 1 + (sic/2)/(4kt/rp), ps = (2a)^2/(2rp), a = 0.25 v a side,
* the regulated amplitude of the plan; four coupled cores gain 6 dB
let f = 1 + (sic/2)/(4*kt/zmax)
let ps = (2*0.25)^2/(2*zmax)
let offset = f0/(2*q*1e6)
let pn_1mhz_dbchz = 10*log10(2*f*kt/ps*offset^2) - 10*log10(4)
echo "noise_factor = $&f"
echo "pn_1mhz_dbchz = $&pn_1mhz_dbchz"
.endc
.end
