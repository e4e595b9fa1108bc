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
                 +-----^-----+                  |        |
                       | charge                 |        |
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
     - high runs the macro, low powers it down
   * - IBIAS
     - current in
     - 100 uA
     - bias reference, returned to VSS through an on-chip diode and not
       counted as supply current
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

.. list-table:: Configuration tutqo, sign-off run of 22285a6, verdict OPEN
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
     - not reported
     - not reported
     - not reported
     - deg
     - at most 10
     - extracted core, schematic rest
     - no value
   * - main
     - largest phase difference between cores after wake-up, whole macro
     - not reported
     - not reported
     - not reported
     - deg
     - at most 10
     - extracted core, schematic rest
     - no value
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
     - not reported
     - not reported
     - not reported
     - ns
     - at most 20
     - extracted core, schematic rest
     - no value
   * - ready_early
     - core amplitude when ready rises, as a share of its final value
     - not reported
     - not reported
     - not reported
     -
     - at least 0.7
     - extracted core, schematic rest
     - no value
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
     - not reported
     - not reported
     - not reported
     - V
     - at most 1.5
     - extracted core, schematic rest
     - no value
   * - pd_current
     - supply current in power-down, clock running
     - 8.581 (fast, 125 C)
     - --
     - 8.581 (fast, 125 C)
     - uA
     - at most 10
     - extracted core, schematic rest
     - met
   * - idd_active
     - supply current with the buffer on
     - not reported
     - not reported
     - not reported
     - mA
     - at most 32
     - extracted core, schematic rest
     - no value
   * - bias_start
     - enable to every tail current within 5% of its final value
     - 3.123 (typical, 27 C)
     - 3.123 (typical, 27 C)
     - 6.162 (slow, -40 C)
     - ns
     - at most 5
     - extracted core, schematic rest
     - missed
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
     - 0.01575 (typical, 27 C)
     - 0.01575 (typical, 27 C)
     - 0.2238 (fast, 125 C)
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
     - 0.8598 (fast, -40 C)
     - --
     - 0.8847 (slow, 125 C)
     -
     - at least 0.8, at most 0.95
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
     - 19.76 (slow, -40 C)
     - 20.35 (typical, 27 C)
     - 20.73 (fast, 125 C)
     - GHz
     - at least 19.45
     - Verilog-A model
     - met
   * - model_overlap
     - smallest overlap of adjacent coarse bands in the model
     - -17.14 (fast, 125 C)
     - 202.8 (typical, 27 C)
     - 202.8 (typical, 27 C)
     - MHz
     - at least 0
     - Verilog-A model
     - missed

Rows of tutqo that lack figures in this run, with the reason that the run gives:

- main_typical: 1 of 1 runs gave no value: at typical, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.7e-09, timestep = 1.875e-24: trouble with xdut.xanalog.xcore....
- main: 2 of 3 runs gave no value: at typical, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.7e-09, timestep = 1.875e-24: trouble with xdut.xanalog.xcore....
- tune_low: 1 of 6 runs gave no value: at fast temp=-40, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.2119 V then 0.23 V
- tune_high: 1 of 6 runs gave no value: at fast temp=-40, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.2119 V then 0.23 V
- tune_overlap: 1 of 6 runs gave no value: at fast temp=-40, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.2119 V then 0.23 V
- lock_phase: 11 of 20 runs gave no value: at slow temp=-40 sample 4, the post of bench lock exited with 1: lock: wave: the detector moves by 1.09% of Vref a nanosecond in...
- lock_start: 11 of 20 runs gave no value: at slow temp=-40 sample 4, the post of bench lock exited with 1: lock: wave: the detector moves by 1.09% of Vref a nanosecond in...
- lock_ready: 11 of 20 runs gave no value: at slow temp=-40 sample 4, the post of bench lock exited with 1: lock: wave: the detector moves by 1.09% of Vref a nanosecond in...
- wake_time: 2 of 3 runs gave no value: at typical, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.7e-09, timestep = 1.875e-24: trouble with xdut.xanalog.xcore....
- ready_early: 2 of 3 runs gave no value: at typical, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.7e-09, timestep = 1.875e-24: trouble with xdut.xanalog.xcore....
- out_swing: 1 of 6 runs gave no value: at fast temp=-40, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.2119 V then 0.23 V
- vce_peak: 3 of 3 runs gave no value: at fast temp=-40, the post of bench wake exited with 1: wake: wave: ready falls again at 1.408046610504196e-8 before the end of th...
- idd_active: 1 of 1 runs gave no value: at typical, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.7e-09, timestep = 1.875e-24: trouble with xdut.xanalog.xcore....
- loop_stability: 3 of 3 runs gave no value: at typical, the post of bench loop exited with 1: loop: the detector is -13.5% off vref 0.5 ns before the step at 30.00 ns, so it ...

