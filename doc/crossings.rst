Crossings
=========

Each block's short benches run once at the crossings that the
specification's ranges allow, beside the typical corner: slow and cold
(ss, 1.08 V, -40 C), fast and hot at low supply (ff, 1.08 V, 125 C), and the
passives against the transistors (ss with res, cap and hbt at bcs, 1.08 V,
125 C; ff with wcs, 1.32 V, -40 C). The rows hold the specification's
limits. The bias bench covers the tail bias, the pd bench the power-down
of every block, the tune bench the tank, the coil and the buffer, the
detector bench the detector and the comparator on a ramped tone, the core
bench the drawn cores' start margin, and the wake bench the whole macro
with the sequencer.
Every run uses the drawn core as extracted, with the other blocks as
schematics; signoff labels such figures as schematic.

The figures below come from ``make crossings`` at commit d609d35, on the schematic netlist, as signoff sim left them in crossings/spec.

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
   * - enable to every tail current within 5% of its final value
     - at most 5
     - 6.1623
     - ns
     - slow_cold
     - 2.9135
     - 6.1623
     - missed on the schematic
   * - supply current in power-down, clock running
     - at most 10
     - 7.8394
     - uA
     - fast_hot_low
     - 1.538
     - 7.8394
     - met on the schematic
   * - lowest frequency, band 3 at the lowest tuning voltage
     - at most 18.8
     - --
     - GHz
     - --
     - --
     - --
     - not measured
   * - highest frequency, band 0 at the highest tuning voltage
     - at least 19.45
     - --
     - GHz
     - --
     - --
     - --
     - not measured
   * - smallest overlap of adjacent coarse bands
     - at least 0
     - --
     - MHz
     - --
     - --
     - --
     - not measured
   * - differential output peak to peak into the next-stage load
     - at least 0.3
     - --
     - V
     - --
     - --
     - --
     - not measured
   * - largest phase difference between cores after wake-up
     - at most 10
     - --
     - deg
     - --
     - --
     - --
     - not measured
   * - enable to ready
     - at most 20
     - --
     - ns
     - --
     - --
     - --
     - not measured
   * - core amplitude when ready rises, as a share of its final value
     - at least 0.7
     - --
     - --
     - --
     - --
     - --
     - not measured
   * - peak collector-emitter voltage of every npn13G2
     - at most 1.5
     - --
     - V
     - --
     - --
     - --
     - not measured
   * - amplitude at which READY rises on a slow ramp, as a share of the final amplitude
     - at least 0.8, at most 0.95
     - 0.85373
     - --
     - fast_slow_passives
     - 0.85373
     - 0.89083
     - met on the schematic
   * - negative conductance of the extracted cores over the mode-1 tank loss at the start-up tail current, band 3
     - at least 1
     - 1.7301
     - --
     - slow_fast_passives
     - 1.7301
     - 3.0615
     - met on the schematic

Runs with no figure
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Reason
   * - tune
     - fast_slow_passives
     - the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.6202 V then 0.6015 V
   * - wake
     - fast_hot_low
     - ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.3775e-08, timestep = 1.875e-24: trouble with xdut.xanalog.xcore.xq1p:npn13g2_nx_vbic-instance q.xdut.xanalog.xcore.xq1p.qnpn13g2, tran simulation(s) aborted and 2 more
   * - row
     - tune_low, not measured
     - 1 of 5 runs gave no value: at fast_slow_passives, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.6202 V then 0.6015 V
   * - row
     - tune_high, not measured
     - 1 of 5 runs gave no value: at fast_slow_passives, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.6202 V then 0.6015 V
   * - row
     - tune_overlap, not measured
     - 1 of 5 runs gave no value: at fast_slow_passives, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.6202 V then 0.6015 V
   * - row
     - out_swing, not measured
     - 1 of 5 runs gave no value: at fast_slow_passives, the post of bench tune exited with 1: tune: wave: d1 has not settled, 0.6202 V then 0.6015 V
   * - row
     - main, not measured
     - 1 of 5 runs gave no value: at fast_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.3775e-08, timestep = 1.875e-24: trouble with xdut.xanalog.xcore.xq1p:npn13g2_nx_vbic-instance q.xdut.xanalog.xcore.xq1p.qnpn13g2, tran simulation(s) aborted and 2 more
   * - row
     - wake_time, not measured
     - 1 of 5 runs gave no value: at fast_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.3775e-08, timestep = 1.875e-24: trouble with xdut.xanalog.xcore.xq1p:npn13g2_nx_vbic-instance q.xdut.xanalog.xcore.xq1p.qnpn13g2, tran simulation(s) aborted and 2 more
   * - row
     - ready_early, not measured
     - 1 of 5 runs gave no value: at fast_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.3775e-08, timestep = 1.875e-24: trouble with xdut.xanalog.xcore.xq1p:npn13g2_nx_vbic-instance q.xdut.xanalog.xcore.xq1p.qnpn13g2, tran simulation(s) aborted and 2 more
   * - row
     - vce_peak, not measured
     - 1 of 5 runs gave no value: at fast_hot_low, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.3775e-08, timestep = 1.875e-24: trouble with xdut.xanalog.xcore.xq1p:npn13g2_nx_vbic-instance q.xdut.xanalog.xcore.xq1p.qnpn13g2, tran simulation(s) aborted and 2 more

Every run
---------

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Value
   * - bias_start
     - typical
     - 3.12306
   * - bias_start
     - slow_cold
     - 6.16234
   * - bias_start
     - fast_hot_low
     - 4.36133
   * - bias_start
     - slow_fast_passives
     - 4.89298
   * - bias_start
     - fast_slow_passives
     - 2.91355
   * - core_start
     - typical
     - 2.18003
   * - core_start
     - slow_cold
     - 2.23684
   * - core_start
     - fast_hot_low
     - 3.06155
   * - core_start
     - slow_fast_passives
     - 1.73014
   * - core_start
     - fast_slow_passives
     - 2.39833
   * - pd_current
     - typical
     - 1.96953
   * - pd_current
     - slow_cold
     - 1.53804
   * - pd_current
     - fast_hot_low
     - 7.83944
   * - pd_current
     - slow_fast_passives
     - 1.91075
   * - pd_current
     - fast_slow_passives
     - 2.68034
   * - trip_ratio
     - typical
     - 0.867583
   * - trip_ratio
     - slow_cold
     - 0.877992
   * - trip_ratio
     - fast_hot_low
     - 0.865541
   * - trip_ratio
     - slow_fast_passives
     - 0.89083
   * - trip_ratio
     - fast_slow_passives
     - 0.853727

