Design failures
===============

Each entry gives what was seen, its cause and the fix. The runs named are
schematic simulations of the whole macro or of one block.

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
pair with a 200 uA tail from vbn, and the PMOS bias line was widened to
about 0.15 V of overdrive. A DC sweep of tutqo_bias alone now steers the
tail from 90% to 10% of its maximum over about 120 mV at typical.

Amplitude collapsed when charge fell
------------------------------------

Seen in the wake run at the slow corner: when charge fell at 10 ns the tail
gate line dropped from 0.60 to 0.46 V, the cores stopped, READY fell again,
and the cores started afresh from noise only at 21 ns.

Cause: the separate fast-charge source and pull-down could not hold the
amplitude at its regulated level during charge, so at hand-over the error
amplifier saw a large excess and shut the tails.

Fix: the boosted-mirror fast charge described above.

False amplitude at enable
-------------------------

Seen in the bias bench at typical: det and dref both slew down from VDD at
enable, det more slowly because of its larger load, so det - dref read up
to 80 mV with no oscillation and the amplifier throttled the tails during
charge.

Fix: tutqo_bias adds two equal 100 uA sinks, one on det and one on dref,
while charge is high.

Operating point failed at the slow corner
-----------------------------------------

Seen in the wake bench at slow, -40 C: the operating point and the noise
analysis stopped with "timestep too small" in a core npn13G2 in power-down.

Cause: with the bases at VSS the core transistors carry no current, and the
npn13G2 self-heating model returns NaN for its temperature at zero power.

Fix: the simulator option rshunt = 1e12 places 1 TOhm from every node to
ground, which gives every device a few pA. It adds a few nA of supply
current in all, against the 10 uA power-down limit.

Detector sink limited by power-down leakage
-------------------------------------------

Seen in the detector's own bench: with 200 uA of sink the block leaked
1.34 uA at ff, 1.32 V, 125 C with vbn at VSS, over its 0.5 uA share.

Fix: the sinks were cut to 120 uA in all and the hold capacitors scaled with
them, which keeps the ripple near 1% of det - dref.

Buffer tail gate loaded the bias line
-------------------------------------

Seen in the buffer's own bench: switching the 2 pF tail gate straight onto
vbn slowed the buffer's enable to about 40 ns and bumped vbn by 84 mV.

Fix: vbn drives a small 50 uA reference in the buffer, which a 1:4 PMOS
mirror turns into a local diode for the tail. buf_en switches the mirror
output. The bump on vbn fell to 4 mV.
