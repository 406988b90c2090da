=============
Design review
=============

1. Review of the plan
=====================

Before any circuit was designed, the plan was read by reviewers who had no
part in it and were given only the requirements and the plan. They worked
concrete cases by hand at the worst corner and reported only faults that they
could show. No circuit was simulated in the review. Every fault was fixed in
the plan, and no limit of the product specification was eased.

Each fault needs a test or run that would fail if it came back. Where the part
that carries a fix is not built yet, the row says so and names the test that
will cover it.

1.1 Findings
------------

The findings of the design review of the plan are listed in the table below.
T is the reference period and D the reference duty cycle.

.. list-table::
   :header-rows: 1
   :widths: 5 32 11 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - At ss and 667 MHz with D from 50 to 70%, a band between 1.5T and 2T
       reads short because tap 12 is high again after (2 - D)T. The binary
       search keeps band 6 and the loop locks at 2T, so ten periods give 30
       output edges instead of 60.
     - Blocks lock
     - The line reads short only for an all-zero word or for a single run of
       ones that ends at tap 12. The search runs upward from band 0, so no
       probe is longer than 1.23T.
     - Logic bench cases ``duty_30``, ``duty_50`` and ``duty_70`` with bands
       3 to 7 between 1.52T and 1.97T (``logic_bench`` row). A short rule
       that reads tap 12 alone fails two of them. The ``output_count`` row
       of the lock bench.
   * - R2
     - The up and dn pulses overlap for the whole reset path, 60 to 110 ps
       with kit flip-flops rather than 30 ps. A 5% pump mismatch then gives
       4.5 to 5.5 ps of static error at ss, and a plain current source drifts
       by 6 to 10% near ``vhi``.
     - Fails static phase error
     - A replica pump servoes the up current to the down current within 1.5%
       over the control window. The error budget uses the overlap that the
       PFD bench measures at each corner.
     - Pump bench (up to down mismatch at ``vlo``, mid-window and ``vhi``) and
       PFD bench (overlap), with the ``static_phase_error`` row.
   * - R3
     - The PFD ref input sees the 15 ps receiver edge while fb sees a 100 ps
       starved ramp. Their clock-to-Q delays differ by about 8.5 ps, and
       stage 1 driven by a sharp edge moves by about 9 ps.
     - Fails static phase error, degrades spacing
     - A replica stage 0 after the receiver drives both the line and the PFD
       ref input. Taps 0 and 12 carry identical loads.
     - Line bench (stage 0 delay against stage 12 delay) and lock bench
       (error from tap 0 to tap 12, ``static_phase_error`` row).
   * - R4
     - With the pump dead or ``vctrl`` stuck at ``vhi``, a line of 0.89T
       gives the same tap word as a locked line. Lock is asserted, and a
       reference below the range never reaches ``cal_fail``.
     - Breaks lock detection
     - A replica stage 13 is sampled as well. Lock requires ``q11`` = 1 and
       ``q13`` = 0, which bounds the line to 12T/13 to 12T/11.
     - Logic bench cases ``stuck_pump``, ``stuck_vhi``,
       ``unreachable_slow``, ``beyond_360`` and ``drift`` (``logic_bench``
       row), and the planted fault ``lock_ignores_q13``, which makes three of
       them fail.
   * - R5
     - Trips set at exactly 45%, 55% and 10 ps sit on the outer limits of the
       monitor rows. Comparator offset or replica mismatch puts about half
       of the parts outside.
     - Fails monitor rows
     - Ratiometric taps at 46% and 54% with a 40-fin comparator pair. The
       8 ps spacing offset is a fixed share of the replica load, and the
       arbiter is symmetric. Section 2 shows that this fix is incomplete.
     - Duty: the monitor bench at every corner and both wire scales
       (``duty_monitor_low``, ``duty_monitor_high``), with each of the 20
       seeds' comparator offsets mapped to a trip and the whole chain run
       with edges 0.25% inside and outside each trip at seed 1 (datasheet
       section 6.11). Spacing: ``bench/spacemon.py`` by hand only, where the
       ``spacing_monitor`` row is missed (design failure 80) and listed as
       pending.
   * - R6
     - At 0.2 mW for the line, the starving devices run at a gm/I of 10/V
       and the switches cross the ramp at 5.6 mV/ps. A stage then has about
       3.8 ps sigma, which gives 4 ps rms spacing and a -19 dBc spur.
     - Fails spacing and spur
     - A gm/I of 5/V or less with about 100 fins for each starving device and
       switch, counting every device on the ramp. The line takes about
       2.4 mW.
     - Mismatch bench, 20 fixed seeds with ``delvtrand`` on every FinFET of
       the project's cells, for the ``phase_spacing`` and ``spur`` rows at
       every corner and both wire scales in the sign-off run (datasheet
       section 6.6). The spur row is met at every corner. The spacing row is
       missed at tt and ff (2.03 and 2.40 ps), with 2.5 ps of static
       error in ph0 to ph1. With the starving devices' offsets held at zero
       in a copy, the figure at ff fell from 2.23 to 1.44 ps over 8 seeds,
       so they carry about 79% of the random part. The starving devices
       carry 48 and 80 fins where the fix asks for about 100. A longer gate
       at twice the fins (two attempts) raised gm/I and did not help. Twice
       the current and load of each stage (attempt 3, in a copy) gave 1.77
       ps at tt and 2.01 ps at ff over 20 seeds. By their mirror ratios its
       doubled bias copies would take the supply with the reference stopped
       past its row (not run), so it is not taken. The row stays open.
   * - R7
     - Systematic skews of 7 ps, 1.5 ps of shared-path mismatch at the worst
       of 20 samples and the static error add to more than 7.5 ps, which
       gives 46.5% duty.
     - Degrades duty
     - Systematic skews are cut to 5 ps, and 1.5 ps is kept for shared-path
       mismatch.
     - Mismatch bench, duty of every seed for the ``duty_cycle`` row at
       every corner and both wire scales in the sign-off run. Every seed
       meets the row, 49.06 to 51.57% over the corners and wire scales.
   * - R8
     - The loop is sampled. At ff a gain g of 0.294 already gives 37 MHz,
       and T0/T with a weak degeneration adds 10%, which gives 42 MHz.
     - Fails bandwidth at ff
     - A regulated V-to-I, T0/T held to 5% and the centre set at 17 MHz with
       the sampled-loop formula.
     - Model bench, bandwidth at both ends of the selected band at every
       corner (``loop_bandwidth`` row). The row is missed at ss and ff and
       stays open. At 667 MHz it allows a gain of 0.090 to 0.311 a cycle at
       both band ends (3.46:1). The pump current follows R and ``C_lf``
       (2.5:1 from ss to ff) and the gain follows the band's delay span
       (1.5:1), so even the plan's ideal V-to-I gives 3.5:1, and the
       V-to-I floor at ss sits inside the window. A pump bias with a
       device-strength sink met the row at the three corners but not at
       the crossings and was not taken. A switched-capacitor pump
       reference clocked by the reference, with a low-threshold V-to-I
       pair, met the row in the model at the three corners and the two
       crossings (12.2 to 29.3 MHz), but its reference needs up to 70 ns to
       settle and gives no current without a clock, so the benches that
       hold the pump would need a clocked lead-in past their time limits.
       It was not taken, and the row waits until the rest of the
       specification is built.
   * - R9
     - At 0.665 V, ``V0`` moves by about +85 mV at ss and -40 C and by about
       -110 mV at ff and 125 C. A control window fixed in volts loses 667 MHz
       at the first crossing and 400 MHz at the second.
     - Blocks lock at the crossings
     - The V-to-I is regulated, so the master current is vctrl / R with no
       threshold term. The window is taken from a resistor string across
       the supply, so it is fixed in current as a share of vdd / R, and the
       slowest band reaches 4.9 ns at typical.
     - Line bench, which reads ``vlo`` and ``vhi`` from the bias block at
       each corner (``fref_min`` and ``fref_max`` rows), and the crossing run
       (``make crossings``), which holds the line, model and block benches
       at seven crossings of the ranges. The range rows are met there, but
       the band overlap fails with fast devices at 125 C (9.48% at 0.665 V,
       2.95% at 0.735 V, and a gap that holds 667 MHz with slow passives),
       because the V-to-I's error amplifier cannot turn the master down to
       ``vlo / R``. It is open.
   * - R10
     - The run-time table of the plan adds up to 306 CPU-minutes (38 minutes
       on 8 cores), and the mismatch bench as planned takes about 50 minutes
       a run.
     - Misses the CI aim
     - One transient for each seed, with the line-length error scaled out.
       Lock runs stop on a settling criterion and are started first.
     - Lock bench, which records its CPU time at each corner, and the
       mismatch bench, which plays one pass of each seed from the nominal
       line's kept state at the ``vctrl`` that its bias asks for, and a
       second pass at a corrected ``vctrl`` only where the line is still
       more than 5 ps off (4 to 7 of 20 seeds). The bench runs in CI at
       every corner and both wire scales and took 774 to 1112 CPU-seconds by
       its own figure in the sign-off run of commit f41c547, on a machine
       2.4 to 3.3 times as fast as the slowest seen, so about 31 to 61
       CPU-minutes there against 15.
       The CI time and CPU are recorded in the README.
   * - R11
     - In 1x mode with D below 50%, the 6-spacing windows leave the combiner
       node ``x`` floating twice a period. Above 50% the output phase moves
       with D.
     - Minor, 1x mode only
     - 1x is built from two 3-spacing windows in each half period, with
       separate enables.
     - Not covered in the cells of this release, because the 1x mode is not
       in them. The first design (design failure 78) ran 1x at D of 30 and
       70% in a whole-IP run in lock at tt by hand, with ``x`` never left
       undriven and the output duty at 50.26 and 49.34%.

