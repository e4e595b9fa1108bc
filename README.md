# TUTQO

TUTQO is a 19.125 GHz quad-core LC VCO hard macro on IHP SG13G2 for the synthesizer of a 77 GHz FMCW radar. Four capacitively cross-coupled npn13G2 cores share two stacked two-port coils, so the tank impedance falls without four separate inductors, and the cores lock in phase through the coils' wanted mode. Each core tunes with sg13_lv MOS varactors and a two-bit cap_cmim bank. A MOS tail bias regulates the amplitude through an emitter-follower peak detector, a continuous-time comparator raises READY once the amplitude has arrived, a CML buffer drives the divider, and a small SystemVerilog sequencer orders the wake-up from power-down.

This release is a first cut on transistors at the schematic level. Nothing is drawn yet, and the corners are not closed.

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
             +-----^-----+                  |        |
                   | charge                 |        |
 CLK, EN -------->[        tutqo_seq (sg13g2 standard cells)        ]
                                                   | buf_en
              four equal taps --> [ tutqo_buf  CML ] --> OUTP, OUTN
```

## Results

The main function holds at the typical corner: from power-down the four cores start from seeded noise and settle within 0.0011 degrees of each other, READY rises 9.8 ns after EN, the macro draws 19.1 mA, and the buffer gives 0.62 V peak to peak into the divider's input. Many corner rows are still unmet in this first cut, and `signoff/pending` gives the reason for each.

Every figure below is from the schematic, with no layout, in the run of `signoff run signoff/tutqo.toml` that `.ci/run` makes on a clean clone of this revision. The table was written from that run's report by `doc/results_table.py`. A figure is the worst over the row's corners, temperatures and mismatch samples, and "error" means that at least one run gave no figure.

| Row | Limit | Figure (schematic) | Status |
|---|---|---|---|
| main_typical | at most 10 deg | 0.0010932 deg (at most 10) at typical | pass |
| main | at most 10 deg | 1 of 3 runs gave no value: at fast, ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.205e-09, timestep = 1.875e-24: trouble with xdut.xanalog.xcore.x... | error |
| tune_low | at most 18.8 GHz | 18.8164 GHz (at most 18.8) at fast temp=-40; 6 values from 16.889 to 18.816, 1 outside | fail |
| tune_high | at least 19.45 GHz | 19.3297 GHz (at least 19.45) at slow temp=125; 6 values from 19.33 to 20.768, 2 outside | fail |
| tune_overlap | at least 0 MHz | 120 MHz (at least 0) at fast temp=125; 6 values from 120 to 462.5 | pass |
| lock_phase | at most 10 deg | 20 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: no rise crossing of 0.54 after 1.2561300291913183e-9 | error |
| lock_start | at least 0.8 | 20 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: no rise crossing of 0.54 after 1.2561300291913183e-9 | error |
| lock_ready | at least 0.7 | 20 of 20 runs gave no value: at slow temp=-40 sample 1, the post of bench lock exited with 1: lock: wave: no rise crossing of 0.54 after 1.2561300291913183e-9 | error |
| wake_time | at most 20 ns | 1 of 3 runs gave no value: at fast, ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.205e-09, timestep = 1.875e-24: trouble with xdut.xanalog.xcore.x... | error |
| ready_early | at least 0.7 | 1 of 3 runs gave no value: at fast, ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.205e-09, timestep = 1.875e-24: trouble with xdut.xanalog.xcore.x... | error |
| out_swing | at least 0.3 V | 9.89925e-06 V (at least 0.3) at slow temp=-40; 6 values from 9.8993e-06 to 0.64553, 2 outside | fail |
| vce_peak | at most 1.5 V | 1 of 3 runs gave no value: at fast temp=125, ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.205e-09, timestep = 1.875e-24: trouble with xdut.xanalo... | error |
| pd_current | at most 10 uA | 7.46222 uA (at most 10) at fast | pass |
| idd_active | at most 32 mA | 19.1226 mA (at most 32) at typical | pass |
| bias_start | at most 5 ns | 9.72859 ns (at most 5) at slow; 3 values from 4.7277 to 9.7286, 2 outside | fail |
| loop_stability | at most 20 % | overshoot_pct is -100, at most 20 by its sign alone (a source's current, an earlier edge, an offset with no abs?); if it is right, give the [[bench]] as_prin... | fail |
| model_freq | at most 0.5 % | there is no [[bench]] named model yet | fail |
| seq_bench | at most 0 | 0 (at most 0) at typical | pass |
| seq_reset | at most 0 | 0 (at most 0) at typical | pass |
| flow_slack_slow | at least 0 ns | there is no [[bench]] named flow yet | fail |
| flow_slack_fast | at least 0 ns | there is no [[bench]] named flow yet | fail |
| flow_route | at most 0 | there is no [[bench]] named flow yet | fail |
| phase_noise | at most -100 dBc/Hz | -111.401 dBc/Hz (at most -100) at fast; 3 values from -113.41 to -111.4 | printed (stretch) |
| coil_l1 | at least 78.6 pH, at most 81.8 pH | 80.2017 pH (at least 78.6, at most 81.8) at typical | pass |
| coil_q1 | at least 23.62, at most 24.58 | 24.1015 (at least 23.62, at most 24.58) at typical | pass |
| coil_l3 | at least 32.54 pH, at most 33.86 pH | 33.2 pH (at least 32.54, at most 33.86) at typical | pass |
| coil_q3 | at least 13.23, at most 13.77 | 13.5009 (at least 13.23, at most 13.77) at typical | pass |
| coil_l4 | at least 158.8 pH, at most 165.2 pH | 162.03 pH (at least 158.8, at most 165.2) at typical | pass |
| coil_q4 | at least 6.45, at most 6.71 | 6.58076 (at least 6.45, at most 6.71) at typical | pass |

![Wake at typical](doc/wake_typical.png)

The plot is the typical wake run of the same sign-off, drawn by `make plot` (doc/plot_wake.py): the four cores' differential voltages lie on top of each other.

The phase-noise row is a Leeson estimate from .noise of one core transistor and the tank Q of the powered-down macro, since ngspice has no periodic noise analysis.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one domain |
| VTUNE | analog in | 0.2 to 0.9 V | higher voltage, higher frequency |
| BAND[1:0] | static in | CMOS | code 0 is the highest band, code 3 the lowest |
| EN | in, asynchronous | CMOS | high runs the macro, low powers it down |
| IBIAS | current in | 100 uA | returned to VSS through an on-chip diode |
| CLK | in | 500 MHz | sequencer clock, may run in power-down |
| OUTP, OUTN | out | CML | AC-coupled input of the divide-by-four |
| READY | out | CMOS | high once the core amplitude has arrived |

## Operation

EN powers the bias, the detector and the comparator directly. The sequencer resynchronizes EN on its gated clock and holds charge high for three cycles after that. While charge is high the error amplifier's output drives the tail gate line without the loop filter, so the tails reach their start-up level quickly. The amplitude loop then holds the detector output one Vref (about 0.13 V) above its matched reference, and the comparator trips at six sevenths of Vref. Once READY is synchronized, the sequencer enables the buffer.

## Use

The tools needed are ngspice 45, Yosys with read_slang, Tcl 8.6, GNU make, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

    make wake     # the whole macro wakes from power-down at the typical corner and prints its figures
    make test     # the project's own tests

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does on a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and the top level tutqo.spice |
| rtl/, syn/ | the sequencer and its Yosys script, which writes build/tutqo_seq.spice |
| benches/ | ngspice testbenches and the next-stage load |
| meas/ | waveform measurements in Tcl, run after the wake and lock benches |
| tests/ | tests of the measurements, their cases, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |

## References

- A Low-Phase-Noise and Area-Efficient Quad-Core VCO Based on Stacked Two-Port Inductors, IEEE Access, 2024. Section IV and Table 3 give the coil's modes that the coil model reproduces.
- A Novel 65 nm Active-Inductor-Based VCO with Improved Q-Factor for 24 GHz Automotive Radar Applications, Sensors, 2022. Section 4 gives the figures of merit.
