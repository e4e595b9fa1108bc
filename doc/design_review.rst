Design review
=============

The design review of the plan found the faults below, each with a failing
case. The table keeps each finding with its severity, the fix as built, the
run or test that covers it, and what of that has run so far. Figures of
the plan's review (DR1 to DR11) are from schematic simulations of the first
cut; those of the first cut's review (DR12 to DR20) are from the CI
sign-off of commit 502150c, on the extracted core with the other blocks as
schematics, unless the row names another run. The review of the corners
and the model (DR22 to DR32) quotes the clean-clone CI sign-off of commit
c77dfcb (extracted core, the other blocks as schematics) unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Run so far
   * - DR1
     - READY threshold from IBIAS in rhigh against an amplitude set by the
       coil's Rp, so READY rose at 60 to 66% at fast, 125 C and never at
       slow, 125 C.
     - blocking
     - The tails are regulated so that det - dref equals Vref (20 uA in
       seven rppd units), and the comparator trips at the tap six units up.
       The proportional loop leaves an error of several tens of mV, which
       moves the trip point against the final amplitude.
     - rows ready_early and lock_ready; wake and lock at the passive
       corners crossed with each transistor corner, bands 0 and 3
     - In the sign-off, ready_early is met at typical and slow and gives no
       figure at fast, and lock_ready gives no figure. The crossed passive
       corners have not been run.
   * - DR2
     - The detector gives about 71% of the amplitude, so a threshold at 80%
       of the amplitude was never crossed.
     - blocking
     - Vref and the trip point are defined at the detector output.
     - a detector bench ramping a 19 GHz tone from 50 to 110% of the
       final amplitude at slow and fast, -40 and 125 C, printing the trip
       ratio
     - The detector bench (benches/detector.sp, row trip_ratio) ramps the
       tone through the detector, comparator and reference string. Its
       first runs found the comparator out of headroom at slow, 125 C (the
       failure note "Comparator out of headroom at slow, 125 C"); with the
       wider input pair and the 9/12 tap, runs
       outside the sign-off gave 0.860 to 0.885 at slow and fast, -40 and
       125 C, and 0.868 at typical.
   * - DR3
     - Loop gain budgeted at -40 C fell to 0.4 to 0.9 at slow, 125 C.
     - blocking
     - The error amplifier holds the tails at their start-up maximum until
       the amplitude arrives, about 4 mA at slow, -40 C and 13 mA at fast,
       125 C, set by a replica a quarter of a tail.
     - a printed loop-gain figure at slow, 125 C and fast, -40 C; lock rows
       at 125 C
     - The core bench prints the start margin (negative conductance of the
       extracted cores over the mode-1 tank loss at the start-up current,
       band 3) at every corner and both temperature ends in the core
       configuration's sign-off, 1.25 at slow, 125 C and up to 3.61
       elsewhere. The lock rows at slow, 125 C still give no figure,
       because in band 3 the start-up maximum does not reach the regulated
       amplitude.
   * - DR4
     - Mode 3 starts once the mode-1 gain passes about 1.3, and a
       (+, +, +, -) start puts energy into it.
     - blocking
     - 20 Ohm rppd ties join like terminals of stacked neighbours, and also
       of the two cores on each coil, which the (+, -, +, -) pattern needs.
       None carries current in mode 1.
     - each mode's net conductance at -40 C; lock runs from pure mode-3 and
       mode-4 patterns
     - The coil bench prints the port conductance of each pattern with the
       ties. The lock bench starts with core 3 anti-phase. Net conductance
       with the active cores and the pure-pattern starts are not run.
   * - DR5
     - The tail gate line needed 2 to 6 pC, which 0.5 mA could not deliver
       in 3 ns.
     - blocking
     - The amplifier's output mirror gives up to 2 mA into the line, and the
       loop filter is bypassed while charge is high. The line carries the
       four 480 um tails and the 1 pF filter capacitor, about 5 pF by gate
       area against the 6 pF budget; that figure is estimated, not
       simulated.
     - row bias_start at every corner with the real sequencer driving
       charge
     - bias_start runs in the sign-off and is unmet, 9.7 ns at slow.
   * - DR6
     - At slow, -40 C the conducting HBT saturated and clamped the
       amplitude under the threshold.
     - blocking
     - Vref of 0.133 V sets the regulated amplitude. The amplifier is
       proportional only, so the amplitude still moves with corner.
     - vce_min and amplitude printed by the wake bench at slow, -40 C
     - The wake bench prints vce_min_v and amp_v at every corner it runs.
   * - DR7
     - Bases fed from the coil feed stayed at VDD in power-down and passed
       the tail leakage.
     - blocking
     - The bases are fed from a switched source in tutqo_bias that sits at
       VSS in power-down.
     - row pd_current, with the base voltage printed
     - pd_current is met in the sign-off, 7.5 uA at fast, and the pd bench
       prints vbb_pd_mv.
   * - DR8
     - Initial tank voltages set at t = 0 decayed long before the tails
       conducted, and the sequencer had no reset.
     - major
     - The lock bench starts from power-down and kicks the ports at 6 ns
       with core 3 anti-phase. Its measurement refuses a run whose kick
       pattern is not there.
     - lock rows; the kick-pattern test of the measurement
     - Both run, the measurement test in the project's tests.
   * - DR9
     - The wake figures were taken after EN had fallen, so ready_early
       could not fail.
     - major
     - The final window is the nanosecond before EN falls. Only vce_max_v
       covers the whole run.
     - tests of the measurement on synthetic traces with known phase and
       with an early READY, which must fail
     - Both run in the project's tests, with a READY that falls again, which
       must also fail.
   * - DR10
     - A follower on a CML pair does not fit in 1.08 V.
     - major
     - The buffer pair is AC-coupled from equal taps and biased near VDD.
     - row out_swing at slow, -40 C, with the buffer and load operating
       points printed
     - out_swing is unmet at slow, where the cores in bands 1 to 3 have
       barely started by the end of the tune run. The wake bench prints the
       buffer's tail and output common mode and the load's tail.
   * - DR11
     - The bench table added to 103 CPU minutes, not 95.
     - minor
     - The table states about 105 minutes.
     - CI time on a clean clone
     - See the CI log of the landing.

