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
             +-----^-----+                  |        |
                   | charge                 |        |
 CLK, EN -------->[        tutqo_seq (sg13g2 standard cells)        ]
                                                   | buf_en
              four equal taps --> [ tutqo_buf  CML ] --> OUTP, OUTN
```

## Results

The tables below are written by `make results` from the reports of the last `signoff run` of each configuration, which `.ci/run` makes on a clean clone. A figure is the worst over the row's corners, temperatures and mismatch samples, and "error" means that at least one run gave no figure. The netlist column says what was simulated: the extracted drawn core with the other blocks as schematics, or the schematic alone.

<!-- results: begin -->
<!-- results: end -->

![Wake at typical](doc/wake_typical.png)

The plot is the typical wake run of the CI sign-off at commit 5d9798a, drawn by `make plot` (doc/plot_wake.py) on the extracted core: the four cores' differential voltages lie on top of each other, the start-up overshoot decays under the amplitude loop, and READY rises at 11 ns, 9.7 ns after EN.

![Drawn core](doc/tutqo_core.png)

The drawn core (doc/tutqo_core.png, made by `make layout-plot` from the built GDS) holds the eight npn13G2 and eight varactors, four cores at quarter turns about the centre. Its extraction carries 14.4 fF on each collector, inside the 15 fF that the tuning plan reserves.

The phase-noise row is a Leeson estimate from .noise of one core transistor and the tank Q of the powered-down macro, since ngspice has no periodic noise analysis.

## Benches

| Bench | Analysis | Figures | Rows |
|---|---|---|---|
| wake | transient of the whole macro from power-down, band 0, VTUNE 0.9 V, seeded noise, EN falling at the end | wake_ns, ready_ratio, phase_deg, vce_max_v, idd_ma, envelope, loop_error_pct | main_typical, main, wake_time, ready_early, vce_peak, idd_active |
| lock | transient from power-down, band 3, VTUNE 0.2 V, unequal kick with core 3 anti-phase once the tails settle, 10 mismatch samples | phase_deg, amp_ratio, ready_ratio, tail_kick_ma_1 to _4, envelope, loop_error_pct | lock_phase, lock_start, lock_ready |
| tune | AC of the powered-down macro per band, then eight transients (bands 0 to 3, VTUNE 0.2 and 0.9 V) | q_band_0 to _3, fmin_ghz, fmax_ghz, overlap_mhz, out_vpp | tune_low, tune_high, tune_overlap, out_swing |
| loop | transient of the settled macro, IBIAS stepped by 10% | overshoot_pct | loop_stability |
| pd | transient in power-down, clock running | idd_ua | pd_current |
| bias | transient of the bias with cores, coil, detector and the real sequencer | start_ns, tail_max_ma_1 to _4 | bias_start |
| mode | AC of the powered-down macro, in-phase drive at the four ports | mode1_ghz, spread_deg | mode_phase |
| coil | AC of the coil model in each mode pattern | l1_ph, q1, l3_ph, q3, l4_ph, q4 | coil_l1 to coil_q4 |
| pn | .noise of a core transistor and the tank Q | pn_1mhz_dbchz (estimate) | phase_noise (stretch) |
| seq | Icarus bench and reset test of the sequencer | failures, reset_unknowns | seq_bench, seq_reset |
| core | .op and AC of the extracted core with the tank, coil and bias, band 3, VTUNE 0.2 V, tails at their start-up maximum | start_margin, start_tail_ma | core_start |

Runs too long for CI are make targets whose records, failures included, are committed in doc/: `make lock-sweep` (50 seeds at each temperature end, doc/lock_sweep.rst), `make crossings` (each block's short benches at the crossed corners, doc/crossings.rst) and `make modes` (mode changes and bad inputs, doc/modes.rst). A record that is not in doc/ has not been run on this revision.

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

EN powers the bias, the detector and the comparator directly, and the NMOS bias line stays at its operating point in power-down, held by IBIAS. The sequencer resynchronizes EN on its gated clock and holds charge high for three cycles after that. Fast charge drives the tail gate line to the start-up maximum, which a replica of one core half sets at about 6.1 mA a tail at every corner, and it ends as soon as the detector first sees half of Vref or when charge falls. An integrating amplitude loop then holds the detector output one Vref (about 0.2 V) above its matched reference, and the comparator trips at ten twelfths of Vref. Once READY is synchronized, the sequencer enables the buffer.

## Use

The tools needed are ngspice 45, Yosys with read_slang, Tcl 8.6, GNU make, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

    make all                               # sequencer netlist, drawn core and its extraction
    make wake                              # the whole macro wakes from power-down at the typical corner
    make sim BENCH=lock CORNER=slow        # any bench at any corner
    make test                              # the project's own tests

`make signoff` runs the sign-off of the macro, `make results` rewrites the tables above from the last sign-off, and `.ci/run` does what CI does on a clean clone. The tools needed are also Magic, Netgen, KLayout with the kit's PCells, and Icarus Verilog.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and the top level tutqo.spice |
| rtl/, syn/ | the sequencer and its Yosys script, which writes build/tutqo_seq.spice |
| layout/ | the Magic script of the drawn core, the npn13G2 PCell script and the finger merge of its extraction |
| benches/ | ngspice testbenches, the shared stimulus, the next-stage load and the mode-change benches |
| meas/ | waveform measurements in Tcl, run after the wake, lock, tune and mode-change benches |
| tests/ | tests of the measurements and the finger merge, their cases, and the planted faults |
| signoff/ | the sign-off configurations of the macro and the drawn core, the locked limits and the pending list |
| runs/ | the configurations of the records too long for CI, with the text of each record |
| doc/ | the design review table, the design failures, the records and the scripts that write the tables and plots |

## References

- A Low-Phase-Noise and Area-Efficient Quad-Core VCO Based on Stacked Two-Port Inductors, IEEE Access, 2024. Section IV and Table 3 give the coil's modes that the coil model reproduces.
- A Novel 65 nm Active-Inductor-Based VCO with Improved Q-Factor for 24 GHz Automotive Radar Applications, Sensors, 2022. Section 4 gives the figures of merit.
