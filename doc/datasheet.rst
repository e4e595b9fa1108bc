TUTQO datasheet
===============

TUTQO is a 19.125 GHz quad-core LC VCO hard macro on IHP SG13G2, made for the
synthesizer of a 77 GHz FMCW radar. Four capacitively cross-coupled npn13G2
cores share two stacked two-port coils and lock in phase through the coils'
wanted mode (mode 1, 80.2 pH with Q 24.1 at each port). Each core tunes with
sg13_lv MOS varactors and a two-bit cap_cmim bank, which splits the range into
four coarse bands. A MOS tail bias regulates the amplitude through an
emitter-follower peak detector, a continuous-time comparator raises READY once
the amplitude has arrived, and a CML buffer drives the divider that follows.
A SystemVerilog sequencer orders the wake-up from power-down.

The four cores' active devices and varactors form the drawn core, which is
checked and extracted. Every whole-circuit figure in this datasheet comes from
the extracted core with the other blocks as schematics, unless its row says
otherwise. The corners are not closed yet, and the rows still open are listed
at the end with their best figures.

Block diagram
-------------

::

                     BAND[1:0]  VTUNE
                         |        |
                 +-------v--------v-------+      +-----------------+
                 | tutqo_tank x4          |      | coil            |
                 | Cc, Rb, bank, var bias |<====>| two stacked     |
                 | tutqo_core x4          |      | two-port coils, |
                 | 2 npn13G2, 2 varactors |      | mode ties       |
                 +---+--------------+-----+      +--------^--------+
               tails |              | four equal taps     | feed at each coil's
                 +---+-------+   +--v--------+            | central-trace midpoint
     IBIAS, EN ->| tutqo_bias|<--| tutqo_det |--+-> tutqo_cmp ------------> READY
                 | regulator,|   | EF peak,  |  |        ^ charge
                 | pd, fast  |   | reference |  |        |
                 | charge    |   +-----------+  |        |
                 +-----------+                  |        |
                                                |        |
     CLK, EN -------->[        tutqo_seq (sg13g2 standard cells)        ]
                                                       | buf_en
                  four equal taps --> [ tutqo_buf  CML ] --> OUTP, OUTN

The detector and the buffer take each core through its own equal tap, so
every core carries the same load and the buffer sees the average of the four.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 50

   * - Port
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - one supply domain for the whole macro
   * - VTUNE
     - analog in
     - 0.2 to 0.9 V
     - varactor control, a higher voltage gives a higher frequency
   * - BAND[1:0]
     - static in
     - CMOS
     - coarse band, code 0 is the highest band and code 3 the lowest
   * - EN
     - in, asynchronous
     - CMOS
     - high runs the macro, low powers it down. EN must be held low until
       VDD is within its range. With EN high while VDD ramps, the
       sequencer is not reset and READY can rise before the cores
       oscillate.
   * - IBIAS
     - current in
     - 100 uA
     - bias reference, returned to VSS through 2 kOhm of rsil and an
       on-chip diode (up to about 0.8 V at the pin) and not counted as
       supply current
   * - CLK
     - in
     - 500 MHz
     - sequencer clock, which may keep running in power-down
   * - OUTP, OUTN
     - out
     - CML
     - differential output for the AC-coupled input of the divide-by-four
   * - READY
     - out
     - CMOS
     - asserted once the core amplitude has arrived

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
     -
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
     -
   * - VTUNE
     - 0.2 V
     -
     - 0.9 V
     - driven through 1 kOhm with 1 pF in the testbenches
   * - IBIAS
     -
     - 100 uA
     -
     -
   * - CLK
     -
     - 500 MHz
     -
     -

The testbenches load OUTP and OUTN with the clock input of a CML divider
latch, AC-coupled as such an input is at 1.08 V: 20 fF of wire on each side,
100 fF of cap_cmim into the bases of an npn13G2 pair biased at 0.9 V through
2 kOhm rppd, a 1 mA MOS tail and 200 Ohm rppd collector loads. The load runs
on its own supply, and its current is not part of the macro's supply current.