2. Second review of the plan
============================

A later reading of the plan found three further faults, all in the
production-test monitor. Each rule is carried into the monitor's design, and
the coverage below names the runs. The table below lists them in the same form as
section 1.1.

.. list-table::
   :header-rows: 1
   :widths: 5 32 11 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - S1
     - The spacing offset is a fixed 6.4% of the replica stage load, so it
       scales with the stage delay. The trip is 8 ps at 667 MHz (125 ps
       stage) but 13.3 ps at 400 MHz (208 ps stage). It exceeds 10 ps below
       about 533 MHz, where a phase shifted by 12 ps passes.
     - Fails ``spacing_monitor`` at low reference frequency
     - A programmable offset with at least two settings chosen by reference
       frequency (about 6% and 4.5%). Both settings keep the trip within 6
       to 10 ps if the change-over is placed between 500 and 625 MHz. The
       spacing threshold is also run at 400 MHz.
     - ``bench/spacemon.py`` by hand at 400 and 667 MHz with offset codes
       00 and 11 (design failure 80). The spacing row is still missed there
       and listed as pending.
   * - S2
     - No planned run includes mismatch in the monitor thresholds. With
       40 fins a side the comparator pair has 4.7 mV sigma (14 mV at
       3 sigma), while 1% of duty is only 7 mV. The offset is then 2% of
       duty, so a 46% trip can move to 44%. The replica's 1.1 ps sigma moves
       the 8 ps spacing trip to 11.3 ps at 3 sigma.
     - Fails monitor rows in a share of parts
     - The monitor thresholds are run over the 20 mismatch seeds. The
       comparator gets about 170 fins a side, and the replica and arbiter are
       enlarged or trimmed.
     - Duty: the monitor bench runs the trips over the 20 seeds in the
       sign-off run, with 384 fins a side, since 170 left the worst high
       trip within 0.1% of the limit (design failure 79). Spacing: over 20
       seeds at tt by hand only, missed (design failure 80).
   * - S3
     - For duty D the two averages are D times VDD and (1 - D) times VDD. A
       divider between them gives aD + (1 - a)(1 - D) times VDD, which equals
       ``avg(clk_out)`` only at D = 50% for any a below 1. Both selections
       therefore trip at 50%, and a good part at 48% is flagged.
     - Fails ``duty_monitor_low`` and ``duty_monitor_high``
     - A new reference: ``clk_out`` and ``clk_outb`` are summed through
       equal resistors with a third resistor to ``vss`` (about 5.75 times
       the summing resistor) to give 0.46 of their sum. ``avg(clk_out)`` is
       compared with it for low duty and ``avg(clk_outb)`` for high duty,
       which trips at 46% and 54%. The sum is filtered on its own so that it
       does not load the two averages.
     - The duty detector uses this reference (23/50 of the sum for the low
       check, 6/13 for the high check, design failure 79), and the monitor
       bench's trips at 45.5 to 46.6% and 53.4 to 54.8% show that the two
       checks trip apart.

