# TUTQO

TUTQO is a 19.125 GHz quad-core LC VCO hard macro on IHP SG13G2 for the synthesizer of a 77 GHz FMCW radar. Four capacitively cross-coupled npn13G2 cores share two stacked two-port coils, so the tank impedance falls without four separate inductors, and the cores lock in phase through the coils' wanted mode. Each core tunes with sg13_lv MOS varactors and a two-bit cap_cmim bank. A MOS tail bias regulates the amplitude through an emitter-follower peak detector, a continuous-time comparator raises READY once the amplitude has arrived, a CML buffer drives the divider, and a small SystemVerilog sequencer orders the wake-up from power-down.

The four cores' active devices and varactors are drawn, checked and extracted, and every whole-circuit simulation runs on the extracted core with the other blocks as schematics. The corners are not closed yet: `signoff/pending` lists every row still missed, with its best figure and reason.

## Block diagram

```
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
```

## Results

The tables below are written by `make results` from the reports of the last `signoff run` of each configuration, which `.ci/run` makes on a clean clone; those shown come from a clean-clone run of .ci/run on commit 28344fb with an empty HOME, which took 42 minutes 13 seconds on eight cores, over the 30-minute aim; its slowest runs were the tune bench at fast, -40 C and typical, -40 C (about 26 and 24 minutes in the run of c77dfcb, whose bias is the same) and the wakes (about 10 minutes each). A figure is the worst over the row's corners, temperatures and mismatch samples, and "error" means that at least one run gave no figure. The netlist column says what was simulated: the extracted drawn core with the other blocks as schematics, or the schematic alone.