Every figure is taken at one of three corners of the PDK. A row that names
temperatures runs its corners at both ends of the range instead of at the
corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDD
     - Temperature
   * - typical
     - tt
     - typical
     - 1.2 V
     - 27 C
   * - slow
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - fast
     - ff
     - bcs
     - 1.32 V
     - 125 C

Electrical characteristics
--------------------------

The tables below are written by ``make datasheet`` (doc/datasheet.py) from
the reports of the last ``signoff run`` of each configuration. Min and Max
are the least and greatest figures over the corners, temperatures and
mismatch samples that the row runs, with the place of each in parentheses.
Typ is the figure at the typical corner, and "--" marks a row that does not
run the typical corner. "no value" stands for Min and Max wherever a run of
the row gave no figure, because the extreme is then unknown, and "not
reported" marks a row for which the sign-off wrote no figure of any run. The
reason for each follows the table, and the best figures found so far are
under Open rows. The limit of each row is the specification's.

The Netlist column says what was simulated. "extracted core, schematic rest"
is the drawn core as extracted with every other block as its schematic, which
the sign-off tool labels as schematic. "coil model", "one core transistor and
the tank" and "detector, comparator and bias" are schematics of those parts
alone, and "RTL in Icarus" is the logic bench of the sequencer. "Verilog-A
model and schematic" compares the model with the transistors, and "routed
sequencer" is the OpenROAD flow.

.. characteristics: begin, written by doc/datasheet.py