3. Review of the first closed loop
==================================

The first closed loop on transistors was read as netlists and waveforms, and
the lock at typical was run again with current probes in a copy of the pump.
Four faults were shown. The table below lists them in the same form as
section 1.1, with the coverage that the project now has.

.. list-table::
   :header-rows: 1
   :widths: 5 32 11 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - L1
     - At tt and 667 MHz the loop settles with tap 12 159 ps ahead of tap 0
       (193 ps at ss, 120 ps at ff). Each up pulse carries about 79 uA and
       each dn pulse 32 uA. The pump's dummy node sits 184 mV above
       ``vctrl`` and its local ``vbp`` 41 mV below its DC value before the
       PFD is enabled, and ``vbp`` moves only 4 mV in the next 57 ns. The up
       mirror is twice the down current by construction, a servo with a
       1-fin tail into 1.5 pF removes half, and the dummy buffer can only
       source.
     - Fails static phase error by 40x
     - Up and down sources matched by construction, so that the servo trims
       a few percent. A dummy-node buffer that sinks and sources, and a
       servo that settles within the bias-settle time at every corner.
     - Pump start-up bench (``pump_start_match``, ``pump_start_settle``),
       PFD and pump transfer bench (``pfd_pump_zero``) and the
       ``static_phase_error`` row of the lock bench. The lock bench also
       compares every pump and bias net at the DC point of the whole IP with
       the pump alone at the same ``vctrl`` and fails beyond 2 mV.
   * - L2
     - With the reference stopped every combiner window is closed and ``x``
       has no DC path. ``clk_out`` is undefined after a lost reference, the
       output buffer can draw crowbar current, and ngspice finds no
       operating point of the whole IP, so the lock run started from
       ``.ic`` values of a separate deck.
     - Product fault, no operating point
     - A transistor reference-activity detector (``refdet``) asserts
       ``ref_lost`` when no reference edge has come for several periods. It
       pulls ``x`` to a rail and clears the sequencer of the logic. The
       lock run starts from the DC operating point of the whole IP with the
       reference held.
     - Missing-reference bench at tt (``refloss_detect``,
       ``refloss_out_rail``, ``refloss_idd``). The transistor run of the
       lock bench starts from the DC point of the whole IP, and the bench
       fails if ``ref_lost`` is low there.
   * - L3
     - The PFD overlap is 112.6 ps at tt and up to 168 ps at ss, over the
       110 ps budget. Every picosecond of overlap turns pump mismatch into
       phase error.
     - Multiplies pump mismatch
     - A shorter reset path with no dead zone.
     - PFD bench (``pfd_overlap``) and the gain ratio of the transfer bench
       near zero skew (``pfd_dead_zone``), with the planted fault
       ``pfd_no_reset_delay``.
   * - L4
     - A lock run takes 25 to 38 CPU-minutes with gear, KLU and a 2 ps step,
       because trap or a larger step returns NaN. The whole CI run used
       338 CPU-minutes, about 170 minutes on a 2-core machine against the
       120-minute limit of CI.
     - CI past its aim, at risk on 2 cores
     - The phase-select dummies carry 1 fF, and the transistor run uses
       trap with a 3 ps step and KLU, with trap and gear at 2 ps as
       fallbacks. The whole IP still costs about 30 CPU-seconds a
       nanosecond (about 700 BSIM-CMG devices at about 12 us each, 3.6
       Newton iterations a point), so the transistor run is cut to 23 ns:
       four periods of run-in and ten compares, with the static error
       taken from the zero of the pump charge per cycle. The line decks
       start from a stored operating point of the same bench, which halves
       the cost of a point, and the model's band search simulates only the
       bands around the reference period. The missing-reference runs end
       3.5 ns after detection. The lock bench stays above its budget of 8
       CPU-minutes, and CI above 200 CPU-minutes.
     - CPU time of each bench in the datasheet, and the CI time in the
       README.

