Design failures
===============

Each entry gives what was seen, its cause and the fix. The entries up to
"Simulator stops at the fast corner" come from schematic runs of the first
cut. Of the later ones, the bias block's own runs (from "PMOS diode
saturated the replica" to "Amplitude loop limit cycles") used the schematic
core, and every run that names the drawn or extracted core, the tune bench
after re-centring, or the start-up maximum against the simulator used the
extracted core with the other blocks as schematics.

Fast charge overrode the amplitude loop
---------------------------------------

Seen in the first wake run at typical: the cores reached 0.87 V differential
within 1.5 ns of EN and stayed at the start-up maximum for the whole charge
phase. At 8.2 ns ngspice stopped with "timestep too small" in a saturated
core npn13G2.

Cause: the fast-charge driver clamped the tail gate line at the start-up
level through its own replica, so the error amplifier had no say until
charge fell.

Fix: the fast charge is now a boosted copy of the error amplifier's own
output mirror (ten times the current) into ten times the replica width, so
the amplitude loop sets the line level during charge as well and the line
does not jump when charge falls. The loop filter resistor is bypassed while
charge is high.

Error amplifier ran out of headroom
-----------------------------------

Seen in the wake run at typical after the first fix: the detector output
settled about 50 mV under Vref, under the comparator's trip point, so READY
rose once during start-up, fell, and never rose again.

Cause: det and vset sit one Vbe below VDD, near 0.6 V at typical and 0.8 V
at the fast corner. The PMOS input pair's tail lost its drain voltage as
det rose, so the amplifier's current fell over a 300 mV span instead of
steering.

Fix: PMOS source followers lift det and vset by a matched Vgs into an NMOS
pair with a 400 uA tail from vbn, and the PMOS bias line was widened to
about 0.15 V of overdrive. At slow, -40 C the followers in turn lift vset to
within 60 mV of VDD, so a PMOS pair on det and vset directly was added in
parallel and its det side summed into the same output mirror. The input
stage is complementary now, and a DC sweep of tutqo_bias alone steers the
tails at every corner.

Amplitude collapsed when charge fell
------------------------------------

Seen in the wake run at the slow corner: when charge fell at 10 ns the tail
gate line dropped from 0.60 to 0.46 V, the cores stopped, READY fell again,
and the cores started afresh from noise only at 21 ns.

Cause: the separate fast-charge source and pull-down could not hold the
amplitude at its regulated level during charge, so at hand-over the error
amplifier saw a large excess and shut the tails.

Fix: the fast charge is now the error amplifier itself. Its output mirror
is 1:5, up to 2 mA into a replica a quarter of a tail, and charge only
bypasses the loop filter, so the hand-over has no step. A boosted copy of
the mirror, tried first, left 2.4 pF on the mirror node and starved the line
at slow, -40 C. Extra sinks on det and dref during charge, also tried,
shifted the detector's reading and caused the same dip at hand-over.

False amplitude at enable
-------------------------

Seen in the bias bench at typical: det and dref both slew down from VDD at
enable, det more slowly because of its larger load, so det - dref read up
to 80 mV with no oscillation and the amplifier throttled the tails during
charge.

Fix: the detector's sinks were doubled to 100 uA with slightly smaller hold
capacitors, which settles det and dref about 2.5 times faster. The
remaining false reading is under a third of Vref and barely moves the
tails.

Operating point failed at the slow corner
-----------------------------------------

Seen in the wake bench at slow, -40 C: the operating point and the noise
analysis stopped with "timestep too small" in a core npn13G2 in power-down.

Cause: with the bases at VSS the core transistors carry no current, and the
npn13G2 self-heating model returns NaN for its temperature at zero power.

Fix: the simulator option rshunt = 1e12 places 1 TOhm from every node to
ground, which gives every device a few pA. It adds a few nA of supply
current in all, against the 10 uA power-down limit.

Tails short of drain voltage at slow, -40 C
-------------------------------------------

Seen in the wake run at slow, -40 C: the emitters sit at 1.08 V less a cold
Vbe of about 0.93 V, the 240 um tails ran in triode, the loop saturated at
det - dref of 164 mV under the trip point, and READY never rose.

Fix: the tails were doubled to 480 um and the replica set to a quarter of a
tail. The start-up maximum is then near 4.3 mA at slow, -40 C and 12.7 mA
at fast, 125 C, where the loop lowers it once the amplitude arrives.

Amplitude too large at the fast corner
--------------------------------------

Seen in the wake run at fast, 1.32 V, 125 C: the amplitude peaked at 1.0 V
differential after start-up and settled at 0.78 V, the peak collector-emitter
voltage reached 1.52 V, and ngspice stopped in a core npn13G2 at 14.3 ns.

Cause: with det near VDD less 0.45 V, neither input pair of the error
amplifier has the headroom to steer fully, so the loop settles far above
Vref. The amplifier's gain is proportional only, and its transfer spans
about 140 mV either side of Vref at every corner.

Fix so far: Vref was lowered from 0.22 to 0.165 V and then to 0.133 V, which
keeps det within the PMOS pair's range and lowers the amplitude at every
corner. An integrating error amplifier, which would remove the loop error at
every corner, is not built yet. The start-up overshoot at fast, -40 C still
takes the peak collector-emitter voltage over 1.5 V.

Bias lines slow to wake at slow, -40 C
--------------------------------------

Seen in the bias bench at slow, -40 C: vbn takes about 3 ns and the PMOS
line about 4 ns to reach their operating points from their power-down
rails, and the tails reach the start-up level only after about 9 ns. Start-up
kick capacitors from the enable edges were tried and did not help, because
the IBIAS diode absorbs the injected charge.

Not fixed yet. The fix is to keep vbn alive in power-down from the IBIAS
diode, whose current is not supply current, and to switch each mirror's
drain instead of its gate. It touches the bias, detector, comparator and
buffer.

Slow corner short of gain in the lower bands
--------------------------------------------

Seen in the tune and lock benches at slow: with the bank switches on, the
tank Q falls from 23 in band 0 to 14.6 in band 3, and the tails, in triode
with about 0.15 V of drain at -40 C, reach only about 4.3 mA. In band 3 the
amplitude then settles near 0.19 V a side, under the regulated amplitude,
so the loop stays at its maximum and READY never rises. Because the tails
wake late at slow, the lock bench's kick also comes before the tails are
up, and the cores start only from its residue.

Not fixed yet. Wider bank switches, the faster bias wake-up above and an
integrating error amplifier are the candidates.

Buffer tail gate loaded the bias line
-------------------------------------

Seen in the buffer's own bench: switching the 2 pF tail gate straight onto
vbn slowed the buffer's enable to about 40 ns and bumped vbn by 84 mV.

Fix: vbn drives a small 50 uA reference in the buffer, which a 1:4 PMOS
mirror turns into a local diode for the tail. buf_en switches the mirror
output. The bump on vbn fell to 4 mV.

Detector sink against power-down leakage
----------------------------------------

Seen in the detector's own bench: with 200 uA of sink the block leaked
1.34 uA at ff, 1.32 V, 125 C with vbn at VSS. The sinks were cut to 120 uA
first, and later raised to 220 uA in all for a faster wake-up, which the
2.5 uA share of the buffer, detector and comparator in the power-down
budget allows. The pd bench holds the whole macro to the 10 uA limit.

Simulator stops at the fast corner
----------------------------------

Seen in the wake bench at fast, 1.32 V, 125 C in the sign-off run: ngspice
stops with "timestep too small" in a core npn13G2 at 6.2 ns, while the
amplitude overshoots after start-up. An earlier version with Vref at
0.165 V ran through at the same corner, with a peak collector-emitter
voltage of 1.51 V.

Cause: the npn13G2 model with self-heating loses convergence at the large
swing and current of the start-up overshoot at 125 C.

Not fixed yet. A smaller start-up maximum at the fast corner, which needs
the tails to carry their current with less drain voltage at slow, would
remove the overshoot.

Equal phases read as a full turn
--------------------------------

Seen in the measurement tests, on a synthetic wake-up whose four cores had
exactly the same phase: the phase spread read 360 degrees.

Cause: the spread is 360 degrees less the widest gap between sorted phases,
and the gap that wraps from the last phase to the first was taken as zero
when the phases were equal.

Fix: the wrapping gap always adds a full turn. A test with four equal
phases now reads 0 degrees.

Lock kick before the tails were up
----------------------------------

Seen in the lock bench at slow, 125 C with the first bias, once the
measurement checked the tails: tail 1 still rose from 0.89 to 1.77 mA in
the half nanosecond before the kick, so the kick landed on cores that could
not yet grow.

Fix: the lock measurement refuses a run whose tail currents moved by more
than 5% in the half nanosecond before the kick, and prints each tail's
current at the kick. The kick moved to 7 ns, after the repaired bias has
settled at every corner.