.. list-table:: Configuration tutqo, sign-off run of ad43626, verdict OPEN
   :header-rows: 1
   :widths: 10 28 12 12 12 6 10 12 7

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist
     - Status
   * - main_typical
     - largest phase difference between cores after wake-up, whole macro
     - 0.0002288 (typical, 27 C)
     - 0.0002288 (typical, 27 C)
     - 0.0002288 (typical, 27 C)
     - deg
     - at most 10
     - extracted core, schematic rest
     - met
   * - main
     - largest phase difference between cores after wake-up, whole macro
     - 0.0002288 (typical, 27 C)
     - 0.0002288 (typical, 27 C)
     - 0.001059 (slow, -40 C)
     - deg
     - at most 10
     - extracted core, schematic rest
     - met
   * - tune_low
     - lowest frequency, band 3 at the lowest tuning voltage
     - not reported
     - not reported
     - not reported
     - GHz
     - at most 18.8
     - extracted core, schematic rest
     - no value
   * - tune_high
     - highest frequency, band 0 at the highest tuning voltage
     - not reported
     - not reported
     - not reported
     - GHz
     - at least 19.45
     - extracted core, schematic rest
     - no value
   * - tune_overlap
     - smallest overlap of adjacent coarse bands
     - not reported
     - not reported
     - not reported
     - MHz
     - at least 0
     - extracted core, schematic rest
     - no value
   * - lock_phase
     - largest phase difference between cores, start from unequal tank voltages
     - not reported
     - not reported
     - not reported
     - deg
     - at most 10
     - extracted core, schematic rest
     - no value
   * - lock_start
     - smallest core amplitude over the largest, start from unequal tank voltages
     - not reported
     - not reported
     - not reported
     -
     - at least 0.8
     - extracted core, schematic rest
     - no value
   * - lock_ready
     - core amplitude when ready rises, as a share of its final value, under mismatch
     - not reported
     - not reported
     - not reported
     -
     - at least 0.7
     - extracted core, schematic rest
     - no value
   * - wake_time
     - enable to ready
     - 9.53 (fast, 125 C)
     - 9.631 (typical, 27 C)
     - 9.885 (slow, -40 C)
     - ns
     - at most 20
     - extracted core, schematic rest
     - met
   * - ready_early
     - core amplitude when ready rises, as a share of its final value
     - 1.063 (fast, 125 C)
     - 1.153 (typical, 27 C)
     - 1.153 (typical, 27 C)
     -
     - at least 0.7
     - extracted core, schematic rest
     - met
   * - out_swing
     - differential output peak to peak into the next-stage load, worst tuning point
     - not reported
     - not reported
     - not reported
     - V
     - at least 0.3
     - extracted core, schematic rest
     - no value
   * - vce_peak
     - peak collector-emitter voltage of every npn13G2, wake-up to power-down
     - 1.33 (fast, 125 C)
     - --
     - 1.331 (fast, -40 C)
     - V
     - at most 1.5
     - extracted core, schematic rest
     - met
   * - pd_current
     - supply current in power-down, clock running
     - 9.569 (fast, 125 C)
     - --
     - 9.569 (fast, 125 C)
     - uA
     - at most 10
     - extracted core, schematic rest
     - met
   * - idd_active
     - supply current with the buffer on
     - 19.98 (typical, 27 C)
     - 19.98 (typical, 27 C)
     - 19.98 (typical, 27 C)
     - mA
     - at most 32
     - extracted core, schematic rest
     - met
   * - bias_start
     - enable to every tail current within 5% of its final value
     - 2.96 (fast, 125 C)
     - 2.999 (typical, 27 C)
     - 4.146 (slow, -40 C)
     - ns
     - at most 5
     - extracted core, schematic rest
     - met
   * - loop_stability
     - overshoot of the detector output after a 10% step of IBIAS, settled macro
     - not reported
     - not reported
     - not reported
     - %
     - at most 20
     - extracted core, schematic rest
     - no value
   * - model_freq
     - model frequency against the transistors, worst of three tuning points
     - 0.06253 (typical, 27 C)
     - 0.06253 (typical, 27 C)
     - 0.3632 (fast, 125 C)
     - %
     - at most 0.5
     - Verilog-A model and schematic
     - met
   * - seq_bench
     - self-checking bench failures, Icarus
     - 0 (typical, 27 C)
     - 0 (typical, 27 C)
     - 0 (typical, 27 C)
     -
     - at most 0
     - RTL in Icarus
     - met
   * - seq_reset
     - outputs still unknown after reset, Icarus
     - 0 (typical, 27 C)
     - 0 (typical, 27 C)
     - 0 (typical, 27 C)
     -
     - at most 0
     - RTL in Icarus
     - met
   * - flow_slack_slow
     - worst setup or hold slack at the slow Liberty corner, 5% derate
     - 0.2814 (typical, 27 C)
     - 0.2814 (typical, 27 C)
     - 0.2814 (typical, 27 C)
     - ns
     - at least 0
     - routed sequencer
     - met
   * - flow_slack_fast
     - worst setup or hold slack at the fast Liberty corner, 5% derate
     - 0.1184 (typical, 27 C)
     - 0.1184 (typical, 27 C)
     - 0.1184 (typical, 27 C)
     - ns
     - at least 0
     - routed sequencer
     - met
   * - flow_route
     - violations after detailed routing
     - 0 (typical, 27 C)
     - 0 (typical, 27 C)
     - 0 (typical, 27 C)
     -
     - at most 0
     - routed sequencer
     - met
   * - phase_noise
     - phase noise at 1 MHz, Leeson estimate from .noise and the tank Q
     - -113.5 (slow, -40 C)
     - -112.7 (typical, 27 C)
     - -111.5 (fast, 125 C)
     - dBc/Hz
     - at most -100
     - one core transistor and the tank
     - met (stretch)
   * - coil_l1
     - mode-1 inductance at each port, 80.2 pH within 2%
     - 80.2 (typical, 27 C)
     - 80.2 (typical, 27 C)
     - 80.2 (typical, 27 C)
     - pH
     - at least 78.6, at most 81.8
     - coil model
     - met
   * - coil_q1
     - mode-1 Q, 24.1 within 2%
     - 24.1 (typical, 27 C)
     - 24.1 (typical, 27 C)
     - 24.1 (typical, 27 C)
     -
     - at least 23.62, at most 24.58
     - coil model
     - met
   * - coil_l3
     - mode-3 inductance, 33.2 pH within 2%
     - 33.2 (typical, 27 C)
     - 33.2 (typical, 27 C)
     - 33.2 (typical, 27 C)
     - pH
     - at least 32.54, at most 33.86
     - coil model
     - met
   * - coil_q3
     - mode-3 Q, 13.5 within 2%
     - 13.5 (typical, 27 C)
     - 13.5 (typical, 27 C)
     - 13.5 (typical, 27 C)
     -
     - at least 13.23, at most 13.77
     - coil model
     - met
   * - coil_l4
     - mode-4 inductance, 162 pH within 2%
     - 162 (typical, 27 C)
     - 162 (typical, 27 C)
     - 162 (typical, 27 C)
     - pH
     - at least 158.8, at most 165.2
     - coil model
     - met
   * - coil_q4
     - mode-4 Q, 6.58 within 2%
     - 6.581 (typical, 27 C)
     - 6.581 (typical, 27 C)
     - 6.581 (typical, 27 C)
     -
     - at least 6.45, at most 6.71
     - coil model
     - met
   * - mode_phase
     - largest phase difference between the ports at the mode-1 resonance, in-phase drive, powered down
     - 6.384e-06 (typical, 27 C)
     - 6.384e-06 (typical, 27 C)
     - 6.384e-06 (typical, 27 C)
     - deg
     - at most 10
     - extracted core, schematic rest
     - met
   * - trip_ratio
     - tone amplitude where READY rises over the amplitude where det - dref reaches Vref, rising ramp
     - 0.8656 (slow, -40 C)
     - --
     - 0.893 (slow, 125 C)
     -
     - at least 0.8, at most 0.95
     - detector, comparator and bias
     - met
   * - static_trip
     - tone amplitude where READY rises on a ramp of 0.025% of the final amplitude a nanosecond, over the amplitude where det - dref reaches Vref
     - 0.8025 (fast, -40 C)
     - --
     - 0.8168 (slow, 125 C)
     -
     - at least 0.8
     - detector, comparator and bias
     - met
   * - model_low
     - lowest frequency of the model, band 3 at 0.2 V
     - 17.31 (slow, -40 C)
     - 18 (typical, 27 C)
     - 18.8 (fast, 125 C)
     - GHz
     - at most 18.8
     - Verilog-A model
     - met
   * - model_high
     - highest frequency of the model, band 0 at 0.9 V
     - 19.77 (slow, -40 C)
     - 20.35 (typical, 27 C)
     - 20.73 (fast, 125 C)
     - GHz
     - at least 19.45
     - Verilog-A model
     - met
   * - model_overlap
     - smallest overlap of adjacent coarse bands in the model
     - -14.61 (fast, 125 C)
     - 202.3 (typical, 27 C)
     - 202.3 (typical, 27 C)
     - MHz
     - at least 0
     - Verilog-A model
     - missed