4. Review of the revised plan
=============================

The plan as revised for L1 and L2 was read again, with the next work items,
and five faults were shown. P3 found that a full transient for every seed,
frequency and trip of the monitor would cost 50 to 150 CPU-minutes a corner.
The monitor bench therefore takes each seed's comparator offset from short
decks with DC inputs, maps it to a trip through the averages of the nominal
output buffer, and runs the whole chain at one seed a corner. Its duty checks
took 127 to 214 CPU-seconds a corner by hand (datasheet section 6.11), over
the plan's budget and listed as pending, and the spacing sampler's bench, at
2720 CPU-seconds at tt, runs by hand only. The table below lists the other
four.

.. list-table::
   :header-rows: 1
   :widths: 5 32 11 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - P1
     - With the logic in the transistor lock run at 667 MHz, reset, 100 ns
       of bias settle, the step into the lock window, 64 cycles of lock
       count, the sampler and synchroniser latency and 10 cycles to show the
       flag held make about 150 cycles, about 50 CPU-minutes.
     - Lock run too slow
     - A test register bit (TEST bit 0) shortens the bias-settle and lock
       counts in the transistor run. The cocotb bench runs the full counts.
     - A whole transistor lock with the logic in the deck was timed first
       (16 cycles in 1680 s). Even with the short counts it would take well
       over 30 CPU-minutes, so the lock bench uses the two runs that the
       specification allows, and ``make lock-full`` keeps the whole run
       outside CI. The cocotb cases run the full counts.
   * - P2
     - Each bench at its own target still sums to about 243 CPU-minutes,
       over the 200 that keep a 2-core machine inside the CI limit.
     - CI budget
     - A budget for each bench, a corner and wire scale.
     - Measured CPU time of each bench in the datasheet.
   * - P4
     - References 10% beyond the specified range (360 and 733 MHz) lie
       inside the reach of the bands, so a faithful model locks them and a
       ``cal_fail`` requirement fails.
     - Logic bench cannot be met honestly
     - The unreachable case is a period beyond the slowest band at ``vlo``
       or below the fastest band at ``vhi`` at the model's corner, and must
       end in ``cal_fail``. At 10% beyond the specified range either lock or
       ``cal_fail`` passes, never a false lock.
     - Cocotb cases at both, in the ``logic_bench`` row.
   * - P5
     - The logic is clocked by ``ref_buf``. When the reference stops, its
       registers freeze with lock set and the pull on ``x`` off, every
       window closes and ``x`` drifts to mid-rail while the status reads
       locked.
     - Product fault (L2 again)
     - ``ref_lost`` from the transistor detector clears the sequencer
       asynchronously and pulls ``x`` to a rail with no reference edge.
     - Missing-reference bench at tt (transistors) and the
       ``missing_reference`` case of the cocotb bench (``logic_bench``
       row).