<!-- results: begin -->
Configuration tutqo (models), verdict OPEN.

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| main_typical | at most 10 deg | 0.000228755 deg (at most 10) at typical | extracted core, schematic rest | pass |
| main | at most 10 deg | 0.00105902 deg (at most 10) at slow; 3 values from 0.00022876 to 0.001059 | extracted core, schematic rest | pass |
| tune_low | at most 18.8 GHz | 5 of 6 runs gave no value: at typical temp=-40, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.4877 V then 0.5086 V | extracted core, schematic rest | error |
| tune_high | at least 19.45 GHz | 5 of 6 runs gave no value: at typical temp=-40, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.4877 V then 0.5086 V | extracted core, schematic rest | error |
| tune_overlap | at least 0 MHz | 5 of 6 runs gave no value: at typical temp=-40, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.4877 V then 0.5086 V | extracted core, schematic rest | error |
| lock_phase | at most 10 deg | 11 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: the detector moves by 2.73% of Vref a nanosecond in... | extracted core, schematic rest | error |
| lock_start | at least 0.8 | 11 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: the detector moves by 2.73% of Vref a nanosecond in... | extracted core, schematic rest | error |
| lock_ready | at least 0.7 | 11 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: the detector moves by 2.73% of Vref a nanosecond in... | extracted core, schematic rest | error |
| wake_time | at most 20 ns | 9.88461 ns (at most 20) at slow; 3 values from 9.5305 to 9.8846 | extracted core, schematic rest | pass |
| ready_early | at least 0.7 | 1.06264 (at least 0.7) at fast; 3 values from 1.0626 to 1.1533 | extracted core, schematic rest | pass |
| out_swing | at least 0.3 V | 5 of 6 runs gave no value: at typical temp=-40, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.4877 V then 0.5086 V | extracted core, schematic rest | error |
| vce_peak | at most 1.5 V | 1.33128 V (at most 1.5) at fast temp=-40; 3 values from 1.3298 to 1.3313 | extracted core, schematic rest | pass |
| pd_current | at most 10 uA | 9.56926 uA (at most 10) at fast | extracted core, schematic rest | pass |
| idd_active | at most 32 mA | 19.9787 mA (at most 32) at typical | extracted core, schematic rest | pass |
| bias_start | at most 5 ns | 4.14592 ns (at most 5) at slow; 3 values from 2.9605 to 4.1459 | extracted core, schematic rest | pass |
| loop_stability | at most 20 % | 2 of 3 runs gave no value: at typical, the post of bench loop exited with 1: loop: the detector is 3.4% off vref 0.5 ns before the step at 30.01 ns, so it he... | extracted core, schematic rest | error |
| model_freq | at most 0.5 % | 0.3632 % (at most 0.5) at fast; 3 values from 0.06253 to 0.3632 | Verilog-A model and schematic | pass |
| seq_bench | at most 0 | 0 (at most 0) at typical | RTL in Icarus | pass |
| seq_reset | at most 0 | 0 (at most 0) at typical | RTL in Icarus | pass |
| flow_slack_slow | at least 0 ns | 0.2814 ns (at least 0) at typical | routed sequencer | pass |
| flow_slack_fast | at least 0 ns | 0.1184 ns (at least 0) at typical | routed sequencer | pass |
| flow_route | at most 0 | 0 (at most 0) at typical | routed sequencer | pass |
| phase_noise | at most -100 dBc/Hz | -111.549 dBc/Hz (at most -100) at fast; 3 values from -113.52 to -111.55 | one core transistor and the tank | printed (stretch) |
| coil_l1 | at least 78.6 pH, at most 81.8 pH | 80.2017 pH (at least 78.6, at most 81.8) at typical | coil model | pass |
| coil_q1 | at least 23.62, at most 24.58 | 24.1015 (at least 23.62, at most 24.58) at typical | coil model | pass |
| coil_l3 | at least 32.54 pH, at most 33.86 pH | 33.2 pH (at least 32.54, at most 33.86) at typical | coil model | pass |
| coil_q3 | at least 13.23, at most 13.77 | 13.5009 (at least 13.23, at most 13.77) at typical | coil model | pass |
| coil_l4 | at least 158.8 pH, at most 165.2 pH | 162.03 pH (at least 158.8, at most 165.2) at typical | coil model | pass |
| coil_q4 | at least 6.45, at most 6.71 | 6.58076 (at least 6.45, at most 6.71) at typical | coil model | pass |
| mode_phase | at most 10 deg | 6.38377e-06 deg (at most 10) at typical | extracted core, schematic rest | pass |
| trip_ratio | at least 0.8, at most 0.95 | 0.893041 (at least 0.8, at most 0.95) at slow temp=125; 4 values from 0.86565 to 0.89304 | detector, comparator and bias | pass |
| static_trip | at least 0.8 | 0.802529 (at least 0.8) at fast temp=-40; 4 values from 0.80253 to 0.81678 | detector, comparator and bias | pass |
| model_low | at most 18.8 GHz | 18.7963 GHz (at most 18.8) at fast; 3 values from 17.311 to 18.796 | Verilog-A model | pass |
| model_high | at least 19.45 GHz | 19.7655 GHz (at least 19.45) at slow; 3 values from 19.765 to 20.729 | Verilog-A model | pass |
| model_overlap | at least 0 MHz | -14.6124 MHz (at least 0) at fast; 3 values from -14.612 to 202.28, 1 outside | Verilog-A model | fail |
| faults: seq_short_charge | | caught by spec:seq_bench: 43 (at most 0) at typical | | pass |
| faults: coil_port_swapped | | caught by spec:mode_phase: 180.88 deg (at most 10) at typical | | pass |
| faults: bank_bit0_doubled | | caught by spec:model_high: 19.2623 GHz (at least 19.45) at slow; 3 values from 19.262 to 20.161, 1 outside | | pass |

Configuration tutqo_core (analog), verdict PASS.

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| core_start | at least 1 | 1.65171 (at least 1) at slow temp=125; 6 values from 1.6517 to 4.8414 | extracted core, schematic rest | pass |
| drc: tutqo_core | | no violation | | pass |
| lvs: tutqo_core | | 16 devices and 25 ports match | | pass |
| pex: tutqo_core | | 150.7 fF and 0 resistors of wiring in build/signoff/tutqo_core/netlists/tutqo_core.spice | | pass |
| faults: core_collector_crossed | | caught by lvs:tutqo_core: the ports c1p and c1n are shorted; the ports c2p and c2n are shorted; the ports c3p and c3n are shorted; the ports c4p and c4n are ... | | pass |
<!-- results: end -->