Rows of tutqo that lack figures in this run, with the reason that the run gives:

- tune_low: 6 of 6 runs gave no value: at typical temp=-40, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)
- tune_high: 6 of 6 runs gave no value: at typical temp=-40, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)
- tune_overlap: 6 of 6 runs gave no value: at typical temp=-40, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)
- lock_phase: 11 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: the detector moves by 2.73% of Vref a nanosecond in...
- lock_start: 11 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: the detector moves by 2.73% of Vref a nanosecond in...
- lock_ready: 11 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: the detector moves by 2.73% of Vref a nanosecond in...
- out_swing: 6 of 6 runs gave no value: at typical temp=-40, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)
- loop_stability: 2 of 3 runs gave no value: at typical, the post of bench loop exited with 1: loop: the detector is 3.4% off vref 0.5 ns before the step at 30.01 ns, so it he...

.. list-table:: Configuration tutqo_core, sign-off run of ad43626, verdict PASS
   :header-rows: 1
   :widths: 10 28 12 12 12 6 10 12 7

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist
     - Status
   * - core_start
     - negative conductance of the extracted cores over the mode-1 tank loss at the start-up tail current, band 3, lowest tuning voltage
     - 1.652 (slow, 125 C)
     - 3.574 (typical, -40 C), 2.197 (typical, 125 C)
     - 4.841 (fast, -40 C)
     -
     - at least 1
     - extracted core, schematic rest
     - met

.. characteristics: end

Tuning
------

Each band covers part of the range with VTUNE between 0.2 and 0.9 V, and
adjacent bands are meant to overlap at every corner, which the tune_overlap
row checks. The
tune rows above give the lowest frequency (band 3 at 0.2 V), the highest
(band 0 at 0.9 V) and the smallest overlap of adjacent bands on the
transistors. The curves below come from the Verilog-A model, which is matched
to the transistors by the model_freq row.

.. tuning: begin, written by doc/datasheet.py

