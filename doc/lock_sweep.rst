Lock sweep
==========

Each sample starts the whole macro from power-down at the slow corner
(ss, res, cap and hbt at wcs, 1.08 V), in band 3 at VTUNE 0.2 V, and kicks
the four ports with unequal currents, core 3 anti-phase, once the tails sit
at their start-up maximum. Fifty fixed seeds of the kit's mismatch libraries
run at each temperature end. The rows are those of the lock in the
specification: phase spread at most 10 degrees, smallest over largest core
amplitude at least 0.8, and READY at no less than 0.70 of the final
amplitude. Failed samples are listed with their reason.
Every run uses the drawn core as extracted, with the other blocks as
schematics; signoff labels such figures as schematic.

The figures below come from ``make lock-sweep`` at commit d609d35, where no run gave a value, as signoff sim left them in lock-sweep/spec.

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
   * - largest phase difference between cores, start from unequal tank voltages
     - at most 10
     - --
     - deg
     - --
     - --
     - --
     - not measured
   * - smallest core amplitude over the largest, start from unequal tank voltages
     - at least 0.8
     - --
     - --
     - --
     - --
     - --
     - not measured
   * - core amplitude when ready rises, as a share of its final value, under mismatch
     - at least 0.7
     - --
     - --
     - --
     - --
     - --
     - not measured

Runs with no figure
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Reason
   * - lock
     - slow temp=-40.0 mismatch
     - 1 of 50 runs failed: the post of bench lock exited with 1: lock: wave: tail 1 still moves from 0.00327 to 0.00346 A in the half nanosecond before the kick
   * - lock
     - slow temp=125.0 mismatch
     - 50 of 50 runs failed: the post of bench lock exited with 1: lock: wave: no rise crossing of 0.54 after 1.4286769788628383e-9
   * - row
     - lock_phase, not measured
     - 51 of 100 runs gave no value: at slow temp=-40.0 sample 14, the post of bench lock exited with 1: lock: wave: tail 1 still moves from 0.00327 to 0.00346 A in the half nanosecond before the kick
   * - row
     - lock_start, not measured
     - 51 of 100 runs gave no value: at slow temp=-40.0 sample 14, the post of bench lock exited with 1: lock: wave: tail 1 still moves from 0.00327 to 0.00346 A in the half nanosecond before the kick
   * - row
     - lock_ready, not measured
     - 51 of 100 runs gave no value: at slow temp=-40.0 sample 14, the post of bench lock exited with 1: lock: wave: tail 1 still moves from 0.00327 to 0.00346 A in the half nanosecond before the kick

Every run
---------

.. list-table::
   :header-rows: 1

   * - Run