![Wake at typical](doc/wake_typical.png)

The plot is the typical wake run of the CI sign-off at commit 28344fb, drawn by doc/plot_wake.py (as `make plot` does) on the extracted core: the four cores' differential voltages lie on top of each other, the start-up overshoot (1.21 times the final amplitude) decays under the amplitude loop, and READY rises 9.63 ns after EN.

![Drawn core](doc/tutqo_core.png)

The drawn core (doc/tutqo_core.png, made by `make layout-plot` from the built GDS) holds the eight npn13G2 and eight varactors, four cores at quarter turns about the centre. Its extraction carries 14.4 fF on each collector, inside the 15 fF that the tuning plan reserves.

The phase-noise row is a Leeson estimate from .noise of one core transistor and the tank Q of the powered-down macro, since ngspice has no periodic noise analysis.

The [datasheet](doc/datasheet.rst) gives the macro's characteristics over the corners, written by `make datasheet` from the same reports.

## Benches

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| wake | transient of the whole macro from power-down, band 0, VTUNE 0.9 V, seeded noise, EN falling at the end; a final window in which the detector moves by more than 1% of Vref a nanosecond is refused | wake_ns, ready_ratio, phase_deg, vce_max_v, idd_ma, envelope, env_min_after_ready, tail_peak_ma, det_drift_pct_per_ns, loop_error_pct | main_typical, main, wake_time, ready_early, vce_peak, idd_active |
| lock | transient from power-down to 23.5 ns, band 3, VTUNE 0.2 V, unequal kick with core 3 anti-phase once the tails settle, 10 mismatch samples; the detector drift is refused as in the wake | phase_deg, amp_ratio, ready_ratio, tail_kick_ma_1 to _4, envelope, env_min_after_ready, tail_peak_ma, det_drift_pct_per_ns, loop_error_pct | lock_phase, lock_start, lock_ready |
| tune | AC of the powered-down macro per band, then eight transients (bands 0 to 3, VTUNE 0.2 and 0.9 V) | q_band_0 to _3, fmin_ghz, fmax_ghz, overlap_mhz, out_vpp | tune_low, tune_high, tune_overlap, out_swing |
| wake_band | the wake deck at 125 C in bands 0 and 1 at VTUNE 0.55 V (slow and typical corners) and at -40 C in band 3 at VTUNE 0.2 V (fast corner) | as the wake | wake_time_hot, ready_early_hot, vce_peak_band3 |
| loop | transient from power-down, band 0, IBIAS stepped by 10% at 30 ns, refused unless the detector held within 2% of Vref for the 2 ns before the step | overshoot_pct, settled_before_step_ns, step_mv, settled_ns | loop_stability |
| pd | transient in power-down, clock running | idd_ua | pd_current |
| bias | transient of the bias with cores, coil, detector and the real sequencer | start_ns, tail_max_ma_1 to _4, vref_settle_ns, vref_final_mv | bias_start |
| charge | operating point of the bias with its detector and comparator, EN high, no amplitude (det at dref), the tails' drains at 0.4 V, charge high and then low | boost_on_ua, boost_off_ua, tail_on_ma, tail_off_ma, gate_on_mv, gate_off_mv | charge_on, charge_off |
| mode | AC of the powered-down macro, in-phase drive at the four ports | mode1_ghz, spread_deg | mode_phase |
| coil | AC of the coil model in each mode pattern | l1_ph, q1, l3_ph, q3, l4_ph, q4 | coil_l1 to coil_q4 |
| pn | .noise of a core transistor and the tank Q | pn_1mhz_dbchz (estimate) | phase_noise (stretch) |
| detector | transient of the detector, comparator and bias on a 19.125 GHz tone through 58 Ohm a tap, a wide ramp to locate the final amplitude, a slow ramp through it, then a ramp of 0.025% of the final amplitude a nanosecond through the trip, stopped 10 ns after READY rises | trip_ratio, final_amp_v, trip_amp_v, det_trip_mv, vref_mv, static_trip_ratio, static_trip_amp_v, static_rate_pct_per_ns, vref_move_pct | trip_ratio, static_trip |
| seq | Icarus bench and reset test of the sequencer | failures, reset_unknowns | seq_bench, seq_reset |
| core | .op and AC of the extracted core with the tank, coil and bias, band 3, VTUNE 0.2 V, tails at their start-up maximum | start_margin, start_tail_ma, emitter_peak_ma | core_start |
| model | command: AC of one collector node (C-V) and of the powered-down tank per band, the detector on a tone ramp, three band-1 start-up transients (VTUNE 0.2, 0.55, 0.9 V), then the Verilog-A model from power-down | model_ghz_*, transistor_ghz_*, freq_err_pct, amplitude_v, growth_per_ns, wake_model_ns, wake_transistor_ns | model_freq |
| curves | command: the same C-V, tank and detector runs, then the model's DC sweep of VTUNE in each band | fmin_ghz, fmax_ghz, overlap_mhz, kvco_max_mhz_per_v, amplitude_v | model_low, model_high, model_overlap |
| flow | command: the sequencer through the kit's OpenROAD flow at the slow and fast Liberty corners, 5% derate, 500 MHz | slack_slow_ns, slack_fast_ns, route_violations | flow_slack_slow, flow_slack_fast, flow_route |