.. figure:: tuning_curves.png
   :alt: tuning curves

   Frequency and gain of the four bands at three corners, from the Verilog-A model
   (written by doc/tuning_curves.py from make tuning-curves at 2ec581b; Verilog-A model fed by the schematic blocks and the extracted core at each corner, at the amplitude where the detector reaches its reference), drawn by doc/plot_tuning.py from doc/tuning_curves.csv.

.. tuning: end

Verilog-A model
---------------

model/tutqo.va describes the analog macro for system simulation. It is
continuous in time, with no events, and OpenVAF compiles it for ngspice
(``make model``). Its pins are those of the analog part (VDD, VSS, EN,
charge, VTUNE, BAND[1:0], READY) with two monitors, freq (the oscillation
frequency in GHz, as a voltage) and amp (the differential core amplitude).

The frequency is that of the mode-1 tank, the port inductance against each
band's fixed capacitance and half of one collector node's varactor
capacitance. The varactor is taken at its first harmonic over the core's
swing, from a C-V law of the oxide in series with an inversion layer whose
charge follows a soft threshold. The amplitude grows logistically at the
start-up growth rate to the regulated amplitude while EN is high, and READY
is asserted once the amplitude passes the READY threshold with charge low.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Taken from
   * - inductance, band_capacitance_0 to _3
     - AC of the powered-down macro in each band at VTUNE 0.2 and 0.9 V,
       with the varactor's capacitance at each removed
   * - varactor_cmin, varactor_cox, varactor_threshold, varactor_body,
       varactor_slope, varactor_knee
     - a least-squares fit to the AC capacitance of one collector node of
       the drawn core, npn off, at 19 GHz, over 0.5 to 1.9 V of gate and
       VTUNE 0.2, 0.55 and 0.9 V
   * - growth_rate, start_amplitude, regulated_amplitude, collector_drop
     - the band-1 start-up transient from power-down at VTUNE 0.55 V
   * - ready_amplitude
     - the regulated amplitude times the ratio of the tone amplitudes at
       which the detector output reaches the trip tap and the reference, on
       the detector's tone ramp

The model bench extracts these at each corner and runs the model and the
transistors in band 1 at VTUNE 0.2, 0.55 and 0.9 V from power-down. Its
transistor runs use the trapezoidal method at a 1 ps step, which reads the
frequency within 0.01% of a 0.5 ps gear step. The worst difference is the
model_freq row above. The curves bench uses the same extraction with the
amplitude at which the detector reaches its reference, and gives the
tuning curves under Tuning. The tune bench's transistor figures and the model's
curves differ by up to about 2% at fast, because the tune bench reads its
frequencies away from the regulated amplitude (design review DR21).

Wake-up sequence
----------------

EN powers the bias, the detector and the comparator directly. The NMOS bias
line is held at its operating point by IBIAS in power-down, so it needs no
time to rebuild. The sequencer's clock is gated by EN, and a two-stage reset
synchronizer absorbs the short pulse that the gate can pass when EN rises.
EN must be held low until VDD is within its range. With EN high while VDD
ramps, the sequencer is not reset and READY can rise before the cores
oscillate.

.. list-table::
   :header-rows: 1

   * - State
     - Entered on
     - charge
     - buf_en
   * - OFF
     - EN low, asynchronous
     - 1
     - 0
   * - CHARGE
     - EN synchronized, two CLK cycles
     - 1
     - 0
   * - WAIT
     - three CLK cycles in CHARGE
     - 0
     - 0
   * - RUN
     - READY synchronized, two CLK cycles
     - 0
     - 1

At enable a follower, the fast charge, lifts the tail gate line to a
replica of the tail master and stays on while EN is high; charge reaches no
device of the bias and only holds the comparator's output low (row
charge_off, pending). The tails start at the start-up maximum, a band-switched set of
copies of a PMOS line that follows the tank loss over temperature, about
3.3 mA a tail at slow, -40 C and 6.1 mA at slow, 125 C in band 0 (bias
bench, extracted core, other blocks as schematics). The amplitude loop is an integrator that holds
the detector output one Vref (about 0.2 V) above its matched reference by
steering that maximum between the tail master and ground, and a limit at
16/12 of Vref cuts the start-up envelope at once. The tail master's drain
follows the tails' averaged drain, so the tails carry four times its current
in triode as well. The comparator trips at 9.1/12 of Vref. The comparator
output is held low while EN is low or charge is high, so READY can rise only
in WAIT. Once READY is synchronized the sequencer enables the buffer, and
OUTP and OUTN follow.