Review of the first cut
-----------------------

The first cut ran whole in a sign-off and was read again, and the findings
below were added. The figures in the failing case are those of the first
cut's sign-off on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Run so far
   * - DR12
     - The proportional loop left det - dref at 205 mV against a Vref of
       133 mV at typical in band 0, so READY tripped near 0.6 of the final
       amplitude and met its invariant only behind the charge mask.
     - blocking
     - An integrating transconductor of 5 uA on det against vset charges the
       tail gate line, with a one-sided 50 uA sink above vset plus two string
       units against the start-up overshoot. Vref is twelve rppd units at
       100 uA (about 200 mV), and the comparator trips at nine units, where
       the detector ramp trips at 0.86 to 0.89 of the final amplitude.
     - det - dref against Vref (loop_error_pct) and the trip ratio printed
       by the wake and lock benches; rows ready_early and lock_ready
     - Superseded by the two cascaded loops (DR22 to DR32). In the CI run of
       c77dfcb the loop error in the wakes' final window is -0.58%
       (typical), -2.59% (slow) and +2.67% (fast, 125 C), READY rises once
       in every wake at 1.15, 1.10 and 1.06 of the final amplitude, and at
       slow, 125 C in band 3 the detector reaches Vref in nine of ten lock
       samples (READY at 1.008 to 1.030 of final).
   * - DR13
     - The start-up maximum came from a saturated replica: 4.3 mA at slow,
       -40 C against 12.7 mA at fast, 125 C.
     - blocking
     - A replica of one core half (npn13G2 with Nx = 1 on a 120 um tail on the
       gate line, its base fed like the cores') is sensed in rppd against
       50 uA in 34 times the resistance, and a sense pair clamps the line
       there, so the start-up maximum is about 6.1 mA a tail within 3% at
       every corner. That is short of 1.3 times the largest regulated
       current.
     - the start-up maximum of each tail printed by the bias bench; the
       start margin of the drawn core (row core_start); lock rows;
       vce_peak
     - Superseded by the band-switched maximum (DR22). In the CI run of
       c77dfcb the bias bench reads 3.62 mA (typical), 2.83 mA (slow) and
       4.84 mA (fast) a tail in band 0 at the end of charge; core_start
       read 1.652 to 4.842 at five of its six points, and the sixth
       (typical, 125 C) gave no operating point, which the core bench's
       shunt of 28344fb mends (design failures, "Core bench operating point
       with the quarter-size master").
   * - DR14
     - A fixed start-up current held until charge falls overshot cold and
       hot, and the loop was too slow to catch the envelope.
     - blocking
     - Fast charge drives the line in two parts, about 2 mA while the replica
       is far below its maximum and then three times the remaining
       difference either way, and it ends when the detector first sees half
       of Vref (latched) or when charge falls. After charge the integrator
       cannot charge the line past the replica's maximum. The start-up
       envelope still overshoots about three times the regulated amplitude
       in band 0.
     - the peak-over-final envelope printed by the wake and lock benches;
       wake at fast, 1.32 V, -40 C, band 0 (vce_peak) and lock at slow,
       1.08 V, 125 C, band 3
     - Superseded by the limit and the loops (DR22, DR23). In the CI run of
       c77dfcb the envelope is 1.213 (typical), 1.239 (slow, -40 C), 1.138
       (fast, 125 C), 1.405 (fast, 27 C) and 1.574 (fast, -40 C), READY
       rises once in every wake, and ngspice runs every wake through.
   * - DR15
     - The bias lines rebuilt from their rails at every enable, 9.7 ns at
       slow, -40 C against 5 ns.
     - major
     - vbn is never switched and IBIAS holds it in power-down; every mirror
       that hangs on it (bias, detector, comparator, buffer) has its drain
       switched. The PMOS line has a keeper of about 0.5 uA.
     - row bias_start at every corner; row pd_current
     - bias_start 3.12 ns at typical, 4.86 ns at fast and 6.14 ns at slow (unmet); pd_current 8.66 uA at fast, 125 C.
   * - DR16
     - In band 3 the bank switches dropped the tank Q from 23 to about 15,
       and the cores barely started at slow.
     - major
     - Each bank unit is a pair of 270 fF cap_cmim with a 768 um switch
       between them, a switched-branch Q of 42 at slow, 125 C and 67 at
       fast, 125 C. Bit 0 is one unit and bit 1 two repeated units.
     - the tank Q of each band printed by the tune bench (q_band_0 to
       q_band_3); rows out_swing and tune
     - q_band_0 to q_band_3 of 17.3 to 14.4 at slow, 125 C, where the coil alone limits the tank to about 17.5.
   * - DR17
     - The tuning missed both ends, 18.816 GHz at fast, -40 C and
       19.33 GHz at slow, 125 C, with no allowance for the drawn core.
     - major
     - The fixed capacitor fell to about 0.44 pF and the bands were
       re-centred on the extracted core, which carries 14.4 fF on each
       collector against the 15 fF reserved for it.
     - rows tune_low, tune_high and tune_overlap on the extracted core
     - In the sign-off of CI four of the six tune runs settle, with 17.06 to 17.92 GHz at the low end, at least 19.477 GHz at the high end and at least 79.7 MHz of overlap; fast, -40 C does not settle in 18 ns and fast, 125 C stops in the bias replica.
   * - DR18
     - The wake bench's final window came before buf_en rose at slow, the
       lock kick came before the tails were up, and the tune bench measured
       before the amplitude had settled.
     - major
     - The wake and lock measurements refuse a final window unless buf_en
       has been high for 1 ns before it; the lock measurement refuses a kick
       while a tail current still moves by more than 5% and prints each
       tail's current at the kick; the tune measurement refuses a point
       whose amplitude moved by more than 3% over its last nanosecond.
     - tests of the measurements with a late buf_en, a kick on rising
       tails and a growing amplitude, each of which must fail
     - All three run in the project's tests.
   * - DR19
     - CI took 29 minutes on eight cores before the drawn core was added,
       and the coil-port fault reran a 28 ns wake.
     - major
     - The drawn core is simulated with the fingers of each varactor merged,
       which keeps every transient at the schematic's speed; the coil-port
       fault moved to the mode bench (an AC run of the powered-down macro,
       row mode_phase); wake and lock take their run length as a
       parameter.
     - CI time on a clean clone
     - The CI run of commit 572e5d3, which added the model, curves and flow
       benches and the bank fault, took 31 minutes 34 seconds on eight cores
       (225 CPU minutes), over the 30-minute aim; the landing of 2aa7fc6
       took 32 minutes and that of 502150c 36 minutes. The lock and loop
       benches now run on the trapezoidal method, which cut them by about a
       sixth and a quarter. The last run to finish is the wake at fast,
       -40 C for vce_peak (9.4 minutes), which the sign-off queues after the
       lock rows, 21 minutes in; the tune bench still takes 15 to 19 minutes
       a run. A clean-clone run of .ci/run on 22285a6 took 40 minutes 4 seconds:
       the tune bench at fast, -40 C now gets through its operating point
       and takes about 37 minutes alone, and the lock and loop benches run
       longer (23.5 and 42 ns).
   * - DR20
     - A 10% supply step in RUN moved the frequency by 155 MHz at
       typical.
     - minor
     - Stated as supply pushing; no specification row.
     - the mode-change bench vdd_step, which prints pushing_mhz
     - make modes ran (the Mode changes record). The vdd_step decks printed
       -87 MHz of pushing at typical and +29 MHz at slow for the 120 mV step,
       but both runs are void: the amplitude collapses from 0.64 to 0.13 V
       within 2 ns of the step and READY falls at 20.6 ns, because the base
       line follows VDD and the slow loop cannot restore the tail current.
   * - DR21
     - The tune bench reads its frequencies at the end of an 18 ns run that
       starts with EN high in the operating point: the core amplitude there
       is 1.35 V differential at fast, 125 C and 0.30 V at typical, -40 C,
       against 0.6 to 0.7 V once the loop regulates, and band 1 at
       VTUNE 0.2 V reads 19.24 GHz at fast where a start-up from power-down
       reads 19.66 GHz (runs outside CI named in the design failures).
     - major
     - Not fixed in the tune bench, whose settling test would refuse a run
       that starts from power-down while the loop is this slow. The model's
       curves bench gives the tuning range at the amplitude where the
       detector reaches its reference (rows model_low, model_high and
       model_overlap), and the model bench holds the model to the
       transistors within 0.5%.
     - rows model_freq, model_low, model_high, model_overlap
     - In the CI run of 572e5d3 the model was within 0.017% (typical) to
       0.219% (fast) of the transistors, and its band overlap read 203 MHz at
       typical, 200 MHz at slow and -17 MHz at fast, where the tune bench
       read 86 MHz; see "Tune bench away from the regulated amplitude" in
       the design failures.
   * - DR22
     - A single start-up maximum cannot be both at least 1.3 times the
       largest regulated current and bound the envelope: the regulated
       current runs from about 3 mA (typical, band 0) to 7.8 mA (slow,
       125 C, band 3). The built 4.4 mA left band 3 at slow, 125 C at
       0.42 V differential with READY never rising.
     - blocking
     - Built as two bounds. The start-up maximum is a band-switched set of
       copies of a PMOS line that follows temperature (DR38), and a limit
       from the detector at 16/12 of Vref steals from the steering tails
       at once, with a 60 uA dead zone so that it takes nothing at the
       regulated amplitude.
     - lock rows at slow, 125 C; tail current at the envelope peak
       (tail_peak_ma) and peak over final (envelope) printed by the wake
       and lock benches
     - At slow, 125 C in band 3 nine of ten lock samples read at most
       0.50 deg, amplitude ratio at least 0.992 and READY once; sample 8 is
       refused (the detector moves 1.03% of Vref a nanosecond). Envelope
       1.213 at typical, 1.239 at slow, -40 C, 1.138 at fast, 125 C, 1.405
       at fast, 27 C and 1.574 at fast, -40 C, over the 1.5 bound there. At
       slow, -40 C in band 3 the maximum is about 1.7 times the regulated
       current and the lock samples ring (row lock_phase in pending).
   * - DR23
     - At fast, -40 C the loop pulled a 2.18 times envelope down to 0.68 of
       its final value, and READY rose at 10.8 ns and fell at 14.2 ns.
     - blocking
     - The amplitude loop acts on the light integrator node vi (0.75 pF
       with a 1 kOhm zero) through a steering pair, and the tail line
       follows an inner loop. The wake and lock benches print the lowest
       envelope after READY first rises and the number of READY rises.
     - wake at fast, -40 C; loop_stability
     - At fast, -40 C READY rises once at 9.51 ns; the envelope is 1.574
       and its lowest point after READY 0.892 of final, and the loop rings
       by about 5% with a period near 8 ns before the final window, where
       the detector moves 0.03% of Vref a nanosecond. loop_stability is
       pending (the step is refused at typical and fast, 23.9% overshoot
       at slow).
   * - DR24
     - The wake at fast, 1.32 V, 125 C stopped with "timestep too small" at
       11.4 ns under the project's options.
     - major
     - abstol=1e-10 in the [spice] options of every configuration, after a
       typical wake and lock agreed within 0.3% before and after it (design
       failures, "Absolute current tolerance against the typical
       figures").
     - main, wake_time, ready_early, vce_peak at fast
     - The typical pairs ran outside CI; the fast corner runs first in the
       CI of this revision.
   * - DR25
     - At ff, -40 C the powered-down operating point failed, so the wake's
       .noise and the tune bench's powered-down AC runs gave nothing.
     - major
     - A 100 GOhm shunt (rshunt=1e11) is set only around the wake's .noise
       and the tune bench's powered-down AC runs; the reset before each
       transient restores the project's options.
     - tune rows, out_swing and vce_peak at fast, -40 C
     - Outside CI: the wake's noise at fast, -40 C now computes (47.3 uV)
       and noise and tank Q at the other corners are unchanged to the
       printed digits.
   * - DR26
     - A supply step from 1.2 to 1.08 V in RUN collapsed the amplitude and
       READY fell: the string dipped, the fast sink pulled the gate line
       down 62 mV, and the 5 uA integrator had not restored it 8 ns later.
     - major
     - Built: an inner loop (the master at a quarter of a tail, whose
       drain follows the tails' averaged drain) holds the tail current,
       the bases stay at VDD, the reference taps are tied to dref by
       capacitors, and the limit reads only the detector against the
       string, which both follow the supply.
     - make modes (vdd_step)
     - Outside CI on f24db1c, typical wake with VDD stepped from 1.2 to
       1.08 V at 18 ns: READY stayed high and the detector recovered within
       2 ns. make modes (vdd_step) was not run on c77dfcb.
   * - DR27
     - The loop bench stepped IBIAS while the detector was still 22 to
       45 mV off, so overshoot_pct read -100.
     - major
     - The loop post (meas/loop.tcl) refuses a step unless the detector held
       within 2% of Vref for the 2 ns before it, prints how long it held
       (settled_before_step_ns), and has a test of an unsettled trace that
       must fail.
     - loop_stability at every corner
     - The step is refused at typical and fast (detector 3.4% and 3.9% over
       Vref at 30 ns); at slow the detector held within 2% for 14 ns and
       the overshoot reads 23.9%.
   * - DR28
     - With a bias that regulates band 3 at slow, 125 C, buf_en rose at
       21.1 ns, after the lock bench's window had opened.
     - minor
     - The lock bench runs to 23.5 ns, so its window opens a nanosecond
       after such a buf_en; the measurement refuses a later one. Its kick
       moved from 8.5 to 5.25 ns, since the faster bias started the cores
       at slow, -40 C before 8.5 ns.
     - lock rows at slow, 125 C
     - buf_en rises near 17.1 ns at slow, 125 C; the tails sit within 5% of
       their start-up maximum in the half nanosecond before the kick at
       every sample, and the cores are under a millivolt before it.
   * - DR29
     - At 7.8 mA a core the two-emitter npn13G2 runs past its
       high-injection knee (ikf 4.5 mA at Nx = 2).
     - major
     - Not built: the core is unchanged. The core bench prints the peak
       current an emitter (emitter_peak_ma), half a tail's current, since
       at the swing's peak one device takes the whole tail on its two
       emitters.
     - core bench at slow, 125 C, band 3
     - Outside CI on the revision that added this row: 2.0 mA an emitter
       at the 4.0 mA DC start-up maximum at slow, 125 C. The lock at slow,
       125 C now regulates near 8.1 mA a tail (tail_peak_ma), about 4 mA
       an emitter at the swing's peak, past the 3 mA of the model's range.
   * - DR30
     - The replica set the start-up maximum at DC, while the swing lifts the
       common emitter, so the tails carry more in oscillation than the
       replica says.
     - major
     - Built: the cascoded master at a quarter of a tail, whose replica
       cascode sits at the tails' averaged drain voltage, so the tails
       carry four times its current in triode as well; at an eighth the
       line took 2.3 ns after the boost to reach 95% at slow, -40 C. The
       wake and lock benches print the tail current at the envelope peak
       (tail_peak_ma).
     - tail current at the kick and at the envelope peak; bias_start
     - bias_start 3.00 ns (typical), 4.15 ns (slow) and 2.96 ns (fast); the
       bias bench reads 3.62, 2.83 and 4.84 mA a tail at the end of
       charge. tail_peak_ma 3.98 (typical), 3.08 (slow) and 5.34 mA (fast,
       125 C) in the wakes.
   * - DR31
     - With the trip at 9/12 of Vref READY falls between 0.86 and 0.91 of
       the final amplitude, while the detector law puts its static trip at
       about 0.78 at -40 C.
     - major
     - The detector bench adds a ramp of 0.025% of the final amplitude a
       nanosecond, from 0.86 to 1.01 of the amplitude where READY rose on
       the fine ramp, and stops it 10 ns after READY rises. The amplitude
       there over the fine ramp's final amplitude is the static trip, held
       at 0.80 or above by the row static_trip. The bias is unchanged.
     - static_trip at the slow and fast corners, -40 C and 125 C;
       trip_ratio; READY rises once in every wake and lock run
       (ready_rises). In the CI run of c77dfcb: static_trip 0.806 and
       0.8025 at slow and fast, -40 C and 0.817 and 0.811 at 125 C;
       trip_ratio 0.866, 0.866, 0.893 and 0.887. trip_ratio had read 0.9565
       at slow, -40 C in the run of 785e821, because the string's keeper
       current lifted dref to VDD in power-down and Vref came down over
       25 ns after enable; a dref keeper of about 0.8 uA holds it now
       (design failures, "Reference string lifted to VDD in power-down").
     - Runs of the detector bench with signoff sim on this revision,
       schematic: the static trip is 0.8030 (slow), 0.8023 (fast) and
       0.8026 (typical) at -40 C, and 0.8141, 0.8096 and 0.8120 at 125 C.
       At typical half the rate gave 0.8005 at -40 C and 0.8092 at
       125 C, 0.27% and 0.35% lower. At typical, -40 C the same bench with
       the slow ramp started at 0.70 of the final amplitude gave 0.8191,
       0.8112 and 0.8060 at 0.2, 0.1 and 0.05% a nanosecond. Each halving
       of the rate lowers the figure by about 0.64 of the halving before,
       so the trip on an endless ramp lies near 0.797 there. Each tenth of
       a unit of Vref/12 on the trip tap moves the static trip by about
       0.007.
   * - DR32
     - The integrator moves the 4.5 pF gate line at about 1 mV/ns, so the
       loop takes tens of nanoseconds to settle, and the wake's final
       window read a moving amplitude.
     - blocking
     - Built: the integrator node is light (0.75 pF) and its
       transconductors carry 60 uA (PMOS) and 60 uA (NMOS). The wake and
       lock measurements refuse a final window in which the detector moves
       by more than 1% of Vref a nanosecond.
     - wake, lock and loop benches; en_rerun in make modes
     - Loop error in the wakes' final window: -0.58% (typical), -2.59%
       (slow) and +2.67% (fast, 125 C), the detector moving 0.35, 0.34 and
       0.12% of Vref a nanosecond. In the loop bench the integrator still
       takes more than 20 ns to cross the steering's flat part after the
       start-up wind-down at typical and fast; the attempts at a faster
       loop are in the design failures ("Amplitude loop after the
       reference repair"). make modes was not run on c77dfcb.

Review of the amplitude loops
-----------------------------

The findings below come from the clean-clone sign-off of commit 07f1915,
whose bias has the two cascaded loops, and from probe runs outside it with
the bias block's nodes saved. They start at DR33. None of their fixes is built yet; the bias is that of
07f1915, and the runs named are schematic runs of the bias and detector
with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Run so far
   * - DR33
     - Vref reaches 1.45 times its final value 4 ns after enable at fast,
       125 C and 1.14 times at typical, and settles with a time constant
       near 2 ns, because the 0.5 pF capacitors from the string's taps to
       dref hang on about 2 kOhm.
     - major
     - Not built. A reference within 1% of its final value 3 ns after
       enable, with no capacitor charged away from its final value on a
       kilohm-class node.
     - vref_settle_ns from the bias bench; the wake's drift in the final
       window
     - The bias bench prints vref_settle_ns and vref_final_mv, with tests
       of the measurement; no row holds them yet. Runs of the bias bench
       with signoff sim on this revision read 7.20 ns (typical), 6.99 ns
       (slow) and 8.94 ns (fast), against the 3 ns that the fix asks for.
   * - DR34
     - In the lock at slow, -40 C, band 3, Vref moves from 188 to 240 mV
       as the detector swings, since the string's taps carry the gates of
       the transconductor and limit pairs.
     - major
     - Not built. The reference moves by under 1% while the detector
       swings from 0.5 to 1.6 Vref.
     - vref_move_pct from the detector bench
     - The detector bench prints vref_move_pct over its ramps, with tests
       of the measurement; no row holds it yet. Runs of the detector bench
       with signoff sim on this revision (schematic) read 1.39 and 4.04%
       at slow, -40 C and 125 C and 2.84 and 5.23% at fast, against 1%;
       most of it is Vref still settling from enable when the ramps
       start.
   * - DR35
     - At slow, 1.08 V, -40 C no input stage of the integrator or the
       limit has headroom with det between 0.27 and 0.6 V, so the band-3
       overshoot is not pulled down and the loop rings; all ten lock
       samples are refused for drift.
     - blocking
     - Not built. Four attempts at a comparison in current into nodes
       held by common-gate NMOS (design failures, "Amplitude error taken in
       current") cured the ringing at slow, -40 C but could not drive the
       steering pair's gate over its range, so the loop held the detector
       7 to 37% from Vref.
     - lock rows at slow, -40 C; headroom from saved nodes of the lock
     - Runs outside CI of the lock at slow, -40 C and the loop bench at
       typical, named in the design failures. Four more attempts put one
       PMOS pair on det and the reference divided to VSS (design failures,
       "Amplitude error compared on divided nodes"): the pair kept its
       headroom, but its null followed a copy current rather than the
       string and moved by 9% of Vref for 0.15 V of integrator travel.
       Two attempts then shifted det down through 24 string units against
       dref, with the string and the shift sinks on one cascoded line
       (design failures, "Amplitude error against dref with det shifted
       down"): the null stayed within 1.5% of Vref at seven corners in DC,
       but the line restarted in 4 to 9 ns after enable, so the lock post
       refused the start at slow, -40 C; with 1.5 pF and 2 kOhm the probe
       lock there settled within 5% of Vref by 17 ns.
   * - DR36
     - The steering pair's split is a tanh of the integrator node, slow at
       its edges and ringing in its middle, and a fixed-gain actuator
       spreads the crossover 2.5 to 3 times across corners.
     - blocking
     - Not built. A linear split of the start-up maximum that the
       integrator cannot wind past, a hold node near 0.3 ns, settling
       within 5% 8 ns after READY.
     - loop_stability at every corner; the re-enable case of make modes
     - The loop bench is refused at typical and fast in the CI run of
       c77dfcb (pending).
   * - DR37
     - The limit steals from the steering tails, several poles from the
       tail line, and its PMOS pair has no headroom at slow, -40 C.
     - major
     - Not built. A limit above about 1.15 Vref from a front end with
       headroom; the first peak bounded by the maximum.
     - envelope, peak over final, in every wake and lock
     - Printed by the wake and lock posts (envelope). A limit pair on
       divided nodes 15 mV apart at Vref, with a dead zone of half its
       tail, conducted at regulation and held the loop bench 2 to 7% over
       Vref at typical (design failures, "Amplitude error compared on
       divided nodes").
   * - DR38
     - In band 0 at VTUNE 0.2 V, slow, 125 C the tails sit at the band-0
       maximum and READY never rises.
     - blocking
     - Built for band and temperature, not VTUNE: the line follows rsil
       over rppd and rhigh, less a supply-referred current.
     - rows wake_time_hot, ready_early_hot and vce_peak_band3 (bench
       wake_band); make crossings (bench wake_low_tune)
     - wake_band, signoff sim on this bias: READY at 9.8 ns, slow, 125 C,
       band 0; peak VCE 1.33 V at fast, -40 C, band 3.
   * - DR39
     - A comparison in current needs four to five times Vref over its
       resistor of standing current, so 1% of mismatch moves det - dref by
       about 5% of Vref.
     - major
     - Not built. Held nodes near 0.17 to 0.2 V, standing devices sized
       for about 0.2% matching, the comparator's threshold from the same
       front end.
     - spread of det - dref and of the trip over the lock's ten samples
     - Attempt 3 of "Amplitude error taken in current" showed the null
       moving once the held nodes were lowered to 0.1 V.
   * - DR40
     - A front end that restarts at enable with one half a mirror deeper
       drives the integrator to one end for nanoseconds.
     - major
     - Not built.
     - saved integrator node over the first 5 ns after enable at slow,
       -40 C
     - Not built. Runs of a divided-node front end (design failures,
       "Amplitude error compared on divided nodes") showed its pair's
       tail, rising at enable, kicking the 8 kOhm divided det node to
       0.6 V for 2 ns while det sat at 0.28 V, which wound the integrator
       towards the cut end; opening the tail while charge was high removed
       the kick.
   * - DR41
     - The power-down current is 9.57 uA against 10 uA at fast, 125 C, and
       each 25 uA of switched sink leaks about 80 nA there.
     - major
     - Not built. New sinks are paid for elsewhere.
     - pd_current at fast
     - The pd bench with the 450 uA of sinks of attempt 1 (the
       transconductor halves removed) read 9.64 uA at fast, 125 C.
   * - DR42
     - charge reaches no device of the bias, so the fast charge runs while
       EN is high.
     - minor
     - Not built; charge only masks READY.
     - rows charge_on and charge_off
     - charge_off unmet: 26.3 uA with charge low at typical.