Runs too long for CI are make targets whose records, failures included, are committed in doc/: `make lock-sweep` (50 seeds at each temperature end, doc/lock_sweep.rst), `make crossings` (each block's short benches at the crossed corners, doc/crossings.rst) and `make modes` (mode changes and bad inputs, doc/modes.rst). A record that is not in doc/ has not been run on this revision.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one domain |
| VTUNE | analog in | 0.2 to 0.9 V | higher voltage, higher frequency |
| BAND[1:0] | static in | CMOS | code 0 is the highest band, code 3 the lowest |
| EN | in, asynchronous | CMOS | high runs the macro, low powers it down. EN must be held low until VDD is within its range. With EN high while VDD ramps, the sequencer is not reset and READY can rise before the cores oscillate. |
| IBIAS | current in | 100 uA | returned to VSS through 2 kOhm of rsil and an on-chip diode, up to about 0.8 V at the pin |
| CLK | in | 500 MHz | sequencer clock, may run in power-down |
| OUTP, OUTN | out | CML | AC-coupled input of the divide-by-four |
| READY | out | CMOS | high once the core amplitude has arrived |

## Operation

EN powers the bias, the detector and the comparator directly, and the NMOS bias line stays at its operating point in power-down, held by IBIAS. The sequencer resynchronizes EN on its gated clock, holds charge high for three cycles after that, and enables the buffer once READY is synchronized. charge only masks READY: it holds the comparator's output low, and it reaches no device of the bias, whose fast charge acts on EN alone (row charge_off, pending).

The tail current is set by two cascaded loops. The inner loop is a master transistor at a quarter of a tail whose drain a replica cascode holds at the tails' averaged drain voltage, so the four tails carry four times the master's current whether they run saturated or in triode. A follower, the fast charge, lifts the tail gate line to a replica of the master within a few nanoseconds of enable and stays on while EN is high, idling at 0.2 to 61 uA over the corners and temperature ends in the charge bench. The master's current comes from a steering pair that splits the start-up maximum, a band-switched set of copies of a PMOS line of its own, between the master and ground. The line follows the tank loss, which nearly doubles from -40 to 125 C. IBIAS drops 0.2 V across rsil above its diode, and an eightfold copy of that diode, degenerated in rppd and rhigh, turns the drop into the line's current. A current from VDD through 1.6 kOhm and a 4 um switch into the same degeneration steepens the temperature slope and takes out most of the gain that the copies and the master pick up at 1.32 V. In the bias bench (cores damped) the maximum is 3.3 mA a tail at slow, -40 C, 6.1 mA at slow, 125 C, 4.6 mA at typical and 6.8 mA at fast, 125 C in band 0, and 4.9, 8.3, 6.6 and 9.6 mA there in band 3, and a floor of about 0.7 mA a tail at 27 C always remains. Band 0 regulates near 2.7 mA at slow, -40 C and 5.5 mA at slow, 125 C, so the maximum covers the tank loss of bands 0 and 1 at 125 C with slow transistors (READY 9.8 and 9.9 ns after EN at VTUNE 0.55 V), and the band-3 start-up at fast, 1.32 V, -40 C peaks at 1.55 times its final envelope with 1.33 V across a core device. These figures come from `signoff sim` runs of the bias, wake and wake_band benches on this bias, with the extracted core and the other blocks as schematics.

The amplitude loop is an integrator (a PMOS and an NMOS transconductor in parallel, so that one of them has headroom at every corner) that compares the detector output with vset, one Vref (about 0.2 V) above the detector's matched reference, and drives the steering pair's gate. A limit from the detector at 16/12 of Vref steals from the steering tails directly, so the start-up envelope is cut without waiting for the integrator; a 60 uA dead zone on its mirror keeps it from stealing below about 1.2 Vref. The string that sets Vref is fed from a copy of the PMOS line, and a keeper of about 0.8 uA on the detector's reference holds it at its operating point in power-down. Vref still does not settle quickly: 0.5 pF capacitors from the string's taps to dref hang on about 2 kOhm, so Vref comes down from about 1.45 times its final value at fast, 125 C (1.14 times at typical) with a time constant near 2 ns, and at slow, -40 C the gates of the transconductor and limit pairs on the taps move it by up to 20% as the detector swings. The bias bench prints its settling time (vref_settle_ns) and the detector bench its largest move over the ramps (vref_move_pct). The comparator trips at 9.1/12 of Vref, which keeps its static trip at 0.80 of the final amplitude or above at both temperature ends. The loops and their failures on the way are described in doc/failures.rst ("Amplitude control as two cascaded loops", "Reference string lifted to VDD in power-down", "Amplitude loop after the reference repair", "Amplitude error taken in current" and "Start-up maximum fixed against temperature").

## Use

The tools needed are ngspice 45, Yosys with read_slang, Tcl 8.6, GNU make, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

    make all                               # sequencer netlist, Verilog-A model, drawn core and its extraction
    make wake                              # the whole macro wakes from power-down at the typical corner
    make sim BENCH=lock CORNER=slow        # any bench at any corner
    make test                              # the project's own tests
    make flow                              # the routed sequencer, in build/flow
    make tuning-curves                     # the model's tuning curves at three corners, doc/tuning_curves.csv
    make datasheet                         # README results, datasheet tables and plots from the last runs

`make signoff` runs the sign-off of the macro, `make results` rewrites the tables above from the last sign-off, and `.ci/run` does what CI does on a clean clone. The tools needed are also Magic, Netgen, KLayout with the kit's PCells, Icarus Verilog, OpenVAF, OpenROAD with its flow scripts under `FLOW_HOME`, and Python 3 with matplotlib for the plots.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and the top level tutqo.spice |
| rtl/, syn/ | the sequencer and its Yosys script, which writes build/tutqo_seq.spice |
| layout/ | the Magic script of the drawn core, the npn13G2 PCell script and the finger merge of its extraction |
| benches/ | ngspice testbenches, the shared stimulus, the next-stage load, the mode-change benches and the model bench with its decks |
| meas/ | waveform measurements in Tcl, run after the wake, lock, tune, detector and mode-change benches, and the model's parameter extraction |
| model/ | the Verilog-A model of the macro, compiled by OpenVAF into build/model |
| flow/ | the sequencer's OpenROAD flow script, its constraints and the reading of its reports |
| tests/ | tests of the measurements and the finger merge, their cases, and the planted faults |
| signoff/ | the sign-off configurations of the macro and the drawn core, the locked limits and the pending list |
| runs/ | the configurations of the records too long for CI, with the text of each record |
| doc/ | the design review table, the design failures, the records and the scripts that write the tables and plots |

## References

- A Low-Phase-Noise and Area-Efficient Quad-Core VCO Based on Stacked Two-Port Inductors, IEEE Access, 2024. Section IV and Table 3 give the coil's modes that the coil model reproduces.
- A Novel 65 nm Active-Inductor-Based VCO with Improved Q-Factor for 24 GHz Automotive Radar Applications, Sensors, 2022. Section 4 gives the figures of merit.