Varactor pad spacing in the drawn core
--------------------------------------

Seen in the first DRC of the drawn core: 312 errors of rule pSD.j, since
the varactor generator's guard ring left pSD 0.22 um from the gates, and 8
errors of rule M2.b at a notch between a collector link and a gate-strap
via pad.

Fix: the generator is called with a gate-to-diffusion spacing of 0.5 um,
and each collector link is centred on the middle pad of the strap.

Collector wiring over its allowance
-----------------------------------

Seen in the first extraction of the drawn core: 20.3 fF on each collector
against the 15 fF that the tank reserves.

Fix: a shorter metal2 tuning bar, the guard ring moved out and half-length
source and drain vias brought it to 14.4 fF. A wider gate strap for lower
resistance then cost 0.8 fF, which taking metal1 off the ring bar along the
strap won back. That bar in turn broke latch-up rule LU.d1 (no contact
within 6 um), mended with spot contacts every 6 um.

Port labels lost in the drawn core
----------------------------------

Seen in the first LVS of the drawn core: Magic placed the port labels on
space, because the top cell held no metal of its own under them.

Fix: a small metal patch under each label.

Extracted core slowed every transient
-------------------------------------

Seen in the wake bench at typical with the drawn core in place: 579 s
against 345 s on the schematic, because Magic extracts each of the 35
fingers of every varactor as its own device (312 MOS where the schematic
has 8).

Fix: make merges the parallel fingers of each extracted MOS into one
device with the summed width, areas and perimeters (layout/merge_fingers.tcl),
and every simulation of the drawn core uses that netlist, which signoff
matches against the schematic. The same wake run took 352 s.

Bank switches far lossier than planned
--------------------------------------

Seen in an AC run of the first cut's bit-1 branch (10.9 um cap_cmim,
48 um switch) at ss, 125 C: a Q of 4.1 where the plan assumed 20. The
switch's on-resistance there is 960 to 1020 Ohm um, with 0.63 fF/um of
off capacitance a side.

Fix: the bank is built of equal units, each two 270 fF cap_cmim with a
768 um switch, for a switched-branch Q of 42 at slow, 125 C, and the fixed
capacitor shrank to make room for the switches' off capacitance.

Extracted core lighter than its allowance
-----------------------------------------

Seen in the tune bench at fast once the drawn core replaced the 15 fF
estimates: every band ran 150 to 200 MHz higher, and fast, -40 C missed the
low end at 18.868 GHz. The extracted core carries about 18 fF less at
0.2 V and 12 fF less at 0.9 V, differentially, and its varactor swing is
about 6 fF smaller.

Fix: the bands were re-centred on the extracted core with a 17 um fixed
capacitor and 13.35 um bank units. Each of the plan's 60 MHz margins is
still about 15 MHz short (18.7545 GHz at fast, -40 C; 19.4948 GHz at slow,
125 C; a 44.8 MHz overlap at fast, 125 C), though the specification's
limits hold.

Tune waveform files misnamed
----------------------------

Seen in the tune bench at fast: the eight waveform files came out as
tune_0, because ngspice ends a variable's name at the dot of
$end.dat.

Fix: the suffix comes from a variable of its own.

PMOS diode saturated the replica
--------------------------------

Seen in the bias bench at slow, -40 C with the first replica: its
collector sat at 0.28 V and the gate line was driven to VDD, because a
2 mA PMOS diode needs 0.63 to 0.83 V at slow.

Fix: the replica's current is sensed in rppd, and matched npn13G2
followers bring both sense nodes down into a PMOS pair.

Start-up maximum off by 30% across corners
------------------------------------------

Seen in the bias bench: 5.5 mA at slow, -40 C against 10.3 mA at fast,
125 C. The servo's output mirrors saw drain voltages that followed the gate
line, and its gain was low.

Fix: the sense pair's two sides are compared at unit size and only the
difference is scaled up for the line. The maximum now lies within 3% of
its typical value at every corner.

Start-up servo rang
-------------------

Seen in the bias bench at typical and at fast, 125 C: the gate line rang
with a 2.5 to 3 ns period, from about 0.5 ns of delay through the mirror
chain.

Fix: three times the difference at the output, a degenerated sense pair
with a 0.3 pF bypass, and the coarse 2 mA part only while the replica is
far below its maximum. A capacitor on the replica's base, first added for
stiffness, made a 3.3 ns pole and a slow creep of the maximum; it was
removed. A smaller creep remains and keeps bias_start at 6.2 ns at slow,
-40 C.

Power-down current from the new bias
------------------------------------

Seen in the pd bench at fast, 125 C: first 89 uA, from a floating node
driving an inverter, and then 12.5 uA, from the PMOS keeper and floating
mirror gates that let the switched tails leak.

Fix: a pull-up on the floating node in power-down, a keeper of half the
current, mirror gates pulled up and a longer tail switch. The macro draws
8.66 uA there.

Reference string slow to recover
--------------------------------

Seen in the wake bench at typical: vset - dref wandered between 0.06 and
0.3 V, because the 6.7 kOhm string was loaded and kicked by about 0.4 pF of
pair gates.

Fix: a 100 uA string of 5 um wide rppd units, which also raised Vref to
about 200 mV.

Bias bench spoiled by the cores
-------------------------------

Seen in the bias bench at typical with the new bias: the cores started
from numerical noise during charge, and their start-up moved the tail
currents that start_ns measures.

Fix: 30 Ohm across each port in the bias bench, which holds the cores
still while the tails are timed.

Simulator stops in the start-up overshoot
-----------------------------------------

Seen in the wake bench at typical with a 7.3 mA start-up maximum: ngspice
stopped with "timestep too small" in a core or detector npn13G2 at 5.9 to
6.6 ns, while the envelope reached its current limit, 0.93 V differential,
within 0.5 ns.

Partial fix: the start-up maximum was lowered to about 6.1 mA and Vref
raised to about 200 mV. The overshoot is still about three times the
regulated amplitude in band 0, so READY rises after it (ready ratio 1.60 at
typical), and the plan's 1.3 times the largest regulated current is not
met.

Amplitude loop limit cycles
---------------------------

Seen in the wake and loop benches at typical, and in the tune bench at
fast, -40 C with charge held high (0.44 to 0.83 V, 4 ns period): READY
fell again, and with charge falling at 3 ns the amplitude rang for 18 to
20 ns. Near the threshold the oscillator's envelope answers the gate line
slowly and nonlinearly.

Tried: integrator tails of 20, 40 and 150 uA (limit cycles of 7 to 15 ns),
a stronger fast sink of 0.75 to 1.5 mA and a floor at half the replica
maximum (the gate line collapsed and the cores stopped for about 10 ns), a
0.3 pF capacitor from det into the integrator (no damping), a bang-bang
detector (limit cycles), and longer output mirrors (the servo oscillated).

Partial fix: a 5 uA integrator with a weak one-sided sink, which settles at
typical. Stability at the other corners rests on the loop bench.

Start-up maximum against the simulator
--------------------------------------

Seen in the wake bench on the extracted core with the repaired bias and a
6.1 mA start-up maximum: ngspice stopped with "timestep too small" in a
core npn13G2 at 13.8 ns at typical, 9.97 ns at slow and 4.24 ns at fast,
while the overshoot drove the cores to 0.97 V differential.

Attempts, each on the typical wake:

- 6.1 mA (rppd ratio 34): stopped at 13.8 ns;
- 5.2 mA (ratio 29): stopped at 7.5 ns;
- 4.4 mA (ratio 25): ran through, envelope 1.46, main_typical met at
  0.0009 deg.

The 4.4 mA maximum is built. In the sign-off it holds core_start (1.25 at
slow, 125 C) but clamps the tails near 5.6 mA in band 3 at slow, 125 C,
under the regulated amplitude, so the lock rows fail there; fast, 125 C
still stops at 19.5 ns. The overshoot itself has to go, by a loop fast
enough to catch the envelope, before the maximum can rise again.

Lock kick pattern read at the pulse's end
-----------------------------------------

Seen in the lock bench at slow, -40 C: the measurement refused every
sample because the port voltages at the end of the 25 ps kick were a few
millivolts with mixed signs. At 17 GHz the tank turns almost half a period
within the pulse, so its voltage has nearly returned to zero by then.

Fix: the pattern is read at the middle of the pulse, where each port
stands at 9 to 13 mV with the kick's sign.

Mode-1 resonance search found nothing
-------------------------------------

Seen in the mode bench in the sign-off: the level search for the largest
response found no crossing, since the maximum is touched and not crossed,
and the coil-port fault could then catch nothing.

Fix: the resonance is the sweep point of the largest response.

Amplitude loop on a master diode
--------------------------------