The time from EN to READY is the wake_time row, and the amplitude share at
which READY rises is the ready_early row. The start of the tail currents is
the bias_start row.

.. figure:: wake_typical.png
   :alt: wake-up at typical

   The typical wake run of the CI sign-off at commit 28344fb on the extracted
   core, drawn by doc/plot_wake.py. The four cores' differential voltages lie
   on top of each other, the start-up overshoot (1.21 times the final
   amplitude) decays under the amplitude loop, and READY rises 9.63 ns after
   EN.

Power-down
----------

EN low resets the sequencer at once, which drops buf_en and raises charge,
and the comparator holds READY low. The tail gates and the base-bias source
are pulled to VSS, so the bases have no DC path to VDD and the cut-off
npn13G2 block the leakage of the wide tail NMOS. The mirrors on the NMOS bias
line have their drains opened rather than their gates pulled to a rail, and
the PMOS line has a keeper of about 0.5 uA, so the next wake-up starts from
bias lines that are already in place. A keeper of about 0.8 uA on the
detector's reference takes the reference string's share of that current, so
Vref is in place within a few nanoseconds of enable. The running clock is stopped by the
gate in front of every register. The supply current in power-down is the
pd_current row, taken at the fast corner with the clock running. IBIAS keeps
flowing in power-down, because it holds the NMOS bias line, and its 100 uA
is not part of pd_current.

EN may fall at any time, also while charge is high. In ``make modes`` at
d609d35 (extracted core, the Mode changes record), EN dropped at 5 ns during
charge and rose again at 7 ns. READY stayed low in between, and the second
wake-up raised READY after 9.94 ns at typical and 10.62 ns at slow.

Lock under mismatch
-------------------

The lock rows start the whole macro from power-down at the slow corner in
band 3 at VTUNE 0.2 V, and kick the four ports with unequal currents, core 3
anti-phase, once the tails have settled. The sign-off runs ten fixed mismatch
samples at each temperature end, and ``make lock-sweep`` runs fifty (the Lock
sweep record).

.. lock: begin, written by doc/datasheet.py

.. figure:: lock_sweep_phase.png
   :alt: phase spread of the lock sweep

   Phase spread of each mismatch sample after the kick, from ``make lock-sweep``
   at d609d35 on the extracted core with the other blocks as schematics, drawn by
   doc/plot_lock_sweep.py. A sample that gave no figure is counted in the legend.

.. lock: end

Supply pushing
--------------

The specification holds no row for supply pushing, so it is stated here.
The design review of the plan (DR20) found that a 10% supply step in RUN moved
the frequency by 155 MHz at typical on the first cut's schematic. The
mode-change bench vdd_step steps VDD from 1.2 to 1.08 V once the buffer is
on. In ``make modes`` at d609d35 (extracted core, the Mode changes record) it
printed -87 MHz at typical and +29 MHz at slow, but both runs are void. The
amplitude collapses from 0.64 to 0.13 V within 2 ns of the step and READY
falls at 20.6 ns, because the base line follows VDD and the slow loop cannot
restore the tail current. Supply pushing is therefore not characterized, and
a supply step of this size while READY is high is not supported by the
current design.

Phase noise
-----------

The phase noise at 1 MHz offset is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient. The pn
bench takes the mode-1 resonance, Q and parallel resistance of the tank from
an AC run of the powered-down macro in band 1 at VTUNE 0.55 V, and the
collector noise of one npn13G2 at its 2.25 mA share of the core current from
.noise. A Leeson estimate follows with 0.25 V of amplitude on each side, less
6 dB for the four coupled cores. Flicker noise and its upconversion are not
included. The figure is the phase_noise row of the table above, a stretch row
of the specification that is printed and gates nothing.

Layout
------