5. Review of the corrected lock
===============================

The lock at every corner with the logic around the model was read as
netlists, benches, logic and model, and checked by runs outside CI. Nine
faults were shown. Each is listed below with the fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 11 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - V1
     - The model took the loop gain at ``vlo`` and ``vhi`` of the selected
       band with the nominal curve, where the line is 1.32 T and 0.84 T long
       at ff, a state that no locked part is in. Corrected, the old design
       gave 29.7 and 31.3 MHz at ff, and 7.2 and 9.8 MHz at ss with 12.7 MHz
       at its lock point. The real miss was at ss near ``vlo``, where the
       V-to-I's floor flattened the current.
     - Bandwidth judged on states the part cannot reach
     - A part that locks at a band end has its whole curve scaled, so the
       band-end gain is ``K_dl(v) T / T_line(v) I_cp(v) / C_lf``. The
       bandwidth at the lock point is printed as ``bw_lock_mhz``. The V-to-I
       was redesigned (V5), and the loop filter set to centre the gain
       spread (0.92 pF then, 1.12 pF since W6).
     - Model bench ``bw_mhz`` at both band ends at every corner and wire
       scale (``loop_bandwidth`` row), with the ``pump_mirror_double``
       fault. Unit tests with a curve where the correction halves and
       doubles the gain, and one where the line is one period long. The
       crossing run, and the ``crossing_loop_bandwidth`` row at the two
       crossings that bound the gain. The lock bench's ``bias_pole_ratio``
       row holds the bias pole four times above the widest bandwidth.
   * - V2
     - A reference that no band reaches took the sequencer to FAIL, which had
       no branch in the state machine and returned to RESET on the next
       cycle. ``cal_fail`` was high for one cycle in about 114 to 1200,
       STATUS almost never showed it and the band kept hopping.
     - Calibration failure invisible
     - FAIL holds ``cal_fail``, ``preset`` and the band until reset,
       ``ref_lost``, a restart or CTRL.enable low. STATUS bit 1 follows
       ``cal_fail``.
     - Logic bench (``logic_bench`` row): every case that ends in FAIL holds
       it for 1000 reference cycles with ``cal_fail``, STATUS, the band,
       ``preset`` and ``vctrl`` at ``vhi`` checked each cycle, and the
       ``fail_enable_cycle`` and ``fail_restart`` cases leave it.
   * - V3
     - At ss the transistor run started 44 ps short and ended 14.4 ps short
       after ten compares, so the static phase error was the zero of a
       straight line through compares from -55 to -11 ps, never bracketed,
       and the 60 output edges were counted on a line still short.
     - Static phase error is an extrapolation
     - A second transistor run starts with the line about 6 ps long, placed
       from the first run's last sample. The static error is the zero of the
       pump charge per compare fitted between the compares of both runs,
       and counts only with a compare of each sign around it. Edges and
       power are taken over ten periods of the second run whose every
       tap-0 edge lies within 8 ps of lock.
     - Lock bench at every corner (``static_phase_error``, ``output_count``
       and ``power`` rows). Unit tests with runs on both sides, runs on one
       side, a zero outside the compares, and a count window broken at
       either end.
   * - V4
     - At ff a lock settling 0.3 ps late was reported lost, because the
       direction test counted the last moves after the error crossed zero
       (-0.01 and -0.08 ps) as wrong-signed. Every ff run also stopped with
       "timestep too small" at ``ref_in`` and was retried at 2 ps.
     - Lock reported lost on a good lock
     - A move is judged only from a skew more than 1 ps from the rest
       point, the zero between the two runs. The ff stop was a combiner
       stack node emptied within a picosecond, which a 3 ps step does not
       cross, and ``ref_in`` is only the first node that no source fixes
       (design failure 60). The transistor runs at ff start at 2.5 ps.
     - Lock bench at every corner (``lock_all_corners`` row), with the ff
       runs finishing on their first setting. Unit tests with a small
       wrong-signed move inside the tolerance and one outside it. The lock
       bench by hand at 400 and 667 MHz at ss and ff (datasheet section
       6.5).
   * - V5
     - At ff, 0.735 V, 125 C with passives at 1.2, 667 MHz fell into a gap
       between bands, because the PMOS-input amplifier's output could not
       rise far enough to turn the master down to ``vlo / R``. At ss,
       125 C and 0.665 V with fast passives its input pair left its range
       at ``vlo``.
     - No lock at a legal operating point
     - A current-mirror amplifier whose output swings near both rails
       drives only a master and two copies, and the stage lines come from
       diodes. Its low-threshold pair stays in range at ``vlo``. With the
       current exactly ``vctrl / R`` the band overlap at ss, 0.665 V, 125 C
       with passives at 0.8 fell to 4.84%, so ``vlo`` moved from 0.2857 to
       0.25 of ``vdd``.
     - The crossing run (``make crossings``) on the new cells, and the
       ``crossing_fref_min``, ``crossing_fref_max`` and
       ``crossing_band_overlap`` rows at the worst crossing of that run.
   * - V6
     - The PFD bench biased the pump from an ideal 35 uA source and held
       ``vctrl`` at 0.35 V, above ``vhi`` at every corner.
     - Ideal source under a row
     - The bias block drives the pump's ``icp``, and ``vctrl`` is held at
       the middle of the window that the same block makes. The offset
       figure is scaled by the pump current measured on the bench.
     - PFD bench (``pfd_overlap`` row) at every corner and wire scale. By
       hand on commit b71346d: overlap 59.5 ps at tt, 86.6 and 94.7 ps at
       ss, 41.9 and 45.4 ps at ff (wire scale 1 and 2), with ``vctrl`` at
       0.2525, 0.2395 and 0.2655 V and a pump current of 30.3, 24.0 and
       40.4 uA.
   * - V7
     - The logic bench read a typical parameter file made before the
       periodic scaling and the window from 0.25 of ``vdd``, with no
       generator.
     - Stale generated input
     - The file is generated from a committed model bench record at tt and
       wire scale 1, and names its generator.
     - Unit test that the committed file equals the generator's output from
       the committed record (``make corner-params`` remakes both).
   * - V8
     - With ``bias_en`` low the IP drew 248 uA at ff, mostly in the window
       divider and ``Rref``, which the enable did not switch.
     - Power-down current
     - PMOS switches at the top of the window string and of ``Rref``, and
       every branch of the amplifier, master and copies off.
     - Bias and pump current with ``bias_en`` low from a DC point at every
       corner (bias mismatch bench, ``make biasmismatch``), given in the
       datasheet.
   * - V9
     - The whole IP without the logic, reference stopped for 50 periods: the
       last tap-12 edge leaves ``dn`` set, ``vctrl`` falls from 0.297 V to
       0 V within 20 ns, and after the restart the line sits at 1.79 T and
       moves away from lock.
     - Recovery shown on the model only
     - None in the circuit. ``ref_lost`` clears the sequencer, which presets
       ``vctrl`` to ``vhi`` and locks again. At tt the whole IP with the logic
       in the deck relocks in band 2 in 26 cycles after the restart, with
       ``vctrl`` at 0.035 V when ``ref_lost`` rose.
     - ``make recovery`` at tt with the short counts and the model's band as
       the override (datasheet section 6.10), outside CI.

