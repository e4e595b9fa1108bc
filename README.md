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

RESULTS_TABLE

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

EN powers the bias, the detector and the comparator directly. The sequencer resynchronizes EN on its gated clock and holds charge high for three cycles after that. While charge is high the error amplifier's output drives the tail gate line without the loop filter, so the tails reach their start-up level quickly. The amplitude loop then holds the detector output one Vref (about 0.22 V) above its matched reference, and the comparator trips at six sevenths of Vref. Once READY is synchronized, the sequencer enables the buffer.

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