.. figure:: tutqo_core.png
   :alt: drawn core
   :width: 60%

   The drawn core, made by ``make layout-plot`` (doc/plot_layout.py) from the
   built GDS. It holds the eight npn13G2 and eight varactors, four cores at
   quarter turns about the centre, each facing its coil port.

The coil, the tank capacitors, the bias, the detector, the comparator and the
buffer are not drawn. The extracted core carries its own wiring capacitance
in place of the estimated collector and emitter wire loads of the schematic.

.. checks: begin, written by doc/datasheet.py

.. list-table:: Layout checks and planted faults, sign-off run of ad43626
   :header-rows: 1
   :widths: 8 22 60 8

   * - Check
     - Item
     - Result
     - Status
   * - faults
     - seq_short_charge
     - caught by spec:seq_bench: 43 (at most 0) at typical
     - pass
   * - faults
     - coil_port_swapped
     - caught by spec:mode_phase: 180.88 deg (at most 10) at typical
     - pass
   * - faults
     - bank_bit0_doubled
     - caught by spec:model_high: 19.2623 GHz (at least 19.45) at slow; 3 values from 19.262 to 20.161, 1 outside
     - pass
   * - drc
     - tutqo_core
     - no violation
     - pass
   * - lvs
     - tutqo_core
     - 16 devices and 25 ports match
     - pass
   * - pex
     - tutqo_core
     - 150.7 fF and 0 resistors of wiring in build/signoff/tutqo_core/netlists/tutqo_core.spice
     - pass
   * - faults
     - core_collector_crossed
     - caught by lvs:tutqo_core: the ports c1p and c1n are shorted; the ports c2p and c2n are shorted; the ports c3p and c3n are shorted; the ports c4p and c4n are ...
     - pass

Notes of the same run:

- drc: density rules run only on cells with density = true
- drc: antenna rules are not run
- pex: wire resistance is extracted only where parasitics = "rc"

.. checks: end

Open rows
---------

No release is cut while a row or a part below stays open. Each entry is
taken from the sign-off's pending list and gives the best figure found so far
with the reason for the miss.

.. pending: begin, written by doc/datasheet.py