Tried as the fix that "Start-up maximum against the simulator" asks for: a
loop fast enough to catch the start-up envelope. The tail line became a
mirror of a master diode (one fifth of a tail) fed by a PMOS line source,
whose gate vc carried the integrator on 0.5 to 2 pF, so that the 4.5 pF of
tail gates no longer set the slew. The replica servo held vc until the
detector saw amplitude, and a limiter took up to 0.5 or 2 mA from the
master diode above vhi. Every run below is a 20 ns wake-up on the
extracted core with the other blocks as schematics, in band 0 at VTUNE 0.9
or in band 3 at 0.2, made outside the sign-off.

- vc starting at VSS: the tails ran at 11.7 mA for 3 ns at typical, the
  cores reached 1.14 V differential and the loop needed 8 ns to recover.
- Replica servo on vc: its maximum spread from 2.7 mA at slow, -40 C to
  6.5 mA at fast, 125 C, because its output stage sits in triode at the
  low vc of the slow corner and out of headroom at the high vc of the fast
  one (sense offsets of +16 to -46 mV). The servo on the gate line holds
  its maximum within 6%. An NMOS sense pair straight on the sense
  resistors and three times the sense resistance left a 45% spread.
- With that spread, a maximum that starts band 3 at slow overshoots to
  0.83 V differential or more at typical or fast, where ngspice stopped in
  a saturated core npn13G2 (VBC up to 0.63 V, VCE down to 0.32 V) at 4.6
  to 7.5 ns.
- A 2 mA limiter at vset limit-cycled with a 3 to 4 ns period at slow,
  -40 C (det - dref between 127 and 277 mV). With 0.5 mA above vhi the loop
  still rang for 6 to 8 ns after the hand-over, and the loop bench read
  42% overshoot at typical.