6. Review of the next work items
================================

The plan and the next work items were read again by one reviewer who had no
part in them. Five faults were shown, and the plan and the items were fixed
before the work began. The two below concern the lock bench. Q3 to Q5 concern
the CPU budgets, the mismatch bench and the bias power, and are carried with
that work.

.. list-table::
   :header-rows: 1
   :widths: 5 32 11 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - Q1
     - A first-order loop approaches its static error from one side. At ss
       (gain 0.113 a compare) a part resting at 5 ps and started at the
       model's 1 ps point reads 3.05 to 3.79 ps over compares 6 to 10, so a
       spread test calls it settled at 3.44 ps and the 4 ps row passes.
     - Static error still unproven
     - The static error comes from compares on both sides of its zero,
       from a second short run started about 6 ps long, never from a
       one-sided run.
     - As V3.
   * - Q2
     - A reference phase step is one compare of error in a DLL, the same in
       model and transistors. A model with twice the gain differs by 11% of
       the step at ss and passes the 20% row.
     - Model test blind
     - The model's agreement stays on the line-length step of the first
       transistor run.
     - ``model_agreement`` row on the step run.

7. Review of the settled lock, the V-to-I and the mismatch bench
================================================================

The settled transistor lock, the V-to-I over the range and the mismatch bench
were read as netlists and benches, and checked by runs outside CI: DC points
of the bias block and pump with mismatch on for 20 seeds at each corner, a
broken-loop AC run of the V-to-I, the tap sampler at the locked tap pattern
and the lock bench at four points of the ranges. Five faults were shown. The
V-to-I's loop and the tap sampler's hold were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 32 11 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - W1
     - With mismatch on, the pump's up current against its down current at
       the lock ``vctrl`` spreads 19.5% rms at tt, 15.8% at ss and 23.5% at
       ff, worst -44% and -50%. The replica servo runs out of its trim and
       corrects only the replica. Times the PFD overlap, the static phase
       error of a real part is about 15 ps rms and up to 46 ps. The
       mismatch bench placed a fixed 2.5 ps into ph0 to ph1, so no row saw
       it.
     - Static phase error of a real part 4 to 11 times its limit
     - The mismatch bench measures each seed's static error on transistors,
       the zero of its net pump charge per compare with the seed's offsets
       in the PFD, pump and bias, and places it on the seed's line. The
       pump sets its own current from ``vctrl`` through its own V-to-I,
       with a regulated up source and a down source matched to a servoed
       replica (design failures 70 and 74). A PFD on the project's own
       flip-flop with a shorter overlap was built and not taken in, because
       with the new pump the whole IP found no DC point at ff (design
       failure 75).
     - ``static_error_seeds`` row at every corner and wire scale. The
       spacing, duty and spur rows are judged with each seed's own error.
       Unit tests of the bracketing, the sign and the shared offsets
       (design failures 67 and 68).
   * - W2
     - The same seeds spread the mean pump current by 9 to 13% rms from the
       pump's 4-fin bias copy, which would take the ss band end near 9 MHz
       and the fast hot crossing near 51 MHz.
     - Loop gain spread under mismatch
     - The model bench and the kept crossings find each seed's pump current
       from DC points and give the bandwidth at both band ends with the
       lowest and highest seed. The pump sets its own current from
       ``vctrl`` through its own V-to-I, so the seeds no longer spread it
       through a small bias copy.
     - ``loop_bandwidth_seeds`` and ``crossing_loop_bandwidth_seeds``
       rows.
   * - W3
     - The DC point with the reference held and ``vctrl`` at ``vhi`` draws
       878, 755 and 1157 uA at tt, ss and ff and 1005.5 uA at a slow hot
       crossing, against the 1000 uA that was judged at tt only.
     - Supply with the reference stopped over its limit
     - The sequencer's reset, which ``ref_lost`` asserts without a clock
       edge, clears ``bias_en``, and the sequencer's start-up raises it
       before the bias-settle count. A standby current keeps the line at
       its rails with the bias off (design failure 69).
     - ``standby_supply`` row on the lock bench's stopped-reference run at
       every corner and wire scale. Logic bench cases ``missing_reference``
       and ``lost_reference_bias``. The pump start-up bench's restart case.
       The missing-reference bench with the logic in the deck. The recovery
       run (datasheet section 6.10).
   * - W4
     - The lock bench's long run at ss, 0.665 V, 125 C, passives 0.8, wire
       scale 2 and 400 MHz failed its first time point under three settings
       with KLU.
     - Solver stop at a crossing
     - The whole IP's DC point from zero under KLU was not found there, so
       the long run now starts its DC point from the step run's solution
       (design failure 73).
     - The long run at that crossing on its first setting, by hand. Unit
       tests of the long run's tries.
   * - W5
     - The tap sampler wrote one flip-flop out thirteen times, and the PFD
       used kit flip-flops.
     - Structure
     - The sampler's flip-flop is one subcircuit in its own file. The PFD's
       own flip-flop is built in its own file on a branch, and left out of
       the cells for the DC point of design failure 75, so the PFD keeps
       the kit cells.
     - Sampler bench, with the same figures before and after.
   * - W6
     - Near lock the charge slope is 1.15 to 1.26 times the DC pump
       current, so ff reached 49 MHz.
     - Fails bandwidth
     - Model gain from that slope, 1.12 pF filter (design failure 81).
     - Model bench ``bw_mhz``, every corner.