.. list-table:: Configuration tutqo_core, sign-off run of 22285a6, verdict PASS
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
     - 1.254 (slow, 125 C)
     - 2.835 (typical, -40 C), 2.25 (typical, 125 C)
     - 3.615 (fast, -40 C)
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

At enable a follower lifts the tail gate line to a replica of the tail
master, and the tails start at the start-up maximum, a band-switched set of
copies of the PMOS bias line. The amplitude loop is an integrator that holds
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

   The typical wake run of the CI sign-off at commit 5d9798a on the extracted
   core, drawn by ``make plot`` (doc/plot_wake.py). The four cores'
   differential voltages lie on top of each other, the start-up overshoot
   decays under the amplitude loop, and READY rises 9.7 ns after EN.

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
pd_current row, taken at the fast corner with the clock running.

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

.. list-table:: Layout checks and planted faults, sign-off run of 22285a6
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
     - caught by spec:model_high: 19.2616 GHz (at least 19.45) at slow; 3 values from 19.262 to 20.159, 1 outside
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
   * - idd_active
     - at most 32 mA
     - for the reason of main_typical the typical wake gives no figure in the clean-clone CI run of 22285a6; it read 20.98 mA in the CI run of 572e5d3
   * - main_typical
     - at most 10 deg
     - no figure: in the clean-clone CI run of 22285a6 the typical wake stops with "timestep too small" in a core npn13G2 at 7.7 ns, since the bias netlist lost a duplicate instance name that had made ngspice simulate one switch at another's size (design failures, "Duplicate instance name in the bias"); with the old netlist the same wake ran through outside CI but is refused, its detector falling 3.0% of Vref a nanosecond in the final window (design review DR32); the amplitude loop that settles in time is not built (design failures, "Amplitude control as two cascaded loops")
   * - main
     - at most 10 deg
     - no figure at typical for the reason of main_typical, and at fast, 125 C the run now gets through (abstol, design review DR24) but is refused, its detector moving 1.12% of Vref a nanosecond in the final window; at slow, -40 C it reads 0.00029 deg, wake 9.96 ns, with the loop 26% under Vref (in the clean-clone CI run of 22285a6)
   * - wake_time
     - at most 20 ns
     - for the reason of main; slow, -40 C reads 9.96 ns in the clean-clone CI run of 22285a6
   * - ready_early
     - at least 0.7
     - for the reason of main; slow, -40 C reads 2.32, because the loop has taken the amplitude 26% under Vref by the final window (in the clean-clone CI run of 22285a6)
   * - vce_peak
     - at most 1.5 V
     - no figure at fast at any temperature in the clean-clone CI run of 22285a6: READY falls again at 14.1 ns at -40 C (DR23), and the detector moves 1.12% (125 C) and 2.46% (27 C) of Vref a nanosecond in the final window; the decks printed a peak VCE of 1.33 V at all three temperatures
   * - tune_low
     - at most 18.8 GHz
     - at fast, -40 C the tune run now gets through its powered-down AC runs (design review DR25) but its post refuses a point whose core amplitude still grows (d1 0.212 V then 0.230 V) in the clean-clone CI run of 22285a6; the other five points gave 17.06 to 18.33 GHz in the CI run of 572e5d3, though read away from the regulated amplitude (design review DR21)
   * - tune_high
     - at least 19.45 GHz
     - for the reason of tune_low; the lowest of the other five is 19.477 GHz at slow, 125 C
   * - tune_overlap
     - at least 0 MHz
     - for the reason of tune_low; the smallest of the other five is 79.9 MHz at typical, 125 C, and the model puts it at -17 MHz at fast (row model_overlap)
   * - out_swing
     - at least 0.3 V
     - for the reason of tune_low; the smallest of the other five is 0.342 V at slow, 125 C
   * - lock_phase
     - at most 10 deg
     - unmet at slow, 125 C: in band 3 the tails stay clamped at the start-up maximum and the amplitude stops at 0.42 V differential with the detector at 137 mV against a Vref of 214 mV, so READY never rises (CI run of 572e5d3, unchanged in the clean-clone CI run of 22285a6); at slow, -40 C 9 of 10 samples pass and sample 4 is refused, its detector moving 1.09% of Vref a nanosecond in the final window; the bias that regulated band 3 at 125 C in runs outside CI limit-cycled in band 0 and is not built (design failures, "Amplitude control as two cascaded loops")
   * - lock_start
     - at least 0.8
     - for the reason of lock_phase
   * - lock_ready
     - at least 0.7
     - for the reason of lock_phase
   * - bias_start
     - at most 5 ns
     - 6.16 ns at slow, -40 C against 5 ns in the clean-clone CI run of 22285a6: the start-up maximum creeps by about 10% over 5 ns while the replica's sense loop settles; typical 3.12 ns and fast 4.86 ns are met
   * - loop_stability
     - at most 20 %
     - no figure at any corner in the clean-clone CI run of 22285a6: the loop post refuses the IBIAS step at 30 ns because the detector has not held within 2% of Vref for 2 ns before it (13.5% under Vref at typical), since the landed loop rings with a period of about 25 ns (design review DR27, DR32)
   * - model_overlap
     - at least 0 MHz
     - unmet at fast only: the model puts the overlaps of adjacent bands at -14 to -17 MHz (worst bands 0 and 1) at the amplitude where the detector reaches its reference (typical 203 MHz, slow 200 MHz); against the band-1 transistor runs of the model bench the model reads 0.21% high at 0.2 V and 0.10% high at 0.9 V at fast, which alone moves the overlap by about +21 MHz, so the sign is within the model's error; the tune bench reads +86 MHz there but away from the regulated amplitude (design review DR21)