- The best variant (hand-over when charge falls, maximum at 20 times the
  reference) settled within 2% of Vref by 19 ns at typical, slow and fast,
  but band 3 at slow, -40 C no longer started during charge (READY near
  19 ns, buf_en past the lock bench's window), and bias_start was 5.9 ns at
  slow.

The master diode is not built. The bias keeps its integrator on the gate
line, and the start-up maximum stays at 4.4 mA.

Reference riding on the detector ripple
---------------------------------------

Seen in the same runs: vset - dref moved by up to 30 mV with the
amplitude, since the pairs on vset ride on the 38 GHz ripple of det. A
1 pF capacitor from vset to dref held it within 2 mV.

Comparator out of headroom at slow, 125 C
-----------------------------------------

Seen in the detector ramp bench at slow, 125 C: READY never rose while det
- dref ramped to 257 mV against a trip tap of 177 mV. vtrip sits at 0.64 V
there under a 1.08 V supply, and the 20 um input pair left its tail 40 mV
of drain. On the ramp the comparator also tripped 10 to 30 mV late, which
put the trip ratio near 0.93 with the tap at 10/12.

Fix: an 80 um by 0.3 um input pair, deeper in weak inversion, and the tap
at 9/12 of Vref. The ramp then trips at 0.860 to 0.885 of the final
amplitude at slow and fast, -40 and 125 C, and typical.

Amplitude collapse on a supply step
-----------------------------------

Seen in make modes (vdd_step, typical and slow, extracted core): when VDD
steps from 1.2 to 1.08 V in RUN the amplitude falls from 0.64 to 0.13 V
within 2 ns and READY falls at 20.6 ns. The base line follows VDD, so the
emitters and the tail drains drop by 120 mV and the tail current falls,
and the gate-line integrator takes many nanoseconds to restore it.

Not fixed. A faster amplitude loop (see "Amplitude loop on a master
diode") or a base line referred to the tails would answer it; the case
stays as a listed miss in the Mode changes record.

Frequency read low by the integration method
--------------------------------------------

Seen while the model bench was built (band 1, typical; signoff sim runs outside CI on the working tree between fdddad5 and 7e8aa93, schematic blocks with the extracted core): the
start-up transient at the project's gear method with a 3 ps step limit read
18.865 GHz at VTUNE 0.2 V, where a 0.5 ps limit, or a reltol of 1e-5,
read 18.951 GHz. Gear's numerical damping also slowed the start-up by
0.7 ns.

Cause: at 19 GHz a 3 ps step is a fifth of a radian, and the gear
method's phase error at that step is about 0.45% of the frequency.

Fix: the model bench runs its transistor transients with the trapezoidal
method at a 1 ps limit, which reads within 0.01% of gear at 0.5 ps in
half the time. A trial of the trapezoidal method for every bench stopped
the typical wake with "timestep too small" at 7.3 ns, so the wake keeps
gear. The lock and loop benches set the trapezoidal method in their own
decks, which ran them about a sixth and a quarter faster with figures
within a few percent of gear's. The tune bench keeps gear at 3 ps, so its
frequencies read about 0.45% low; set ahead of its runs, the option did
not survive the reset before each run.

Start-up kick rang down at slow
-------------------------------

Seen in the model bench's first start-up run at slow, -40 C (same runs as
above): the kick at
0.1 ns, before the tails conducted, rang down to nothing, and with charge
falling at 3 ns the tails never reached the start-up maximum, so band 1
never started within 14 ns.

Cause: at slow the bias takes about 6 ns to bring the tails up, and with
charge gone at 3 ns the gate-line integrator alone raised them at its own
slow rate.

Fix: the bench drops charge at 8 ns, where the sequencer's fourth clock
edge drops it, and kicks at 3 ns. The macro itself was not changed.

READY threshold above the reference on a fast ramp
--------------------------------------------------

Seen in the model bench's first runs (same runs as above): on the
detector's wide tone ramp
(0.35 V a side in 10 ns) READY rose at a larger amplitude than the one
where det reached its reference, so the model's READY threshold sat above
its regulated amplitude and the model never raised READY.

Cause: on that ramp the comparator's delay is worth more amplitude than
the quarter of Vref between the trip tap and the reference.

Fix: the model takes its READY threshold from where det crosses the trip
tap on the same ramp, a static level, rather than from the comparator's
output.

Tune bench away from the regulated amplitude
--------------------------------------------

Seen while the model bench was compared with the tune bench at fast,
125 C (signoff sim runs outside CI on the working tree between fdddad5 and 7e8aa93, schematic blocks with the extracted core, the tune bench there on the trapezoidal method): in band 1 at VTUNE 0.2 V the tune bench read 19.24 GHz where the
model bench's start-up from power-down read 19.66 GHz. The core amplitude
at the end of the tune run was 1.35 V differential at fast and 0.30 V at
typical, -40 C, against 0.6 to 0.7 V in the wake and model benches.

Cause: the tune bench starts with EN high in the operating point and drops
charge at 3 ns, so the gate-line integrator begins far from its regulated
level and, at its slow rate, is still far from it at 18 ns. The varactors
average over the larger or smaller swing, which moves the frequency by
about 2%. The settling test of the tune measurement passes because the
amplitude moves by under 3% a nanosecond.

Not fixed. Started from power-down with charge held as the sequencer holds
it, the run is still settling at 18 ns (see "Amplitude loop limit cycles"
and the loop_stability row), so the bench's settling test would refuse it.
The model's tuning curves (make tuning-curves) are taken at the amplitude
where the detector reaches its reference, and they put the band overlap at
fast, 125 C at -17 MHz, where the tune bench reads +86 MHz.

Model band overlap at fast
--------------------------

Seen in the curves bench of the CI run of 572e5d3 (Verilog-A model fed by
the schematic blocks and the extracted core): at fast, 125 C the model puts
the overlap of adjacent bands at -14 to -17 MHz, and its lowest frequency at
18.796 GHz against the 18.8 GHz limit, so the range at fast has almost no
room at either end.

Cause: not settled. Against the band-1 transistor runs of the model bench
the model reads 0.21% high at VTUNE 0.2 V and 0.10% high at 0.9 V at fast,
which alone accounts for about 21 MHz of overlap. A direct large-signal run
of one collector node (outside CI, same working tree as above) matched the
model's varactor capacitance within 0.2%, so the rest of the error lies in
the active cores, which the model leaves out.

Not fixed, and no attempt at a fix has been made: a larger varactor would
change the drawn core, and a smaller bank unit would lift the lowest
frequency at fast over its limit.

Worst error of the model read as zero
-------------------------------------

Seen in the model measurement's own tests: a model at 101 GHz against
transistors at 100 GHz read 0% error, and 98 against 100 read 100%.

Cause: Tcl divided the two integers as integers.

Fix: the ratio is taken in floating point; the tests with integer inputs
stay in.

Absolute current tolerance against the typical figures
------------------------------------------------------

Seen in the wake at fast, 1.32 V, 125 C (design review, DR24): ngspice
stopped in a shallowly saturated core npn13G2 under the default absolute
current tolerance, and abstol=1e-10 ran it through. Before
the option was added to every configuration, the typical wake and lock were
each run twice on the landed circuit with the extracted core, once with the
old options and once with abstol=1e-10 (signoff sim runs outside CI, typical
at 27 C, lock without mismatch, benches of commit 5569aed). Both posts now
refuse these runs because the detector still moves in the final window, so
the post figures below were read by the same measurement without that
refusal.

================================  ===========  ===========  ===========  ===========
Figure                            wake before  wake after   lock before  lock after
================================  ===========  ===========  ===========  ===========
wake_ns                           9.677        9.677        10.680       10.677
ready_ratio                       1.3044       1.3070       1.0513       1.0523
amp_v (V)                         0.5876       0.5867       0.6233       0.6231
envelope                          1.4537       1.4565       1.0631       1.0640
env_min_after_ready               1.0023       1.0029       1.0009       1.0014
tail_peak_ma                      5.512        5.520        5.536        5.540
phase_deg                         0.00062      0.00057      5.7e-06      5.7e-06
det_mv                            209.55       209.09       230.84       230.77
vref_mv                           205.04       205.03       205.74       205.71
loop_error_pct                    2.20         1.98         12.20        12.19
det_drift_pct_per_ns              3.03         3.01         2.02         2.09
idd_ma                            20.977       20.943
vce_max_v                         1.2119       1.2119
out_vpp (V)                       0.5505       0.5503
tail_kick_ma_1                                              4.371        4.371
CPU time                          7 min 34 s   8 min 21 s   2 min 57 s   2 min 54 s
================================  ===========  ===========  ===========  ===========

Every amplitude, time and current agrees within 0.3%. The loop error and
the drift are small differences of a detector that falls by about 6 mV/ns
in the wake window, and they move by a few tenths of a point.

Fix: abstol=1e-10 is in the [spice] options of the macro's and the drawn
core's configurations and of the crossings and mode-change records.

Powered-down operating point at fast, -40 C
-------------------------------------------

Seen in the CI runs of 2aa7fc6 and 572e5d3 (design review, DR25): at ff,
1.32 V, -40 C the operating point of the powered-down macro failed under
gmin and source stepping, so the wake's .noise gave no result and the tune
bench stopped. The log shows the npn13G2 self-heating receiving NaN in the
first iteration, after which every stepping method starts from NaN. In the
tune bench the AC runs of bands 1 and 2 failed, while those of bands 0 and
3 and the operating points of its eight transients (EN high) completed.

Tried, outside CI on the landed circuit with the extracted core, in copies
of the wake deck reduced to its .noise and of the tune deck reduced to its
AC runs and the operating points of its transients, with the project's
options:

- The unchanged deck converges at -45, -41, -39 and -35 C and at 1.30 V,
  with the noise at 46.36 to 47.71 uV, and fails only at -40 C, 1.32 V. The
  failure is a numerical accident of that one point.
- gmin=1e-10, gminsteps=50, noopiter and abstol=1e-10 failed the .noise.
- itl1=1000, and a .nodeset of the eight core thermal nodes at zero, ran
  the .noise but not the AC runs of bands 1 and 2. A .nodeset of every
  node at the converged solution failed the .noise.
- rshunt of 1e10, 1e11 or 1e13, set just before the analysis, ran both.
  Set again to the project's 1e12 it failed.

Fix: the wake's .noise and the tune bench's powered-down AC runs set
rshunt=1e11 just before them, and the reset ahead of each transient
restores the project's options, which a small deck confirmed. With
abstol=1e-10 in the options, the reduced decks gave:

=================  ==========================  ==========================
Corner             noise_uv, before and after  q_band_0 to _3, after
=================  ==========================  ==========================
typical            50.5233, 50.5233            21.34, 20.19, 19.28, 18.54
slow, -40 C        43.3583, 43.3583            25.24, 23.36, 21.97, 20.89
slow, 125 C        60.2083, 60.2083            17.26, 16.03, 15.10, 14.36
fast, -40 C        no result, 47.2698          25.23, 24.14, 23.25, 22.51
fast, 27 C         53.8547, 53.8549            21.54, 20.58, 19.79, 19.13
fast, 125 C        64.5760, 64.5760            17.69, 16.86, 16.19, 15.63
=================  ==========================  ==========================

The tank Q of every band matched the unchanged deck within 0.002%
at every corner where that deck converged. The whole wake at fast, -40 C
(signoff sim, outside CI, 10 minutes) then ran through its .noise
(sigma 2574 nA) and its transient: peak VCE 1.33 V, 0.547 V peak to peak
out, detector 31.6% under Vref at 25 to 26 ns, and the post refused the
run because READY falls again at 14.1 ns (design review, DR23). The tune
bench was not run whole at that corner. The cause of the NaN was not
found, so a change of the circuit can move the accident to another point.

Amplitude control as two cascaded loops
---------------------------------------

The first attempt, twelve variants of a rebuilt tutqo_bias run outside CI,
regulated band 3 at slow, 125 C but relaxation-oscillated in band 0 at
typical and at slow, -40 C, so the old bias stayed for one more revision.
Its faults were input pairs out of headroom at one corner or another, an
envelope that saturated at the start-up maximum while the integrator
wound down, and a steering device short of drain voltage. The cascoded
master at an eighth of a tail, whose drain follows the tails' averaged
drain, did make the tails follow their reference and was kept.

The bias was then rebuilt around that master. Each step below was a wake
run outside CI on the extracted core with the other blocks as schematics
(the wake deck with fixed start-up noise and the bias nodes saved), at
typical, slow at -40 C and at 125 C in band 3, and fast at -40 C and
125 C. What each step showed, and what was changed:

- A steering pair that splits the start-up maximum between the master and
  ground, driven by the integrator node vi against vcm, leaves the
  integrator a light node (about 1.5 pF) instead of the 4.5 pF tail line.
  A clamp holding vi near its lower end stopped the wind-down, but a
  follower clamp of 8 um at 5 uA, 0.15 V under the operating point, leaked
  enough to hold the detector 13% under Vref at typical, and a vcm of
  0.4 V let both sides share the current at start-up. The clamp was made
  weaker and longer, and vcm was lowered to about 0.3 V.
- A reference current from a resistor ratio (rsil against rhigh, then
  rsil against rppd) was tried to make the maximum follow temperature.
  Its process spread went the wrong way (fast carried 1.3 to 1.4 times
  slow at the same temperature), because the input mirror and the copies
  ran out of headroom at the slow corner. The maximum is now a plain set
  of copies of the PMOS line, switched by the band code; their output
  conductance makes it rise with the supply, about 3.7 mA a tail at
  slow, -40 C and 5.7 mA at fast, 125 C in band 0 at DC.
- At typical and fast a maximum near 6 mA drove the cores into a
  saturation where ngspice stops ("timestep too small" at 6 to 11 ns),
  whatever limit followed, because at the fast corner the envelope grows
  from 0.2 to 0.8 V within 0.7 ns. The maximum in band 0 was kept under
  about 5.5 mA at every corner.
- A limit made of an NMOS pair stealing from the steering tail had no
  drain voltage at fast, 125 C (det near 1.04 V above a tail node at
  0.59 V). The limit is now a PMOS pair (cold corners) and an NMOS pair
  (hot and fast corners) summed into one diode whose copies steal from
  the three steering tails, first triggered at 15/12 of Vref.
- The reference taps lagged dref by about 0.2 V for 3 to 5 ns after
  enable, because the pairs' gates load them, so Vref read 300 mV while
  the cores started. Capacitors from vlim and vset to dref make the taps
  follow dref.
- The powered-down operating point failed at fast, -40 C with the new
  floating pair tails. PMOS pull-ups now hold those tails at VDD in
  power-down.
- An integrator of 10 to 40 uA with 2.5 kOhm degeneration and 1.5 pF
  took 20 ns or more to cross the flat part of the steering after the
  start-up overshoot, and the 4 um mirror of its output ran into triode
  at vi near 0.15 V, an offset of about 3%. The mirror is now 16 um x
  1 um, the degeneration 0.5 kOhm and the capacitor 0.75 pF with a 1 kOhm
  zero.
- At slow, 125 C the PMOS transconductor's tail had 0.06 V left, and a
  follower clamp that held vi above a floor leaked through its drain
  voltage: with the detector held 13% under Vref in a DC run of the bias
  alone, vi still sat mid-range. An NMOS transconductor now works beside
  the PMOS one, and the clamp was removed; from ground the integrator
  reaches the steering's edge within about 2 ns.
- A band-0 maximum of 5.8 mA at fast, 125 C still stopped ngspice at
  7.9 ns in one run, so the band-0 units were cut from 3.7 to 3.3 of the
  PMOS line.
- With vi regulating near 0.2 V the integrator's output devices ran at
  drain voltages far from their mirror diodes, and the loop settled 4 to
  10% under Vref (typical, slow at both ends) while a 120 uA NMOS half
  made the loop limit-cycle at fast, -40 C with a period of about 4 ns.
  vcm is now about 0.4 V, so vi regulates near the diodes' voltage, and
  the NMOS half runs at 60 uA with 2 um mirrors. The runs of that last
  step settled at typical (+0.6% at 24 ns, still closing), fast, -40 C
  (+0.8%) and slow, 125 C in band 3 (-0.3%).
- The bias bench then read bias_start at 6.9 ns (typical) and 8.0 ns
  (slow): the 100 uA PMOS line, loaded by every copy of the maximum,
  settled over about 6 ns, and the boost follower's level shift charged
  on 5 uA. The copies of the maximum now hang off a 400 uA line of their
  own, and the level shift runs at 50 uA, taken back out of the replica
  by a matching sink; bias_start then read 2.66 ns (typical) and 4.99 ns
  (slow). On that line the copies gave about 15% less. Raising the units
  to 4, 3.4 and 6.7 of 100 uA stopped ngspice at fast, 125 C at 4.3 ns,
  so they stay at 3.3, 2.8 and 5.6. The loop then settled 5.5 to 6.7%
  under Vref at typical, slow, -40 C and fast, 125 C, with vi near the
  full-steering end: the limit, then at 15/12 of Vref, stole a steady
  part of the maximum at the regulated amplitude. A cascode on the PMOS
  transconductor's pair changed nothing (and that typical run stopped at
  6.4 ns). The limit now starts at 16/12 of Vref, and the wake runs read
  -2.5% (typical), -3.1% (fast, 125 C), -2.5% (slow, -40 C) and -0.3%
  (slow, 125 C, band 3) at 24 ns, still closing. With VDD stepped from
  1.2 to 1.08 V at 18 ns at typical, READY stayed high and the detector
  dipped to 171 mV for about a nanosecond.
