Mode changes
============

Each bench changes one input of the whole macro at a time, at the typical
and slow corners, and a row beside each figure states the expected
behaviour. Enable drops at 5 ns, inside fast charge, and rises again at
7 ns: READY stays low until the second wake-up and then rises within 20 ns.
The supply steps from 1.2 to 1.08 V at 18 ns, once the buffer is on: READY
stays high and the cores stay in phase (the frequency step is printed as
pushing_mhz). Pure mode-3 (+ + - -) and mode-4 (+ - - +) kicks in band 3
give way to mode 1. With IBIAS missing READY stays low and the supply
current stays within the 10 uA of power-down. With the clock stopped and
enable high, charge stays high and READY and buf_en stay low.
Every run uses the drawn core as extracted, with the other blocks as
schematics; signoff labels such figures as schematic.

The figures below come from ``make modes`` at commit d609d35, on the schematic netlist, as signoff sim left them in modes/spec.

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
     - 0.00018531
     - 0.00024928
     - met on the schematic
   * - second enable to READY
     - at most 20
     - 10.617
     - ns
     - slow
     - 9.9409
     - 10.617
     - met on the schematic
   * - phase spread after the second wake-up
     - at most 10
     - 7.0132e-06
     - deg
     - typical
     - 6.8807e-06
     - 7.0132e-06
     - met on the schematic
   * - READY after the supply steps from 1.2 to 1.08 V in RUN
     - at least 0.8
     - --
     - V
     - --
     - --
     - --
     - not measured
   * - phase spread after the supply step
     - at most 10
     - --
     - deg
     - --
     - --
     - --
     - not measured
   * - phase spread after a pure mode-3 start
     - at most 10
     - --
     - deg
     - --
     - --
     - --
     - not measured
   * - smallest core amplitude over the largest after a pure mode-3 start
     - at least 0.8
     - --
     - --
     - --
     - --
     - --
     - not measured
   * - phase spread after a pure mode-4 start
     - at most 10
     - 5.6844e-06
     - deg
     - slow
     - 5.6719e-06
     - 5.6844e-06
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
     - 8.5768e-05
     - V
     - typical
     - 5.7586e-05
     - 8.5768e-05
     - met on the schematic
   * - buf_en with enable high and the clock stopped
     - at most 0.1
     - 5.867e-05
     - V
     - typical
     - 2.497e-05
     - 5.867e-05
     - met on the schematic

Runs with no figure
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Reason
   * - vdd_step
     - typical vdd=1.2
     - the post of bench vdd_step exited with 1: modes: wave: ready falls again at 2.0648904181195257e-8 before the end of the final window
   * - vdd_step
     - slow vdd=1.2
     - the post of bench vdd_step exited with 1: modes: wave: ready falls again at 2.074305023678905e-8 before the end of the final window
   * - mode3
     - slow
     - the post of bench mode3 exited with 1: modes: wave: buf_en rises at 2.3111724672897237e-8, less than 1 ns before the final window at 2.3e-8
   * - no_ibias
     - slow
     - ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more
   * - row
     - vdd_step_ready, not measured
     - 2 of 2 runs gave no value: at typical vdd=1.2, the post of bench vdd_step exited with 1: modes: wave: ready falls again at 2.0648904181195257e-8 before the end of the final window
   * - row
     - vdd_step_phase, not measured
     - 2 of 2 runs gave no value: at typical vdd=1.2, the post of bench vdd_step exited with 1: modes: wave: ready falls again at 2.0648904181195257e-8 before the end of the final window
   * - row
     - mode3_phase, not measured
     - 1 of 2 runs gave no value: at slow, the post of bench mode3 exited with 1: modes: wave: buf_en rises at 2.3111724672897237e-8, less than 1 ns before the final window at 2.3e-8
   * - row
     - mode3_start, not measured
     - 1 of 2 runs gave no value: at slow, the post of bench mode3 exited with 1: modes: wave: buf_en rises at 2.3111724672897237e-8, less than 1 ns before the final window at 2.3e-8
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
     - 7.01317e-06
   * - en_drop_phase
     - slow
     - 6.88067e-06
   * - en_drop_ready_low
     - typical
     - 0.0002492789
   * - en_drop_ready_low
     - slow
     - 0.0001853091
   * - en_drop_wake
     - typical
     - 9.94092
   * - en_drop_wake
     - slow
     - 10.6172
   * - mode4_phase
     - typical
     - 5.67193e-06
   * - mode4_phase
     - slow
     - 5.68436e-06
   * - mode4_start
     - typical
     - 1.0
   * - mode4_start
     - slow
     - 1.0
   * - no_clock_buffer
     - typical
     - 5.867003e-05
   * - no_clock_buffer
     - slow
     - 2.497038e-05
   * - no_clock_ready
     - typical
     - 8.576795e-05
   * - no_clock_ready
     - slow
     - 5.758552e-05