.. list-table:: Parts open
   :header-rows: 1
   :widths: 20 80

   * - Part
     - State
   * - lock_sweep
     - make lock-sweep ran (Lock sweep record): at slow, -40 C 49 of 50 samples locked (post figures: phase at most 0.445 deg, amplitude ratio at least 0.994, ready ratio at least 0.972) and one was refused because its tail still moved at the kick, so signoff gives the rows no figure; at slow, 125 C no sample raised READY, for the reason of lock_phase; not run again on this revision, whose bias is unchanged but whose wake and lock measurements now refuse a moving detector
   * - crossings
     - make crossings ran (Crossings record): bias_start 6.16 ns at slow and cold, the tune bench unsettled at fast with slow passives, and ngspice stopped in a saturated core npn13G2 at 13.8 ns in the wake at fast and hot at low supply; trip_ratio 0.854 to 0.891 and core_start at least 1.73 are met there; not run again on this revision, whose bias is unchanged but whose wake and lock measurements now refuse a moving detector
   * - mode_changes
     - make modes ran on the revision before this one (Mode changes record): the amplitude collapses from 0.64 to 0.13 V within 2 ns of the supply step from 1.2 to 1.08 V in RUN and READY falls at 20.6 ns (DR26); the record was not run again on this revision, whose new en_rerun case (EN dropped for 5 ns in RUN) ran alone outside CI at typical: READY once, 9.68 ns after the second rise, loop error -6.4% and detector drift 3.4% of Vref a nanosecond

.. pending: end