- The clean-clone CI run of that revision (f24db1c) read 155.6 uA in
  power-down at fast, 125 C against 10 uA: the PMOS pull-ups that held the
  two pair tails at VDD in power-down fed the pairs, since det sits low
  there. They are now NMOS pull-downs to VSS, with the pairs' tail
  switches open, and the power-down bench at fast read 7.39 uA
  (signoff sim, schematic). The band-code inverters became NAND gates
  with en, so that no band switch conducts in power-down in any band.

The figures of the built bias come from the CI sign-off and are in the
README results. Where a row of the amplitude loop is still missed, its
pending reason names the figure of that run.

Reference string lifted to VDD in power-down
--------------------------------------------

Seen in the detector bench of the clean-clone CI run of 785e821: at slow,
-40 C Vref read 290 mV 8 ns after enable and came down to its 205 mV only
after about 25 ns, and READY rose on the fine ramp when the falling trip
tap met the detector, not when the detector rose (trip_ratio 0.9565
against at most 0.95). In the wake and lock runs of that revision the
detector sat 0.4 to 0.7 V under dref until about 8 ns.

Cause: the string's PMOS source is a copy of the 100 uA line, whose keeper
holds it about 0.5 uA on in power-down. That current flows into dref,
whose keeper sank only about 0.25 uA, so dref rose to within 30 mV of
VDD (1.05 V at 1.08 V) and slewed down for about 8 ns after enable while
the taps, tied to dref by their capacitors, overshot.

Tried, each a run of the detector bench's circuit on a constant small tone
outside CI (slow, -40 C):

- A PMOS switch in series with the string's source, off in power-down:
  Vref settled within 4 ns, but the switch's drop took drain voltage from
  the source and Vref read 6.6% (8 um switch) and 3.4% (40 um) low.
- A pass gate between the line and the source's gate, with a pull-up in
  power-down: the source's gate took more than 20 ns to come back through
  the pass gate near its threshold.
- A stronger dref keeper, about 1.25 uA (0.16 um x 0.8 um): dref stays
  near its operating point, and Vref is within 1.5% 5 ns after enable
  and within 0.5% at 10 ns. The detector bench (CI decks of 785e821 with
  that keeper, run outside CI) read trip_ratio 0.870, 0.871, 0.895 and
  0.885 and static_trip 0.806, 0.805, 0.818 and 0.812 at slow and fast,
  -40 C and 125 C. The power-down bench at fast then read 9.28 uA
  against 7.39 uA.

Fix: the dref keeper is 0.16 um x 1.2 um (about 0.8 uA), which still
holds dref. With the bias of the next entry the power-down bench at fast
read 9.57 uA, and the detector bench 0.864 and 0.863 (trip_ratio) and
0.806 and 0.802 (static_trip) at slow and fast, -40 C, outside CI. The
start-up maximum's band switches at 32 um instead of 64 um took the
power-down figure to 8.76 uA, but the wake at fast, 125 C then stopped
with "timestep too small" in a buffer npn13G2 at 23.4 ns, so they stay at
64 um. The sign-off figures are in the README results.

Amplitude loop after the reference repair
-----------------------------------------

With the reference settled at enable, the loop's own faults showed. Each
step below is a run outside CI of the CI decks of 785e821 with the bias
and detector cells changed, read by this project's posts.

- bias_start read 5.22 ns at slow in the bias bench (5.16 ns in CI). The
  boost follower brings the gate line only to about 0.50 V at slow, -40 C,
  where the tails need 0.605 V in triode: its level shift has 26 mV of
  drain voltage left at 1.08 V, so the replica under it is starved. A
  cascoded boost replica changed nothing (5.21 ns), since the starving
  stays. The master at a quarter of a tail instead of an eighth doubles
  the inner loop's speed once the boost stops: 4.75 ns, and 4.16 ns with
  the limit's dead zone below. Kept.
- The loop bench read -6.2% (typical) and -7.7% (slow) at 30 ns with vi
  at the full-steering end: the limit's pairs, in weak inversion, passed
  15 to 50 uA to the vlim side with the detector at Vref, and their
  mirror took a steady part of the maximum. A 60 uA sink on the limit's
  diode (a dead zone) now keeps it off below about 1.2 Vref. Kept.
- The maximum raised 1.15 and 1.27 times: ngspice stopped with
  "timestep too small" in a core npn13G2 at fast, 125 C (1.15 times,
  14.2 ns) and at typical (1.27 times, with vi switched to 0.7 of vcm and
  the integrator off while charge is high, 7.7 ns); with that switch the
  loop bench also rang down to 13% under Vref at 24 ns. The maximum stays
  as it was.
- A clamp holding vi above 0.8 of vcm (an NMOS follower on a replica)
  leaked into vi and held the detector 5.5% (typical) and 13.4% (slow)
  under Vref; at 0.6 of vcm band 3 at slow, -40 C still rang from 35% over
  to 23% under Vref. Not kept.
- A 3 kOhm zero: loop bench overshoot 20.6% at slow, typical and fast
  still unsettled at 30 ns. Not kept.
- The limit feeding vi through a PMOS mirror instead of stealing from the
  steering tails: band 3 at slow, -40 C still stood 37% over Vref for
  4 ns and then fell 33% under. Not kept.
- 0.25 pF with a 4 kOhm zero: the lock at slow, -40 C, sample 2, settled
  (phase 0.08 deg, envelope 1.28, READY once) and the loop bench at
  typical read 19.5% overshoot, but the 400 um steering pair's gate
  coupled the steering tail's 0.8 V rise at enable into the lighter vi
  (0.4 V), which cut the maximum during start-up: bias_start 6.4 ns at
  slow and 5.2 ns at typical. With vi held at VSS while charge is high
  bias_start read 3.6 ns, and with vi held for about 3 ns after enable (an
  RC-delayed enable) 3.2 to 3.9 ns, but in both band 3 at slow, -40 C ran
  at the full maximum through the start-up, the detector stood 48% over
  Vref, and READY fell again (at 17.6 and 15.9 ns) as the loop pulled the
  amplitude down to 0.25 V. Not kept.

What stays: at slow, -40 C the PMOS transconductor and the PMOS limit pair
run out of headroom as soon as the detector rises above Vref (their common
source would sit above VDD), so neither pulls a large overshoot down
quickly there, and the band-3 maximum at -40 C is about 1.7 times the
regulated current. The loop bench's rows and the lock at slow, -40 C are
pending with the figures of the CI run.

Core bench operating point with the quarter-size master
--------------------------------------------------------

Seen in the clean-clone CI run of c77dfcb: the core bench's operating
point at typical, 125 C failed under dynamic and true gmin stepping and
source stepping ("timestep too small"), so core_start had no figure there
and tutqo_core ended SIGNOFF FAIL. The bias of 0d27500 in the same deck
converged (start_margin 2.2012).

Cause: not traced to one node; the operating point of the bias's loops in
the core bench (charge high, no oscillation) is hard to reach, and a
shunt of 10 GOhm let typical, 125 C converge but not slow, 125 C.

