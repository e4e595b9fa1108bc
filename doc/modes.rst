Mode changes
============

Each bench changes one input of the whole macro at a time, at the typical
and slow corners, and a row beside each figure states the expected
behaviour. Enable drops at 5 ns, inside fast charge, and rises again at
7 ns: READY stays low until the second wake-up and then rises within 20 ns.
Enable also drops for 5 ns in RUN, from 16 to 21 ns, and that run is read
20 ns after the second rise: READY stays low while enable is low and rises
once within 20 ns, and the detector ends within 5% of Vref, moving by less
than 1% of it a nanosecond.
The supply steps from 1.2 to 1.08 V at 18 ns, once the buffer is on: READY
stays high and the cores stay in phase (the frequency step is printed as
pushing_mhz). Pure mode-3 (+ + - -) and mode-4 (+ - - +) kicks in band 3
give way to mode 1. With IBIAS missing READY stays low and the supply
current stays within the 10 uA of power-down. With the clock stopped and
enable high, charge stays high and READY and buf_en stay low.
Every run uses the drawn core as extracted, with the other blocks as
schematics; signoff labels such figures as schematic.

The figures below come from ``make modes`` at commit 261274e, on the schematic netlist, as signoff sim left them in modes/spec.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - READY while enable drops during charge and until it rises again
     - at most 0.1
     - 0.00024928
     - V
     - typical
     - 0.0001838
     - 0.00024928
     - met on the schematic
   * - second enable to READY
     - at most 20
     - 10.498
     - ns
     - slow
     - 9.9189
     - 10.498
     - met on the schematic
   * - phase spread after the second wake-up
     - at most 10
     - 7.0177e-06
     - deg
     - slow
     - 6.9229e-06
     - 7.0177e-06
     - met on the schematic
   * - READY while enable is low in RUN
     - at most 0.1
     - 0.00080756
     - V
     - slow
     - 0.00040578
     - 0.00080756
     - met on the schematic
   * - second enable to READY, enable dropped in RUN
     - at most 20
     - 9.8816
     - ns
     - slow
     - 9.6297
     - 9.8816
     - met on the schematic
   * - READY rises after the second enable
     - at most 1
     - 1
     - --
     - typical
     - 1
     - 1
     - met on the schematic
   * - phase spread 20 ns after the second enable
     - at most 10
     - 7.025e-06
     - deg
     - slow
     - 6.9413e-06
     - 7.025e-06
     - met on the schematic
   * - detector against Vref 20 ns after the second enable
     - at least -5, at most 5
     - 8.633
     - %
     - typical
     - 7.9318
     - 8.633
     - missed on the schematic
   * - detector movement 20 ns after the second enable, share of Vref a nanosecond
     - at most 1
     - 1.6168
     - %/ns
     - slow
     - 1.191
     - 1.6168
     - missed on the schematic
   * - READY after the supply steps from 1.2 to 1.08 V in RUN
     - at least 0.8
     - 1.0794
     - V
     - typical vdd=1.2
     - 1.0794
     - 1.0795
     - met on the schematic
   * - phase spread after the supply step
     - at most 10
     - 7.0261e-06
     - deg
     - slow vdd=1.2
     - 6.9431e-06
     - 7.0261e-06
     - met on the schematic
   * - phase spread after a pure mode-3 start
     - at most 10
     - 5.7359e-06
     - deg
     - slow
     - 5.6267e-06
     - 5.7359e-06
     - met on the schematic
   * - smallest core amplitude over the largest after a pure mode-3 start
     - at least 0.8
     - 1
     - --
     - typical
     - 1
     - 1
     - met on the schematic
   * - phase spread after a pure mode-4 start
     - at most 10
     - 5.7222e-06
     - deg
     - slow
     - 5.6597e-06
     - 5.7222e-06
     - met on the schematic
   * - smallest core amplitude over the largest after a pure mode-4 start
     - at least 0.8
     - 1
     - --
     - typical
     - 1
     - 1
     - met on the schematic
   * - READY with enable high and no bias current
     - at most 0.1
     - --
     - V
     - --
     - --
     - --
     - not measured
   * - supply current with enable high and no bias current
     - at most 10
     - --
     - uA
     - --
     - --
     - --
     - not measured
   * - READY with enable high and the clock stopped
     - at most 0.1
     - 7.6338e-05
     - V
     - typical
     - 5.0988e-05
     - 7.6338e-05
     - met on the schematic
   * - buf_en with enable high and the clock stopped
     - at most 0.1
     - 5.2341e-05
     - V
     - typical
     - 2.1463e-05
     - 5.2341e-05
     - met on the schematic

Runs with no figure
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Reason
   * - no_ibias
     - slow
     - ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more
   * - row
     - no_ibias_ready, not measured
     - 1 of 2 runs gave no value: at slow, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more
   * - row
     - no_ibias_current, not measured
     - 1 of 2 runs gave no value: at slow, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more

Every run
---------

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Value
   * - en_drop_phase
     - typical
     - 6.92288e-06
   * - en_drop_phase
     - slow
     - 7.0177e-06
   * - en_drop_ready_low
     - typical
     - 0.0002492833
   * - en_drop_ready_low
     - slow
     - 0.0001838044
   * - en_drop_wake
     - typical
     - 9.91893
   * - en_drop_wake
     - slow
     - 10.4975
   * - en_rerun_drift
     - typical
     - 1.19096
   * - en_rerun_drift
     - slow
     - 1.61677
   * - en_rerun_loop
     - typical
     - 8.63298
   * - en_rerun_loop
     - slow
     - 7.93178
   * - en_rerun_phase
     - typical
     - 6.94128e-06
   * - en_rerun_phase
     - slow
     - 7.025e-06
   * - en_rerun_ready_low
     - typical
     - 0.0004057826
   * - en_rerun_ready_low
     - slow
     - 0.0008075614
   * - en_rerun_ready_once
     - typical
     - 1.0
   * - en_rerun_ready_once
     - slow
     - 1.0
   * - en_rerun_wake
     - typical
     - 9.62973
   * - en_rerun_wake
     - slow
     - 9.88155
   * - mode3_phase
     - typical
     - 5.62673e-06
   * - mode3_phase
     - slow
     - 5.73589e-06
   * - mode3_start
     - typical
     - 1.0
   * - mode3_start
     - slow
     - 1.0
   * - mode4_phase
     - typical
     - 5.65965e-06
   * - mode4_phase
     - slow
     - 5.72223e-06
   * - mode4_start
     - typical
     - 1.0
   * - mode4_start
     - slow
     - 1.0
   * - no_clock_buffer
     - typical
     - 5.234085e-05
   * - no_clock_buffer
     - slow
     - 2.146333e-05
   * - no_clock_ready
     - typical
     - 7.633793e-05
   * - no_clock_ready
     - slow
     - 5.098837e-05
   * - vdd_step_phase
     - typical vdd=1.2
     - 6.94315e-06
   * - vdd_step_phase
     - slow vdd=1.2
     - 7.02605e-06
   * - vdd_step_ready
     - typical vdd=1.2
     - 1.079441
   * - vdd_step_ready
     - slow vdd=1.2
     - 1.079507

