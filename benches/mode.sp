* mode: mode-1 resonance of the powered-down macro, driven in phase at the four ports
.include spice/tutqo.spice
.include benches/divider_load.spice

* band 0 at the top of the tuning range, clock still
.param vt=0.9 code0=0 code1=0 clkon=0 ib=100u tstep=1 vstep=1 istep=1
.include benches/stimulus.spice

* enable held low
ven ens 0 0
ren ens ena 200
xen en ena vdrv 0 sg13g2_buf_1

xdut vdd 0 en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo
xload outp outn vload 0 divider_load

* equal in-phase currents into the four ports, the mode-1 pattern
iac1 c1n c1p dc 0 ac 1u
iac2 c2n c2p dc 0 ac 1u
iac3 c3n c3p dc 0 ac 1u
iac4 c4n c4p dc 0 ac 1u

.control
* the shared tuning source carries the wake bench's noise input, silenced here
alter vvt acmag = 0
ac lin 401 14e9 26e9
let z1 = v(c1p)-v(c1n)
let z2 = v(c2p)-v(c2n)
let z3 = v(c3p)-v(c3n)
let z4 = v(c4p)-v(c4n)
let total = mag(z1)+mag(z2)+mag(z3)+mag(z4)
let top = vecmax(total)

* the resonance is the sweep point of the largest response; a level search
* for the maximum itself finds no crossing
let k = 0
let at = -1
let count = length(total)
while k lt count
  if total[k] eq top
    let at = k
  end
  let k = k + 1
end
let f = real(frequency)
let mode1_ghz = f[at]/1e9
echo "mode1_ghz = $&mode1_ghz"

* phase and magnitude of each port at the resonance
let p1 = 180/pi*ph(z1[at])
let p2 = 180/pi*ph(z2[at])
let p3 = 180/pi*ph(z3[at])
let p4 = 180/pi*ph(z4[at])
let phases = vector(4)
let phases[0] = p1
let phases[1] = p2
let phases[2] = p3
let phases[3] = p4
let spread_deg = vecmax(phases)-vecmin(phases)
echo "spread_deg = $&spread_deg"
let mags = vector(4)
let mags[0] = mag(z1[at])
let mags[1] = mag(z2[at])
let mags[2] = mag(z3[at])
let mags[3] = mag(z4[at])
let amp_ratio = vecmin(mags)/vecmax(mags)
echo "amp_ratio = $&amp_ratio"
let port_ohm = mags[0]/1e-6
echo "port_ohm = $&port_ohm"
.endc
.end