Fix: the core bench sets a 1 GOhm shunt for its operating point only. Runs
outside CI of the CI decks with that shunt converged at all six points;
start_margin read 2.19677 at typical, 125 C, and where both converge it
moved by under 0.004% (3.57395 to 3.57384 at typical, -40 C, 4.84153 to
4.84141 at fast, -40 C, 2.63867 to 2.63859 at slow, -40 C, 2.88284 to
2.88279 at fast, 125 C and 1.65175 to 1.65171 at slow, 125 C).

Lock kick after the faster bias
-------------------------------

Seen in the clean-clone CI run of f24db1c: the lock posts refused all ten
samples at slow, -40 C, since the tails still moved in the half nanosecond
before the kick at 8.5 ns (for example 9.6 to 8.07 mA); the cores had
already started from their own noise and oscillated at full amplitude
there, and the envelope read the loop's response instead of a start from
unequal tank voltages.

Cause: the rebuilt bias reaches its start-up maximum within about 4 ns of
enable, and in band 3 at slow, -40 C the cores grow from a millivolt to
0.9 V between 5.5 and 7 ns.

Fix: the kick is at 5.25 ns. Runs outside CI on the CI decks (slow, -40 C
and 125 C) showed the tails within 1% of their value over the half
nanosecond before it and the cores under a millivolt; in the clean-clone
CI run of c77dfcb every sample passed the tail check, which the lock post
makes before it reads the final window; nine samples at 125 C read at most
0.50 deg, and the samples at -40 C are refused for the loop's ringing (row
lock_phase in pending). The kicks of mode3 and mode4 in make modes
moved from 8.5 to 4.5 ns for the same reason; make modes was not run on
this revision.

Duplicate instance name in the bias
-----------------------------------

Seen while size reasons were added to the bias block: two devices were
both named xfci, the 16 um x 0.5 um sink of the replica's follower and the
4 um x 0.13 um switch that holds the integrator off the tail gate line
during fast charge. ngspice ran the netlist without a word, while a plain
deck with two like devices of one name stops with "device already exists".
With the switch renamed xfhi, the typical wake of the clean-clone CI run of
22285a6 stops with "timestep too small" in a core npn13G2 at 7.7 ns; runs
outside CI on the same tree stop at the same point, and with the old name
put back the wake ran past that point (that run was stopped there and not
finished).

Cause: the two instances shared one name in ngspice's parameter scope, so
ngspice simulated at least one of them at a size other than the one
written. The landed figures therefore came from a bias that differs from
its netlist in one device, and the loop's start-up, which is close to a
stall in the saturated cores, depends on it.

Fix: the netlist states each device once, as written, and the bias was
then rebuilt as two cascaded loops (the entry above). The rebuilt bias
has no device of that kind, and its typical wake runs through.

Amplitude error taken in current
--------------------------------

The integrator's PMOS and NMOS transconductor halves were replaced by a
comparison in current, the circuit that the plan gives for the voltage
window at slow, -40 C: det and dref each drive 24 units of the reference
string's rppd into a node held by a common-gate NMOS (24 um) over a 200 uA
sink, with 50 uA more sunk on the det side, so that the null falls at
det - dref = 50 uA times 24 units, the string's vset. The dref side
returns into the integrator through a PMOS mirror, and a 50 uA sink on
dref keeps the detector's followers at equal current at the null. The
limit and the actuator were left as they are. Each step below is a run
outside CI of the CI decks of 07f1915 with only the bias changed (the
lock and loop decks, extracted core, other blocks as schematics).

- Attempt 1, the common-gate drain as the integrator node, 0.75 pF with a
  1 kOhm zero. Lock at slow, -40 C, samples 1 and 2: both locked (phase
  0.075 and 0.089 deg, amplitude ratio at least 0.997, READY once, at
  9.8 ns), and the detector moved 0.56 and 0.81% of Vref a nanosecond in
  the final window, against 2.73% on the landed bias in the same deck.
  The loop was slow, not stable: the detector stood 40% over Vref from 7
  to 10 ns and crossed it only at 19 ns, and it ended 7.6 and 28% under
  Vref, still falling. The loop bench at typical held the detector 37%
  under Vref from 26 ns, so the step was refused. The held nodes sat near
  0.15 V, as planned, but in band 0 at typical the steering pair needs
  its gate near 0.2 V for nearly all of the maximum, where the
  common-gate device has no drain voltage left, so the integrator node
  cannot reach the level that the loop asks for.
- Attempt 2, an NMOS follower (80 um, 200 uA) from the integrator node
  down to the steering gates, 0.25 pF with a 4 kOhm zero, the PMOS mirror
  doubled to 64 um. At slow, -40 C (nominal, no mismatch) the integrator
  node rose to 0.87 V, the top of the PMOS mirror's range at 1.08 V, and
  the follower's 0.55 V of gate-source voltage left the steering gate at
  0.33 V, so the detector stayed 36% over Vref to the end. At typical the
  loop bench settled 7% under Vref at 26 to 30 ns with the integrator
  node at 0.81 V: the mirror's output resistance at 0.5 um gives the
  fold a DC gain near 25, so the node's 0.3 V of travel appears as about
  7% of Vref at the detector.
- Attempt 3, attempt 1 with 0.25 pF and a 4 kOhm zero and the held nodes
  lowered to about 0.1 V for more range on the integrator node. At slow,
  -40 C (nominal) the overshoot came down within 3 ns (35% over Vref at
  7 ns, 4% under at 10 ns), but the tails then stayed at 3.0 mA with the
  detector 30% under Vref to the end, and READY fell again at 18.5 ns: at
  0.1 V the 200 uA sinks leave saturation, so the fold's null moves away
  from vset.
- Attempt 4, attempt 1 with 0.25 pF and a 4 kOhm zero and vcm raised from
  about 0.4 to 0.5 V (5 kOhm), to lift the steering pair's range into the
  fold's. At slow, -40 C (nominal) the overshoot came down as in attempt
  3 (37% over Vref at 7 ns, 4% under at 11 ns), and the detector then
  stood 17 to 19.5% under Vref from 15 ns with the tails at 3.4 mA, the
  integrator node at the bottom of its range.

Cause: the comparison in current has the headroom at its input, but its
output, the integrator node, has to cover the steering pair's whole gate
range, which runs from about 0.2 V (typical, band 0, nearly all of the
maximum) to 0.45 V (slow, -40 C, band 3, about half of it). A node driven
from a common-gate device over a held node at 0.15 V and a PMOS mirror
cannot cover that range with a level shift of a whole gate-source voltage,
and without a cascode on the mirror its DC gain is too low to hold 5%.
The comparison's output current, a few tens of microamps, also takes
several nanoseconds to move the steering gates' 0.5 pF over that range.

Fix: not found. The landed bias stays. A comparison in current needs an
actuator whose input range sits inside the fold's output range, which is
what the linear split of the start-up maximum in the plan asks for, and a
cascoded mirror. Rows lock_phase, lock_start, lock_ready and
loop_stability stay in pending.

Amplitude error compared on divided nodes
-----------------------------------------

The integrator's two transconductor halves and the limit's two pairs were
replaced by one PMOS pair on divided nodes, so that its inputs stay low
enough for tail headroom at slow, -40 C. det drives a 1:1 rppd divider to
VSS (two 1 um by 63 um units, 16.3 kOhm each), and dref an equal divider
into whose middle a 12.5 uA copy of the PMOS line is fed, so the pair
balances at det - dref = 12.5 uA times 16.3 kOhm, 96 string units at an
eighth of the string's current. A 12.5 uA sink on dref evens the two
followers' currents at the null. The string's two tap capacitors to dref
were removed, since no gate loads vset or vlim any longer. The steering
pair, the inner loop and the start-up maximum were left as they are.
Each step is a run outside CI of the lock deck at slow, -40 C (samples 1
and 2) and of the loop deck at typical, both from power-down, on the
revision ad43626 with only the bias changed (extracted core, other blocks
as schematics). The DC figures come from the bias block alone in ngspice,
with det, dref and the integrator node forced.

- Attempt 1, pair 80 um by 0.3 um on a 120 uA tail, limit as a second
  divider at 1.15 Vref with a 100 uA dead zone, integrator 0.75 pF with a
  1 kOhm zero. At slow, -40 C the pair had its headroom (common source at
  0.76 V with det at Vref), but after the kick the detector went 28% over
  Vref at 14 ns and 17% under at 20 ns (period about 13 ns) and ended 13
  and 16% under Vref, still moving. At typical the limit's diode sat at
  0.1 to 0.19 V from 14 ns with det near Vref: a pair in weak inversion
  splits its tail about 1.5 to 1 for the 15 mV between the divided nodes,
  which passes the dead zone, so the limit held the tail line at 0.51 V
  and the detector stood 6.7% over Vref at 14 ns and 2.0% at 40 ns.