.. list-table:: Rows open
   :header-rows: 1
   :widths: 14 16 70

   * - Row
     - Limit
     - Best figure and reason
   * - tune_low
     - at most 18.8 GHz
     - five of six tune runs give no figure in the clean-clone CI run of c77dfcb: at typical and fast, -40 C the post refuses a point whose amplitude still moves (for example 0.4877 V then 0.5086 V at typical), since the tune bench does not wait for the amplitude loop, and at slow, -40 C, slow, 125 C and typical, 125 C the operating points of some of the transients fail under gmin and source stepping, so the post finds no waveform; fast, 125 C reads 18.58 GHz; the tune bench at the regulated amplitude has not been built
   * - tune_high
     - at least 19.45 GHz
     - for the reason of tune_low; fast, 125 C reads 20.64 GHz in the run of c77dfcb
   * - tune_overlap
     - at least 0 MHz
     - for the reason of tune_low; fast, 125 C reads 11.2 MHz in the run of c77dfcb, and the model puts the overlap at -14.6 MHz at fast (row model_overlap)
   * - out_swing
     - at least 0.3 V
     - for the reason of tune_low; fast, 125 C reads 0.604 Vpp in the run of c77dfcb
   * - lock_phase
     - at most 10 deg
     - in the clean-clone CI run of c77dfcb the lock posts refuse all ten samples at slow, -40 C: after the kick at 5.25 ns the band-3 start-up overshoots (detector 36% over Vref) and the loop rings (down to 25% under Vref at 15 ns, period about 8 ns), so the detector still moves 2.3 to 2.9% of Vref a nanosecond in the final window; at -40 C the PMOS transconductor and limit pair lose their headroom as the detector rises, and the band-3 maximum is about 1.7 times the regulated current (design failures, "Amplitude loop after the reference repair", which holds the attempts). At 125 C nine samples read at most 0.50 deg, amplitude ratio at least 0.992 and ready ratio at least 1.008, READY rising once; sample 8 is refused, the detector moving 1.03% of Vref a nanosecond. Four more attempts outside CI took the amplitude error in current (design failures, "Amplitude error taken in current"): the first locked samples 1 and 2 at slow, -40 C (phase at most 0.089 deg, drift 0.56 and 0.81% of Vref a nanosecond) but left the detector 7.6 and 28% under Vref and the loop bench 37% under at typical, since the fold's output cannot reach the steering gate's range; none was kept. Four attempts on one PMOS pair with det and the reference divided to VSS (design failures, "Amplitude error compared on divided nodes") kept the pair's headroom at slow, -40 C but ended the lock there 13 to 45% from Vref, since the null followed a copy current rather than the string, the stage's DC gain was near 9, the tail's rise at enable kicked the divided det node, and holding the integrator over charge left 1.7 times the regulated current on the tails to 11 ns; none was kept. Two more attempts compared det shifted down by 50 uA through 24 string units with dref, the string fed from the same cascoded sink line (design failures, "Amplitude error against dref with det shifted down"): the null stayed within 1.5% of Vref at seven corners in DC, but the line restarted in about 9 ns after enable and the loop still rang at slow, -40 C (49% over, 26% under, 12% over Vref at 12, 17 and 21 ns), ending 0.4% over and 2.9% under, still moving; with the line at half length, 1.5 pF and 2 kOhm and no limit the probe deck settled within 5% of Vref by 17 ns, but the lock post refused both samples because the tails were still rising before the kick while Vref restarted (36 mV at 3 ns); none was kept
   * - lock_start
     - at least 0.8
     - for the reason of lock_phase
   * - lock_ready
     - at least 0.7
     - for the reason of lock_phase
   * - loop_stability
     - at most 20 %
     - in the clean-clone CI run of c77dfcb the loop post refuses the IBIAS step at typical and fast, where the detector is still 3.4% and 3.9% over Vref at 30 ns while the integrator crosses the steering's flat part after the start-up wind-down; slow held within 2% for 14 ns and reads 23.9% overshoot against 20%; the attempts (a 3 kOhm zero, 0.25 pF with a 4 kOhm zero, a clamp on vi, holds of vi at start-up, the limit into vi) are in the design failures, "Amplitude loop after the reference repair"; four attempts at a comparison in current held the loop bench at typical 37% and 7% under Vref before the step, or the lock at slow, -40 C 17 to 30% under it (design failures, "Amplitude error taken in current"); four attempts with det and the reference divided to VSS held the loop bench at typical 2 to 7% over Vref (a limit pair that conducted at regulation) or swung it from 9% over to 57% under Vref after charge fell (design failures, "Amplitude error compared on divided nodes"); the shifted comparison against dref (design failures, "Amplitude error against dref with det shifted down") held the loop bench at typical 7.5% over Vref at 12 ns and 4.2% at 30 ns, near the steering pair's flat end, so the step was refused
   * - model_overlap
     - at least 0 MHz
     - unmet at fast only: -14.61 MHz in the clean-clone CI run of c77dfcb (typical and slow about 200 MHz), from the model's error at fast of about 0.2% at VTUNE 0.2 V; the tuning work that re-centres the bands has not started

.. list-table:: Parts open
   :header-rows: 1
   :widths: 20 80

   * - Part
     - State
   * - lock_sweep
     - make lock-sweep was not run on the bias of c77dfcb; the Lock sweep record is from the bias before the two cascaded loops
   * - crossings
     - make crossings was not run on the bias of c77dfcb; the Crossings record is from the bias before the two cascaded loops; the band-0, VTUNE 0.2 V wake (bench wake_low_tune) is in make crossings and was run alone on ad43626, where READY never rose at slow, 125 C (detector 94.8 mV against Vref 209.6 mV) and the post refused the final window at ff, 1.32 V, -40 C with wcs passives (detector moving 2.18% of Vref a nanosecond), while every wake row was met there with bcs passives
   * - mode_changes
     - make modes on the bias of 28344fb (the Mode changes record) missed en_rerun_loop (8.6% at typical, 7.9% at slow, against 5%) and en_rerun_drift (1.6%/ns at slow, 1.2%/ns at typical, against 1), since 20 ns after EN rises again the loop has not crossed the steering's flat part, and no_ibias gave no operating point at slow; vdd_step kept READY high and the cores in phase, and the other rows were met

.. pending: end