- The bias block alone, with attempt 1's front end on a 240 uA tail and
  the integrator node at 0.4 V, put the pair's null away from the string's
  Vref by -7.7% at slow, -40 C and +10% at fast, 125 C. Two causes were found.
  The 12.5 uA copy sat behind a 1 um switch that dropped 0.5 V at slow,
  -40 C, so its drain voltage, and with a 0.3 um device its current, moved
  by 6% against the string's copy between corners. And the integrator's
  DC gain was only about 9 from det to the integrator node: the NMOS
  mirror (32 um by 1 um, 60 uA, weak inversion) changed its current from
  41 to 56 uA as its drain went from 0.2 to 0.6 V at slow, -40 C, and by
  43 to 54 uA at 3 um length, so the null moved by 9% of Vref for each
  0.15 V of the integrator node's travel.
- Attempt 2, attempt 1 with the integrator node held at three quarters of
  vcm while charge was high, through a 2 um switch. The transconductor
  overrode the switch, the tails fell to 0.9 mA from 5 to 8 ns, and the
  start-up was delayed to 9 ns; the detector then went 40% over Vref at
  12 ns and 33% under at 17 ns.
- Attempt 3, a 4 um switch for the 12.5 uA copy, a 40 um by 0.5 um pair
  and the mirror at 48 um by 3 um. The null, with the integrator node at
  0.25, 0.4 and 0.55 V, fell at 0.179, 0.197 and 0.216 V against the
  string's 0.203 V at slow, -40 C, and at 0.220, 0.239 and 0.257 V
  against 0.205 V at fast, 125 C. The lock at slow, -40 C ended 17 and 19%
  over Vref, with the detector 30 to 51% under Vref from 9 to 15 ns and
  READY only at 19 ns. The saved nodes showed a kick of the divided det
  node to 0.6 V from 2 to 4 ns while det itself sat at 0.28 V: the pair's
  common source rises by 0.8 V at enable and couples through the gates
  into the 8 kOhm nodes, so the integrator wound towards its cut end
  before the cores started.
- Attempt 4, attempt 3 without the limit, with the transconductor's tail
  opened while charge is high and the integrator node held at three
  quarters of vcm through an 8 um switch. The kick was gone (the divided
  det node at 0.14 V, half of det, up to 5 ns), but charge stays high to
  11 ns at slow, -40 C, so the tails held 7.0 to 7.3 mA, 1.7 times the
  regulated current, and the detector stood 50 to 68% over Vref from 7 to
  13 ns. Once released the loop cut the tails to 1.0 mA, the envelope fell
  to 0.10 V and READY fell again at 18 ns in both samples; the detector
  ended 36 and 45% under Vref. At typical the detector went from 9% over
  Vref at 10 ns to 57% under at 18 ns and ended 2.8 to 5.2% over.

Cause: dividing det down to VSS gives the pair its headroom, but the
divided nodes' reference then comes from a copy current that is not the
string's, so the null follows the copies' drain voltages between corners
rather than Vref, and a single stage with a weak-inversion mirror has too
little gain to hold 1% as the integrator node crosses the steering
pair's range. The comparison's restart at enable kicks its own high-ohmic
inputs. Holding the integrator for all of charge leaves the start-up
maximum on the tails for twice the envelope's rise, which the steering
pair then answers with a swing through its whole range.

Fix: not found. The landed bias stays. What these runs ask of the next
front end: a reference for the divided nodes carried by the string's own
current or by copies at equal drain voltage, a second gain stage (or a
cascode) after the comparison so that the integrator node's travel costs
under 1% of Vref, no node of some kilohms that the pair's tail couples
into at enable, a limit whose pair cannot pass its dead zone at Vref, and
an actuator whose range the integrator crosses in about a nanosecond.
Rows lock_phase, lock_start, lock_ready and loop_stability stay in
pending.

Amplitude error against dref with det shifted down
---------------------------------------------------

A second front end took the divided nodes' lessons. det is shifted down by
50 uA through 24 units of the string's own rppd (5 um by 3 um), and the
PMOS pair compares that node with dref itself, so it balances at
det - dref = 24 units at 50 uA, with its gates near 0.27 V at slow, -40 C.
The shift sink, a matching sink on dref and a third sink that feeds the
string through a 1 um long PMOS mirror (1 to 2) are equal 16 um by 1 um
devices behind 0.5 um cascodes, and the line's diode has a cascode of its
own, so the null follows the string's current. The string's tap
capacitors and both transconductor halves were removed, and the limit pair
compared the shifted node with the string's second tap (1.17 Vref). Runs
as in the entry above: the bias block alone in ngspice with det and dref
forced at seven corners, and the lock deck at slow, -40 C on ad43626 with
only the bias changed.

- The null against the string's Vref, with the integrator at rest, lay
  between 0.986 and 1.005 of Vref at all seven corners (ss, tt and ff,
  -40 to 125 C, 1.08 to 1.32 V, both passive corners), where the copy
  currents of the entry above gave -7.7 to +10%. A single resistor of
  the same length (5 um by 72 um) in place of the 24 units read 0.89 to
  0.93, since the units' contact ends are part of Vref.
- Attempt 5, a two-stage integrator, the capacitor (0.75 pF, 1 kOhm) from
  the integrator node to the first stage's output, whose resting point is
  the mirror's own diode voltage. Its DC gain held the null within 0.4%
  as the integrator node went from 0.25 to 0.55 V. In the lock at slow,
  -40 C the first stage's output rose to 0.75 V while the cores started,
  the integrator node stayed near 0 V until 14 ns while that output came
  down, and the detector, at 340 to 360 mV from 7 ns, stood 65 to 94% over
  Vref from 11 to 19 ns with the tails at 6.2 to 8.4 mA. The string's Vref
  itself read 4 mV at 5 ns and 108 mV at 8 ns (the line's slow restart,
  below). A 60 uA tail with about 3 pF and 0.5 kOhm ended 77 to 82% over
  Vref.
- Attempt 6, one stage with split 120 uA tails joined by 2 kOhm and a
  low-voltage cascoded NMOS mirror, 0.75 pF with 1 kOhm to VSS. Its null
  moved from 0.95 to 1.04 of Vref as the integrator node went from 0.25
  to 0.55 V. In the lock at slow, -40 C the string's Vref read 34 mV at
  2 ns, 59 mV at 3 ns, near zero at 5 to 6 ns and 189 mV only at 10 ns,
  because 50 uA charges about 1 pF of cascode and mirror gates from VSS
  after enable; the tails fell to 0.8 mA from 5 to 8 ns while the pair
  saw det over that reference. After the start-up the detector went 49%
  over Vref at 12 ns, 26% under at 17 ns and 12% over at 21 ns (period
  about 9 ns), and the two samples ended 0.4% over and 2.9% under, still
  moving.

- Attempt 7, attempt 6 with the sink line's devices at half their length
  (8 um by 0.5 um, cascodes 0.25 um), so that its gates charge four times
  faster, and the integrator at 0.75 pF with 1 or 3 kOhm, or 1.5 pF with
  2 kOhm. The string's Vref now reached 185 mV at 5 ns. With 1.5 pF
  and 2 kOhm the lock at slow, -40 C came within 3.5% of Vref from 17 ns
  and ended 0.7 to 4.5% under, the first peak 55% over Vref at 8 ns; with
  0.75 pF it rang (3 kOhm: 43% over, 34% under and 19% over at 10, 13 and
  16 ns).
- Attempt 8, attempt 7 at 1.5 pF and 2 kOhm without the limit, whose pair
  on the string's second tap was the only gate left on the string below
  the comparator. In the probe deck the lock at slow, -40 C was within 5%
  of Vref from 17 ns (sample 1) and 15 ns (sample 2) and ended 0.9 and
  3.6% under, moving under 1% of Vref a nanosecond in its last 3 ns. The
  CI benches on this bias gave: pd 9.34 uA at fast, 125 C (9.57 uA on the
  landed bias); bias start 2.5 to 2.6 ns and Vref settled 6.5 ns after EN
  at fast; the wake at typical (sample 2) 9.70 ns, ready ratio 1.08, phase
  0.17 deg, READY rising once, the detector moving 0.56% of Vref a
  nanosecond and 1.4% over Vref at the end, while sample 1 stopped when
  the wake's noise level came out as nan. The lock post refused both
  samples at slow, -40 C, because the tails were still rising (6.6 to
  7.4 mA) in the half nanosecond before the kick at 5.25 ns: Vref was
  36 mV at 3 ns, the pair saw det over it and cut the tails until it rose.
  The loop bench at typical held the detector 7.5% over Vref at 12 ns,
  falling only to 4.2% by 30 ns, because band 0 at typical regulates near
  the flat end of the steering pair, so the step was refused. Vref also
  rose to 235 mV (21% over its final value) at 6 to 7 ns as det first
  crossed vtrip, with no gate on the string but the comparator's.

Cause: the shifted comparison against dref with one cascoded sink line
gives both the headroom and a null within 1.5% of the string's Vref at
every corner tried, and with 1.5 pF and 2 kOhm the lock at slow, -40 C
settles in the probe deck. What fails is the rest: a two-stage integrator
winds its first stage to a rail while the cores start, a single stage
needs more DC gain than its degenerated pair leaves, the cascoded line
restarts from VSS in 4 to 6 ns, so the comparison cuts the tails before
its reference is up, the steering pair's flat end makes band 0 at typical
slow, and the start-up maximum at slow, -40 C in band 3 is 1.7 to 2.1
times the regulated current.

Fix: not found within this work, and the landed bias stays. The shifted
comparison against dref, with the string fed from the same cascoded sink
line, is the front end to keep. It still needs that line held near its
operating point in power-down (the bias freed about 0.2 uA of power-down
current), or the integrator's tail fed from the same line so that neither
half of the comparison acts before the other, a single-stage integrator
with a cascode on its PMOS side, an actuator with no flat end, a stiff
vtrip tap, and a start-up maximum that follows the band and temperature,
so that the first peak stays under 1.5 times the final envelope. Rows lock_phase, lock_start,
lock_ready and loop_stability stay in pending.

Start-up maximum fixed against temperature
------------------------------------------

Seen in the wake deck at 125 C in band 0 (whole macro, extracted core,
other blocks as schematics, signoff sim on the bias of 9c8ded4): at slow,
1.08 V the tails sat at their band-0 maximum of 3.24 mA, the detector
ended at 0.46 of Vref and READY never rose, at VTUNE 0.55 V as well as at
0.2 and 0.9 V; band 1 at slow and band 0 at typical, 1.2 V ended at 0.77
of Vref, just over the comparator's trip at 0.76, and READY had not risen
by 26 ns. At fast, 1.32 V, -40 C
in band 3 at VTUNE 0.2 V the same deck stopped before its transient,
because the total of the tank noise came out as nan.

Cause: the maximum was a band-switched set of copies of a line fixed by
IBIAS, about 2.8 mA at slow, -40 C and 3.2 mA at slow, 125 C in band 0,
while the current that regulates the amplitude nearly doubles over the
temperature range (a tail-current ramp with ideal tails at the real
detector, slow corner: 3.1 mA at -40 C, VTUNE 0.9 V, against 5.9 mA at
125 C, VTUNE 0.55 V in band 0, and 4.7 against 8.3 mA in band 3 at
VTUNE 0.2 V). The band-3 maximum was 11.5 mA at fast, -40 C against
about 4.1 mA regulated there. The nan came from ngspice's own integration
of the noise generators with the bank switches on; the spectrum itself is
finite.

Tried, each in the bias bench at seven corner and temperature points and
in the wake deck at the failing and the landed corners:

- A line from the pin's rsil drop over rppd (1:4 copy of the IBIAS diode,
  degenerated): 1.35 to 1.45 times from -40 to 125 C, but the 8 um drain
  switch dropped 0.27 V at slow, 125 C and the whole maximum came out 1.3
  times larger at fast than at slow, because the copies' and the tail
  master's output conductance add about 20% at 1.32 V. With a 40 um
  switch the wakes at slow, 125 C passed, but the wakes at slow, -40 C
  and fast, -40 C in band 0 were refused for a detector still moving 1.37
  and 1.24% of Vref a nanosecond, with the maximum 1.5 and 2.1 times the
  regulated current there, and the wake at fast, 125 C stopped at 9.9 ns
  on "timestep too small" in a core npn13G2 with the tails at 9 mA.
- A constant taken out of the line from a copy of the 100 uA line: the
  line inherited that line's slow start, and bias_start read 5.4 ns at
  slow, -40 C.
- The degenerated copy on vbn itself (a wider device at lower density):
  fast stayed 1.4 times above slow, and the larger gate on vbn stretched
  bias_start to 5.1 to 6.6 ns.
- Capacitors from the mirror's gate to enb, to cancel the charge that its
  source and drain return to the weakly held pin at enable: the enb edge
  leads the line by about a nanosecond, so the pin swung both ways.

Fix: the line comes from an eightfold copy of the IBIAS diode whose gate
sits on the pin, 2 kOhm of rsil above the diode, degenerated in 180 Ohm of
rppd and 60 Ohm of rhigh, with about 0.5 mA from VDD through 1.6 kOhm and a
4 um switch taken out of the same degeneration. The bands are 8.5, 10.15,
11.5 and 13.15 units of a quarter of the line's diode with a 1.5-unit
floor. In the bias bench the band-0 maximum reads 3.3 mA at slow, -40 C,
6.1 mA at slow, 125 C and 6.8 mA at fast, 125 C, band 3 4.9, 8.3 and
9.6 mA there and 4.4 mA at fast, -40 C. The noise level of the wake deck
is the integral of the spectrum. Still open: the mirror's source step at
enable lifts the pin by 0.1 to 0.3 V, so the line overshoots by 10 to 30%
for about 2 ns, and at slow, -40 C in band 3 the lock post refuses every
sample because the tails still move 8% in the half nanosecond before the
kick. The loop bench is refused at all three corners (typical 2.3%, slow
-2.3% and fast 5.2% off Vref before the step), where before slow held
and read 23.9% overshoot.

Fast charge not released by charge
----------------------------------

Seen in the charge bench (the bias with its detector and comparator at its
operating point, typical, EN high, no amplitude, the tails' drains at
0.4 V): the boost follower carries 26.3 uA and the tails 4.731 mA each with
charge high and with charge low alike.

Cause: tutqo_analog wires the sequencer's charge to the charge port of
tutqo_bias, but no device of the bias uses that port. The boost's level
shift and its pull-down switch on EN alone, so the fast charge stays on for
as long as EN is high, and charge only masks READY in the comparator. The
bias bench drives charge from the sequencer but never holds EN while
charge changes, so it could not show the open port.

Tried, each on the landed bias with only the boost changed, extracted core
and the other blocks as schematics:

- A NAND of EN and charge on the level shift's source switch and on the
  follower gate's pull-down, which also stops the shift's 50 uA once
  charge falls. The charge bench read 26.3 uA with charge high and 13 fA
  with charge low at typical, and the follower idled at 0.2 to 61 uA over
  the corners, so releasing it lowered the start-up maximum by 0.03%
  (slow, -40 C) to 6.3% (fast, -40 C). The loop bench at typical tracked
  the landed bias within 1% of Vref, and the lock at slow, 125 C read
  phase at most 0.454 deg over samples 1 to 3 (landed bias 0.480 deg). The
  wake stopped on "timestep too small" in a core npn13G2 at typical, 27 C
  (8.74 ns) and 125 C (7.535 ns) and at slow, 125 C in band 0 (12.695 ns),
  the first two before charge fell. With vntol=1e-5 those three ran
  through (READY 9.56, 9.56 and 9.80 ns after EN, landed bias 9.56 and
  9.82 ns at typical, 27 C and slow, 125 C), but fast, 125 C stopped at
  5.0 ns. Switching the shift off also kicked the PMOS line when charge
  fell, which moved Vref by about 1% at the start of the bias bench's
  final nanosecond, so the bias post refused Vref at fast.
- A 40 um level shift, for a smaller idle current to release: the wake at
  typical, 27 C stopped at 5.115 ns.
- A 32 um NMOS switch on charge in the follower's drain, so that the
  follower slews the line while charge is high and its drain opens when
  charge falls. The charge bench read 12.9 uA and 2 pA at typical, and
  releasing it lowered the maximum by at most 4.2% (fast, -40 C); the bias
  bench read bias_start 3.66 to 3.86 ns. With the default tolerance the
  wake at fast, 27 C stopped at 3.48 ns. With vntol=1e-5 in the wake deck,
  in a clean-clone CI run of that commit (stopped before its end), all six
  wakes ran (READY 9.52 to 9.92 ns after EN), the lock at slow, 125 C met
  all ten samples (phase at most 0.477 deg, amplitude ratio at least
  0.992, ready ratio at least 1.001), the loop bench read 249% overshoot
  at typical and was refused at slow (2.1% under Vref) and fast (4.7%
  over), but the wake_band run at typical, 125 C in band 0 stopped at
  5.175 ns, where wake_time_hot and ready_early_hot hold on the landed
  bias.

Every stop fell on a multiple of 5 ps, the sample step of the wake deck's
noise sources, while the cores saturated in the start-up overshoot, and
most fell before charge did: the stops are the simulator's, but a change
that moves a wake onto one leaves a row that now holds without a figure.

Fix: not found within this work. charge only masks READY, the documents
say so, and row charge_off stays in pending.
