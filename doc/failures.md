# Design failures

The design failures met while building the phase multiplier are listed below in the order they were found. Each entry gives what failed, its cause and the fix, so that a later change does not bring it back.

## 1. Kit cell netlists rejected by the OSDI model

The standard-cell SPICE netlists of the kit name their FinFETs `M...` and give a width `W`. The OSDI BSIM-CMG model in ngspice rejects both, first with "incorrect model type" and then with "unknown parameter (w)". The fix is `tools/kitcells.py`, which writes a copy of each netlist under `build/kit` with N-prefixed devices and no `W`.

## 2. NaN in the line transient with every band switch off

With band 0 selected, every band capacitor hangs on an off switch and has no DC path. The operating point was found, but the transient returned NaN on every node within the first step. The fix is a 1 Gohm shunt on every node (`rshunt` in `bench/common.sp`), which leaks under 1 nA and moves no delay that the line bench can resolve.

## 3. Stage delay set by the input switches, not by the starving current

The first stage had its input switches at twice the starving drive (40 and 24 fins of regular-threshold devices). A 1.65:1 step of the bias current moved the band-0 line delay by only 1.23:1, so about half of the delay did not scale with current (T0/T near 50%), and the bands could not meet both the range and the 10% overlap. The switches could not pass the starving current while their gates were still on the previous ramp. The fix is super-low-threshold switches at three times the starving drive (120 and 72 fins), which gives 1.47:1 over the window at typical and an overlap of 16.6% at the worst band (line bench, typical).

## 4. Bias amplifier without headroom for vbp

An NMOS-input error amplifier with `vbp` at its output needed its output above the input common mode less a gate-source voltage, while `vbp` sits near 0.2 V at `vhi`. The output device left saturation and the V-to-I lost regulation. The fix is a PMOS-input amplifier on super-low-threshold devices, with the control window moved down to 0.2 to 0.33 V, where the master source follows `vctrl` within 3 mV (bias DC sweep at typical).

## 5. Line bench pulse lost in the slow bands

The line bench first drove a 1 ns pulse. In band 7 at `vlo` the falling edge runs 54 ps a stage faster than the rising edge, so the pulse shrank to nothing before tap 13 and the bench never saw its stop condition. The bench now holds the reference high for 15 ns and measures rising edges only. The rise and fall asymmetry itself is open: the NMOS-only band switches load a rising node for longer than a falling one.

## 6. Closed loop stops with "timestep too small"

The whole IP with trapezoidal integration and a 5 ps step stopped within the first two periods with "timestep too small", at the same time for any tolerance, because the OSDI devices returned NaN in a Newton step. Removing the combiner cells cured it, and so did a smaller step. The lock bench now uses gear integration, the KLU solver and a 4 ps step, and retries once at 2 ps.

## 7. Whole-IP operating point not found

After the output path was finished, ngspice could no longer find the DC operating point of the whole IP: with KLU it failed at once, and with the default solver `op` gave NaN after six minutes of gmin and source stepping. The lock bench no longer asks for one. It ramps the supply and the control pins up over 1 ns from zero, with `vctrl` started at `vhi` by an initial condition, which is also the part's own power-up.

## 8. Combiner duty 52.4% at typical and 54.0% at slow

Every combiner device had 4 fins, so the three-high pull-up was slow and its strength moved with the corner. The enable and closing devices, which sit away from `x`, were widened to 12 fins and the opening devices trimmed to 7 P and 4 N fins. The duty spread over corners fell from 2.8% to about 0.2% (combiner bench).

## 9. A replica first stage in the output buffer moved duty the wrong way

A three-high replica as the first output stage was meant to cancel the combiner's skew, but it moved duty the wrong way at slow. It was replaced by a plain inverter, and duty is trimmed with the stage ratios.

## 10. Even and odd taps with different skew

At 6x only the odd `ph` and the even `phb` carry combiner gates, so even and odd taps differed by 1.2 ps of `ph` to `phb` skew. Phase select now gives the unused nets the same routes and a dummy inverter as load.

## 11. Tap buffer skew over 1.5 ps at doubled wire load

With a 1+2-fin pass gate, `phb` was more sensitive to wire load than the strong `ph` driver, and the skew reached 1.8 to 2.0 ps at wire scale 2. A 2+2-fin pass gate on super-low-threshold devices, an 8/14-fin `ph` driver and a 3/3-fin cross pair bring it to -0.49 to +0.86 ps (combiner bench).

## 12. Tap buffer threshold mismatch

With a 12-fin input inverter the tap buffer's delay sigma was 0.54 ps, which gives 0.5 to 1.2 ps of spacing error against a 0.6 ps budget. A 24-fin input inverter gives 0.34 to 0.38 ps (scratch mismatch runs of the combiner bench, not yet a project bench).

## 13. Dummy FinFETs with every terminal on one rail

Gate-load dummies with drain, source and bulk on one rail left the operating point singular on one mismatch seed. Each dummy is now a small inverter.

## 14. Combiner bench measures

The first combiner measures gave a duty of -40% and a skew of -1497 ps, because `meas` skips a crossing whose time step straddles its start time and the counting loop stopped at 6. Each search now starts at least 30 ps before its edge, and cycles are counted from the waveform.

## 15. Slow pump recovery with the servo on the up gate

Driving the up source's gate directly from the servo amplifier recovered far too slowly from large steps. The up source is now biased from a PMOS diode fed from `icp`, so it follows the pump current at once, and the servo only trims that diode's current.

## 16. Dummy-node buffer error dumped into vctrl

The first buffer that holds the pump's dummy node at `vctrl` was about 10 mV off, and that charge was dumped into `vctrl` on every pulse, giving several picoseconds of offset. A two-stage NMOS-input buffer holds the dummy within 0.3 mV.

## 17. Closed loop settles with tap 12 159 ps ahead of tap 0

With the final revisions of the pump, the PFD and the output path, the loop at typical settles in 34 cycles and holds, but with tap 12 leading tap 0 by 159 ps (165 ps at doubled wire load). `vctrl` dips on every dn pulse and recovers during the overlap, so in the loop the up current delivers as much charge in the overlap as the down current does in the overlap plus 159 ps, about 2.4 times the down current. An earlier run with earlier revisions of the pump and the output path, started from a DC operating point, settled at -3.7 ps. Starting the pump's servo at its operating point did not change the offset, and neither did the earlier pump revision with the final output path. The pump and PFD benches, with an ideal current into `icp` and an ideal `vctrl`, show the currents matched within 0.1% and less than 1 ps of offset, so the cause lies in how the blocks work together and has not been found. The static phase error row stays open.

## 18. Pump left with up at twice the down current after power-up

The first pump mirrored icp at twice the down current into the up source and relied on a servo, with a 1-fin tail into 1.5 pF, to remove half. After a supply ramp the servo output started at vdd and slewed at about 1.2 mV/ns, so the up current was still 55% high 150 ns later (pump start-up bench, tt, the first pump). In the closed loop this was the 159 ps static phase error of entry 17. The pump now copies icp into the up source at a nominal 75% and a bounded trim adds 0 to 25%, so the servo starts with up about 20% low and trims the rest within 15 to 37 ns over corners. The dummy-node buffer idles at twice icp so that it sinks and sources.

## 19. Pump trim range too small

With a trim of plus or minus 8%, the pump at ss and `vlo` saturated the trim and left 1.9% of mismatch, because output conductance alone moves the up-to-down ratio by about 11% over the window and corners. Longer source devices (80 and 160 nm) did not reduce it. The copy was set 9 fins against the 12-fin diode with a 3-fin trim, for a range of 0 to 25%.

## 20. PFD overlap set by the flip-flops' clear-to-output path

Replacing the AND and NOR clear with one AOI21 still left 112 ps of overlap at ss and wire scale 2, because the kit flip-flop's clear-to-output delay (about 75 ps at ss) dominates. NAND gates on the clear now blank both outputs, so that path is no longer in the overlap, which is 58.5 ps at tt and 93.1 ps at ss (PFD bench, wire scale 2 at ss). A reset delay of two inverters then gave a 35 ps overlap and a runt dn pulse at tt, so the delay has four.

## 21. PFD input asymmetry through the clear gate

The transfer bench gave a zero crossing of 0.99 ps at ss, because up rose 1.2 ps later than dn. `up_q` and `dn_q` loaded different pins of the AOI. A twin AOI with the pins swapped gives both equal loads, and the zero crossing is 0.42 ps at ss.

## 22. Transfer bench accuracy

With gear integration the zero crossing of net charge was about 1 ps off, and trap with a step of 5 ps or more either stopped on its step or was 0.4 to 1.1 ps off. The transfer bench uses trap with a 2 ps step and integrates the charge inside the simulator. A 1 ps step agrees with it within 0.03 ps at tt and ss.

## 23. Reference detector that could not empty its timer

The first reference-activity detector used a 100 fF timer and an 8-fin discharge path, which took the timer only from 0.70 to 0.39 V in one edge window. A 50 fF timer and a 12-fin stack empty it in one window. With 250 kOhm the detector tripped at 9.8 ns at ff, so the resistor is 500 kOhm (10.9 ns at ff, 25.8 ns at ss).

## 24. Short counts written during the bias settle

Writing TEST bit 0 after the bias settle had passed its short count made the equality compare miss, and the timer would wrap for about 2048 cycles. The counts now compare with greater-or-equal, and a write that changes the override or the short counts restarts the sequencer.

## 25. Tap sampler samples late

The tap sampler clocks its flip-flops from tap 0 through one buffer, whose output lags tap 0 by 47.7 ps at tt (slow tap ramp, fourteen clock pins). It read q10 to q13 high where the rule for a sample at the tap-0 edge gives q9 to q12, which moves the lock window and the short rule by 3 to 4% of a period. Each tap now drives one BUFx2, on tap 0 for the clock and on taps 1 to 13 for the data, and each data net carries an INVx8 input in place of the clock pins beyond one D pin. The sampling instant is -9.2 ps for rising and +10.8 ps for falling data at tt, within 18 ps at every corner (sampler bench).

## 26. Line bench measures the first edge after a rest

The line bench and the model bench time one rising edge through a line that has rested at its DC point. In the lock bench at tt (band 2, `vctrl` 0.323 V, wire scale 1), that first edge gave a tap-0 to tap-12 error of -40 ps, in line with the model's -43 ps, but every later edge of the periodic reference ran about 70 ps (4.7%) faster, and the loop settled near 0.297 V where the model, built from first-edge delays, puts lock at 0.312 V. The starved stages' internal nodes hold a different charge after a long rest than between edges at 667 MHz. The lock bench now lets the line run four periods before the PFD acts. The delay tables of the line bench and the model still come from first edges, so the model misses its agreement with the transistors, and the range and overlap figures are those of a first edge. The line decks must time an edge of a periodic reference instead.

## 27. NaN at steps above 3 ps in the whole IP

The cause of entry 6 is a net of a fraction of a femtofarad that switches in well under a picosecond from 4 to 12 fins. Within a 4 or 5 ps step the Newton iterate goes volts past the rails, where the OSDI BSIM-CMG model, which has no Newton limiting, returns absurd currents, and the next solve turns to NaN. The truncation-error control never sees such a net, because its charge is about a hundredth of `chgtol`. The first such nets were the outputs of the phase-select dummy loads, which carried 0.15 fF and now carry 1 fF. The combiner stack nodes and the nodes inside the kit flip-flops come next, and the kit cells cannot be changed, so the transistor run of the lock bench uses trap with a 3 ps step, which agrees with a 2 ps step within 0.2 ps, and falls back to gear at 2 ps. The 1 Gohm shunt stays, because without it both the floating band capacitors and the kit flip-flops leave the operating point without a solution.

## 28. No operating point under KLU

The PFD's enable flip-flop held its state through a static clock, so with `en` low it could settle with the PFD enabled, and the clear loop through the phase flip-flops then had no definite DC solution. KLU's gmin stepping failed there. The enable flip-flops now take their reset from `en`, so a low `en` holds the PFD cleared and gives it one DC state. The latches of the tap sampler's flip-flops are still undefined at DC, and the line deck finds no operating point under KLU in some bands, so the line and model benches use the default solver at about twice the CPU time.

## 29. Whole transistor lock too slow for CI

With the tap sampler's thirteen kit flip-flops the whole IP costs about 60 to 100 CPU-seconds a reference cycle, and a lock with the logic inside the deck (`make lock-full`) would take well over an hour of CPU a corner. The lock bench therefore uses two runs, as the specification allows for a lock run over 30 minutes a corner: the logic locking the model fitted to the corner's block benches, and the whole IP on transistors started in lock. The CPU budget of the lock bench stays open.

## 30. Control pins low at the operating point with the logic in the deck

ngspice evaluates the bridges from the logic before the logic has run, so every bridge output sits at its low level at the DC point, which would start the loop with `preset` and `bias_en` low. The lock bench's logic top gives both inverted, and inverting bridges restore them, so the DC point sees the logic's reset values. ngspice also cuts `trtol` to 1 whenever XSPICE devices are present, which would shorten every step of the analog part, so the deck sets `xtrtol` to the default of 7.

## 31. Missing-reference runs too long

Each missing-reference run held the reference for 2 ns, ran 4 periods and went on for 34 ns under gear at 2 ps with the default solver, and one run took over 18 CPU-minutes at tt before it was stopped. The runs now use trap at 3 ps with KLU, end 3.5 ns after `ref_lost` rises through a second stop condition, and run side by side. The two runs at tt took 1156 CPU-seconds together and gave the same figures as before (17.13 and 17.21 ns, by hand on the cells of this release).

## 32. The PFD compares one edge after its enable

The PFD takes `pfd_en` on the first tap-0 edge after it rises and compares from the next edge, so the first two samples of the lock bench's step carry no pump charge. The model pumped from the first sample and ran two cycles ahead of the transistors. The model now holds the first two cycles, and the static error of the step is fitted only on compares with the PFD on.

## 33. Stage bias lags the control voltage

The stage currents follow `vctrl` through the error amplifier, `vbp` (300 fF and the 80-fin starving gates of every stage) and the copy into `vbn`. A small step of `vctrl` on a running line moves the line delay with a first-order lag of 1.33 ns at tt, 4.2 ns at ss and 0.64 ns at ff (bias lag bench, band and `vctrl` of the 667 MHz lock point, wire scale 1 and 2 alike). The line's own switching also disturbs the bias after a start from rest, and at ss the delay still drifts by about 1 ps a cycle four periods after the reference starts. The model now carries the lag as a parameter, and the lock bench lets the line run six periods before the PFD acts. At ss the lag is a pole near 38 MHz, close to the loop bandwidth.

## 34. Static error from a settling tail

The transistor run of the lock bench took its static error from the mean of the last cycles, which needed over thirty cycles for the step to die out at ss (about 0.89 a cycle). The run now lasts twelve compares, and the static error is the skew at which the pump's net charge per cycle crosses zero, fitted on charge against error, where the charge is the change of `vctrl` across each compare times `C_lf`. On the sign-off records of commit afdc55a the fit over the first twelve compares gave 0.25 ps at tt and 1.43 ps at ss, against 0.03 and 0.45 ps from the last four of thirty cycles, where the ss tail was still decaying.

## 35. Whole IP stops at ff at one instant under any method

At ff (band 4, wire scale 1) the transistor run of the lock bench stopped at 2.616 ns with trap at 3 ps, trap with `xmu` 0.4 (3.88 ns) and 0.3 (1.65 ns), and gear at 3 ps, each time cutting the step to 1e-23 s, while tap 10, its tap buffer and a combiner cell were switching. A step that fails at every size points to the device evaluation at that state rather than to the truncation error. Trap at 2 and at 2.5 ps passes this point, and gear at 2 ps ran the whole step (29 ns, 1244 CPU-seconds with the failed first try). The cause is not found. The bench now tries trap at 2 ps before gear.

## 36. First edge slow because of the band capacitors

The cause of entry 26 is the band capacitor behind each switch that is on. At rest its node charges to `vdd` through subthreshold current, while between edges at speed the NMOS switch cuts off near `vdd - Vt` (0.57 to 0.58 V at tt against 0.698 V at rest in band 2). The first edge therefore runs 4.0 to 4.15% slow in band 2 at tt over 0.30 to 0.33 V, and band 0, with no capacitor switched in, shows no such difference (-0.6%). After the first edge the delay settles within 0.01% by the fourth, and a period 20% longer adds about 0.17%. A periodic line bench, in which tap 5 drives the reference through a kit NOR so that the period follows the line, gives the settled delays but costs about twice the CPU of the first-edge runs, so the line bench keeps the first edge by default and the model scales its selected band by one periodic run at `vhi`. This put the model's lock point at tt at 0.2975 V, where the transistors lock. A band switch that leaves its capacitor at the same level at rest and at speed would remove the difference in the circuit.

## 37. Periodic line deck without an operating point

The first periodic deck gated the reference with a kit NAND, and its operating point under the default solver went to NaN. A NOR that holds the reference low converges in 968 iterations. Under KLU no line deck with the PFD's kit flip-flops finds its operating point, so the line decks keep the default solver.

## 38. A retried run voided by its own note

The lock bench's note on a retried transient repeated the ngspice message of the try that stopped ("Timestep too small"), and `signoff` voids a run whose output holds an ngspice error. In the sign-off run of commit 17f4b39 the ff run at wire scale 1 therefore gave no value for four rows, although its retry at 2 ps ran to the end and locked. Each try now runs under its own name, so its log stays in the folder, and the note names that log. `signoff sim` of the lock bench at ff then met every lock row.

## 39. Bias lag and periodic line benches that misread their runs

The first bias lag fit stopped at its starting guess of 1 ns, because least squares in seconds saw residuals of 1e-12 and ended at once. It now fits in picoseconds and nanoseconds. Without a settling term the ss fit read 3.6 to 4.6 ns, because the delay was still drifting from the start when `vctrl` stepped. A term for the bias settling after the start, sharing the same time constant, gives 4.2 ns with 0.19 ps rms. In the periodic line bench, pairing tap-0 and tap-12 edges by count broke when a start from `uic` swallowed a pulse, so the deck starts from its operating point and each delay must read 6 to 20 stage delays, or the bench fails.

## 40. Line deck operating points

Every first-edge line deck found its DC point only through dynamic gmin stepping, about 1500 Newton iterations and half the CPU of a point, because the OSDI model has no Newton limiting. The PFD's kit flip-flops take about 1000 of those iterations, and the bias and pump alone 709, so no single block is the cause. A `.nodeset` from another band does not help gmin stepping, which discards the start, and transient stepping (`optran`) did not converge. A start from the solution of another band or `vctrl` of the same corner converges by direct Newton in 8 to 9 iterations, and then also under KLU, which finds no point from zero. The line bench keeps each solution for the rest of its process and starts every later deck from the nearest one, with a retry from zero under the default solver. Only the numbered nets inside the kit cells are left out of the start, because each `.nodeset` costs time and all 5336 nodes cost 7.6 s.

## 41. First-edge runs on a longer step

A 7 ps step held every delay within 0.15% at tt and ss, but at ff 10 of 16 first-edge runs stopped on their step at `ref_in`, and the mix of 7 ps and 5 ps runs moved the band overlap by 0.24 points. 10 ps failed in bands 2 to 4 at tt under KLU too, and gear at 10 or 20 ps failed the same way. The cause at `ref_in` was not found, so the first-edge runs keep 5 ps.

## 42. Loop bandwidth attempt with a switched-capacitor pump reference

A pump reference that charges an 80 fF capacitor to `vctrl` each reference cycle (I_cp = 2.5 C vctrl f_ref) removes the R and C spread from I_cp/C_lf, and with a low-threshold V-to-I pair it brought the model's bandwidth inside its row at tt, ss, ff and the two crossings (gain span 2.1:1 against 4.48:1), in a copy outside the product. Its first sizing was slew-limited and took 159 ns to settle at ss. With the new reference alone, the V-to-I's floor would still have left ff at 125 C near 9 MHz at `vlo`, and moving the V-to-I's error pair to low-threshold devices lowered that floor (22.2 MHz there). After resizing the reference still needs 21 to 70 ns from a cold start, and the pump current is zero without a reference clock, so every bench with the pump would need a clocked lead-in. The pump bench then ran past its time limit and the transfer bench did not finish, so the change was not taken.

## 43. Reference input as a stiff node

At ff the whole IP's transistor run stopped with trap at 3 ps near 1.65 ns, "trouble with node ref_in", and went on only at 2 ps. The reference reached `ref_in` through 50 ohm with nothing on the node but the receiver's gates, a time constant near 50 fs, on which trap rings when the step is far longer. A 1 mohm source stopped at the same instant, 20 fF on `ref_in` moved the stop to 2.86 ns, and 200 fF (10 ps with the 50 ohm) ran the first 6 ns on 3 ps by hand. The whole-IP decks now carry 200 fF of pad and wire capacitance on `ref_in`, but in the sign-off run on commit 37932cf the ff run at wire scale 1 still stopped at 11.65 ns on the same node and went on at 2 ps, so the cause is not only the time constant and is not found. The first-edge line decks, which stop on the same node from a 7 ps step at ff, keep 5 ps and the bare 50 ohm. The cause of the whole-IP stops is given in entry 60.

## 44. Tap sampler power from a separate run

The tap sampler's flip-flops take about half of every time step of the whole-IP transistor run and draw 2.8% of its power (1.895 against 1.842 mW at tt with the sampler cut to its buffers). A separate run of the sampler driven by the taps' waves was tried, so that the lock run could drop the flip-flops and add their power back. Copied point by point into PWL sources, the waves made every point a breakpoint and held the step near 0.6 ps (7278 points in 4.5 ns). Straight ramps through each tap's crossings still cut the step to femtoseconds near 57 and 160 ps, likely at latches left undefined by a static clock. Neither was kept, and the lock run keeps the whole sampler.

## 45. Mismatch seed set after the header

A mismatch run that added `.option seed=N` after the corner header drew the same sample for every N, because ngspice keeps the first seed of a deck and only warns ("Multiple 'option seed=val|random' found!"). `set rndseed` in the control block or in `.spiceinit` did not override the header either. The mismatch bench now writes a copy of the corner header for each seed with its seed line replaced, fails on the warning, and fails when two seeds, or a seed and the nominal run, give the same tap edges within 0.01 ps. A unit test runs three inverters in ngspice to show that the seed reaches every instance and that a later seed line is ignored.

## 46. Passes of a line that starts from its DC point

The first pass of the line from its DC point gave ph0 about 60 ps late, and its output window swallowed the `clk_out` edges of ph0 and ph1. The passes after it still moved, because the stage bias settles behind the running line with the bias lag (1.3 ns at tt, 4.2 ns at ss), so each pass differs from the one before by a nearly constant ratio (0.23 at tt, 0.65 at ss, 0.03 at ff). Pass 3 alone was 0.35 ps short of the settled line at tt. The lock-point and mismatch runs now measure passes 1 to 3, use pass 1 for its line length only, and extrapolate the edges of passes 2 and 3 to the settled line with the ratio that the line length shows. One pass more moved the settled nominal spacing by 0.02 ps at tt and 0.12 ps at ss, where the edges scatter by about 0.03 ps on the 3 ps step. A start from a snapshot of the nominal run (`.ic` on every node) gained nothing, because a seed's own bias offset relaxes with the same lag.

## 47. Line length of a mismatch seed

The seeds' line lengths at the nominal lock `vctrl` spread by 82 ps rms at tt (-95 to +209 ps), so 19 of 20 seeds needed the second transient at a corrected `vctrl`. The spread comes from the bias generator's small devices (a 20-fin error pair, 4-fin loads, a 10-fin master, a 6-fin diode and a 1-fin floor device), whose offsets move every stage current at once. Two seeds needed 0.337 and 0.346 V in band 2, above `vhi` (0.330 V), so such parts would lock in the next band, which the band overlap must cover. A linear correction from the lock point's slope left up to 29 ps, which the scaling removes. Larger bias devices are the fix in the circuit, and they are not made yet.

## 48. Phase spacing at ff

Over the 20 seeds at tt the spacing error was 1.968 ps rms against the row's 2 ps, and at ff 2.49 ps over the first 6 seeds. A stage has about 1.4 ps of delay sigma, against 1.1 ps in the plan's budget, and ph0 to ph1 carries 2.5 ps of static phase error plus a systematic -0.3 ps (-2.9 ps in all at tt). Without the static error the rms at tt would be 1.78 ps. ff runs in band 4, so more band switches sit on the ramp and its systematic pattern is larger. In a copy, the starving devices at twice the fins with a longer gate for the same current (NMOS 96 fins at 120 nm, PMOS 160 fins at 100 nm) gave 2.389 ps at ff over the same 6 seeds. gm/I rose from 7.35 to 8.66 /V at the longer gate, so the current sigma fell by about 20% rather than 29%, and the steeper line moved the ff lock to band 5 near `vhi`, where the systematic pattern grew to 1.38 ps rms. The change was not taken.

## 49. Kick run of the noise bench at ss

The first impulse-sensitivity run failed its linearity check at ss (19.6% where 10% is allowed), because the line was still settling when the kicks began, about 0.4 ps on a three-stage group at the first kick edge (a ratio of 0.6 an edge at ss against 0.23 at tt). The settling had also shown as a false early tail on the tap's sensitivity. Each kick edge now leaves one of the four kicked stages free, which measures the drift of that edge, and the drift is taken out of the other three.

## 50. Noise analysis without an AC input

The first `.noise` of the stage deck aborted, because its input source had no AC value, and the pump in the same deck kept the operating point from converging. Every held source now carries an AC value, the stage deck has no pump, and the other sources' AC is turned off for each run.

## 51. V-to-I at the hot and fast crossings

At ff and 125 C the band overlap was 9.48% at 0.665 V with passives at 0.8, 2.95% at 0.735 V, and -9.19% at 0.735 V with passives at 1.2, where a gap from 1.374 to 1.512 ns holds 667 MHz (line bench at the crossings, wire scale 2). The V-to-I's error amplifier has a PMOS input pair, and its output `vbp` cannot rise above the pair's tail, so with fast devices hot the master cannot be turned down to `vlo / R`. It runs 12.5 to 80 mV above `vctrl` at `vlo`, and band 0 spans 1.20:1 to 1.31:1 where it spans 1.48:1 at typical. At ss and 125 C with passives at 0.8 the pair runs out of common-mode range from below, the master is 63 mV under `vctrl` at `vlo`, and the model's bandwidth there is 52.4 MHz. In a copy, a pmos_lvt pair in place of pmos_slvt gave 12.99%, 10.09% and 0.89% overlap at the three hot crossings and 36.6 MHz at the ss one. A folded-cascode amplifier gave 20.17% at the worst crossing but 5.34% at ss, 125 C and passives at 0.8, where the master then runs out of headroom at `vhi`. Neither was taken: the fix needs an amplifier whose output reaches near `vdd` and more headroom for the master at the top of the window.

## 52. Two-stage V-to-I amplifier

The first redesign of the V-to-I used a two-stage Miller amplifier whose output drove the gates of the master and its copies. It oscillated by tenths of a volt on `src` at tt and ff, because the copy gates on its output put the second pole near the unity-gain frequency, and the master with its degeneration added a gain of about 3.6 inside the loop. A current-mirror amplifier, whose output `vg` is its only high-impedance node and carries the dominant pole with 150 fF, is stable with about 12% undershoot at ff.

## 53. Small master and copies

A 16-fin master and a 32-fin copy with the shortest gate left the copy that feeds the `vbn` diode near triode, and the stage currents fell 4 to 12% below `vctrl / R` at tt and up to 34% at ss, 0.665 V, 125 C with passives at 0.8. The master and copies are now 160 and 320 fins with a 200 nm gate, and a resistor (Rlift, half of R) lifts the master's drain towards `vbn`, so the master and its copies work at about the same drain voltage. That brought the stage currents within about 2% of `vctrl / R` at tt.

## 54. Drain-voltage matching in the bias mirrors

Three ways of matching the drain voltages of the master, its copies and the stage diodes were tried and not taken. PMOS cascodes gated by `vbn` left the master 0.03 to 0.1 V, so the amplifier's output reached the rail at `vhi` at ss and the copies fell up to 47% short. A resistor in every mirror and diode was exact at tt, but its drop follows `vctrl` rather than the devices, so it overcorrected by 18% at ff, 0.735 V, 125 C with passives at 1.2. Diodes cascoded by devices with their gates at the rails gave 6.7% more current than an exact V-to-I at `vhi` at tt. Only Rlift and 420 ohm in the drain of the `vbn` diode were kept.

## 55. Band overlap with an exact V-to-I

With the master current exactly `vctrl / R`, the band overlap at ss, 0.665 V, 125 C with passives at 0.8 fell from 38.27% to 4.84% (line bench at that crossing, wire scale 2), and an ideal bias feeding exactly twice `vctrl / R` into the stage diodes gave only 7.19%. The old figure came from the old amplifier leaving its range at `vlo`, which stretched the band. There the line's intrinsic delay is a large share, so band 0 spans 1.31:1 over the 1.65:1 window, and the copies leave saturation at `vhi`. `vlo` was moved from 0.2857 to 0.25 of `vdd`, which widens the window to 1.89:1 and gave 14.71% at that crossing.

## 56. Window switch

The string that makes `vlo` and `vhi` is switched off with `bias_en` by a PMOS at its top. An 8-fin switch has about 900 ohm on, which put `vlo` 8 mV low. The switch is 96 fins, and Rtop is 76 ohm short to make up for it, so the taps stay within 0.8 mV of their share of `vdd` at every corner and crossing.

## 57. Loop gain after the exact V-to-I

With the new V-to-I and the 1 pF filter, the gain per cycle at 667 MHz was 0.093 at ss, and the bandwidth at `vhi` of the selected band 9.84 MHz at ss and 9.68 MHz at ss, 0.665 V, -40 C with passives at 1.2, while ff, 0.735 V, 125 C with passives at 0.8 gave 35.4 MHz at its lock point (model bench with the corrected band-end gain). The old V-to-I's floor had raised the gain at ss. The spread of 3.66:1 fits the row's 4:1, so the loop filter was cut to 0.92 pF to centre it.

## 58. Calibration failure not held

The sequencer's FAIL state had no branch in its state machine, so it fell to the default branch and returned to RESET on the next cycle. `cal_fail` was a one-cycle pulse, STATUS almost never showed it, and the band kept hopping. The logic bench missed it because it stopped at the first high `cal_fail`. FAIL now holds `cal_fail`, `preset` and the band until reset, `ref_lost`, a restart or CTRL.enable low, and the logic bench requires the hold for 1000 reference cycles in every case that ends in FAIL.

## 59. Stale model parameters under the logic bench

The logic bench's typical parameters had been saved by hand before the periodic scaling, the window from 0.25 of `vdd` and the 0.92 pF loop filter, and nothing made them again. They are now generated by `tools/corner_params.py` from a committed model bench record, and a unit test requires the committed file to be the generator's output. On the new file the cases that place bands from the parameters moved (`beyond_360` to band 6, `beyond_733` to band 2, the stuck cases to 653 MHz), and every case still passes.

## 60. ff stop named ref_in, a combiner stack node

At ff the whole-IP step run stopped at 2.14475 ns with "trouble with node ref_in". `ref_in` is only the first node in the deck that no source fixes, and ngspice names the first node that fails its test. The step that failed crosses the emptying of a combiner pull-down stack node (`pd_mid`, left near 0.5 V), which the 12-fin device below it empties within about a picosecond at a falling even tap. A 3 ps step there does not converge, while 2.5 ps and 50 fs steps from the same point do. ngspice then starts every shorter retry from the failed iterate, which the OSDI devices take without Newton limiting, so the run stops at any step. The node's 0.15 fF is that of a kit stack node of the same width, so no capacitance was added. The transistor runs at ff now start at 2.5 ps, and finish on their first setting at both wire scales.

## 61. Time step lost at a reference restart

The whole IP with the logic in the deck, under trap at 3 ps with KLU, stopped with "timestep too small" at the corner of the reference source where the reference restarted 5 ns after `ref_lost`, while `preset` was still charging `vctrl`. The node named was inside the PFD's up flip-flop, which by entry 60 need not be the cause. The recovery run restarts the reference 58 ns after `ref_lost`, with `vctrl` settled at `vhi`, and passed under the same setting. The cause was not found.

## 62. Own tap sampler flip-flops

The first C2MOS master had no keeper and froze near 0.48 V when the data edge came close to the clock, so the slave decided slowly and the sampler bench's fine sweep read bits out of order. A keeper now regenerates the master after it closes. A 1-fin slave stack against a 1-fin, 40 nm keeper pulled its node only to 0.14 V, so the slave stack has 2 fins and the keeper 80 nm. With matched buffers alone the sampling instant was -26 ps for rising and -42 ps for falling data at tt, because the master's own delay is counted after the clock edge, so two inverters in the clock path now delay it by about that much. With the master's NMOS side at 2 fins the rising-data instant was -19.2 ps at ss with doubled wire load, and 3 fins bring it to -2.5 ps.

## 63. Sampler keepers and the DC point under KLU

A ratioed keeper on the sampler's master fought the open master at DC, and the whole IP then found its DC point only by source stepping (2440 iterations at tt). A clocked C2MOS keeper, off while the master is open, left a stack node floating between two off devices, and the ff step deck then had no DC point under KLU. The keeper is now an inverter behind a transmission gate that conducts only while the master is closed, which leaves no node floating, and the whole IP finds its DC point under KLU at tt, ss and ff by gmin stepping. The kit flip-flops found none at ff.

## 64. Static error from one side of lock

The lock bench's straight line through the step run's compares gave 1.44 ps at tt and 2.24 ps at ss, where compares on both sides of the zero give 0.00 and 0.16 ps. Within a picosecond of the zero at tt the charge per compare rises 65 to 85 uV/ps against about 43 over the step, so a line through compares 5 to 43 ps short puts the zero late. Why the transfer bends near zero is not known. A second transistor run now starts about 6 ps long, the zero is fitted on the four compares of each sign nearest the other sign, and it counts only with compares of each sign around it. Which compares the fit takes moves the figure by about 0.3 ps.

## 65. Long run placed across the whole step

Placed on the model's curve from the step run's first sample, the long run started 2.8 ps long at tt instead of 6 ps, inside the 4 ps limit, so a part resting near the limit could not have been bracketed. Between 0.293 and 0.303 V in band 2 the model's line gain is about 6.5% above the transistors'. The anchor is now the step run's last sample, with `vctrl` taken through the measured bias lag half a period before the last tap-0 edge, and the long runs landed 5.4 to 6.6 ps long.

## 66. Mismatch seeds run from the DC point

Each seed of the mismatch bench started from the DC point with the reference held, ran three passes of the line and extrapolated them to the settled line, and 19 of 20 seeds ran a second transient because the bias generator's offsets put the line tens of picoseconds off. A corner took about 75 CPU-minutes. With the redesigned bias generator the line settles within one pass at tt, so the bench now keeps the nominal line's state of every named node 100 ps before a reference edge and plays one pass of each seed from it. The first attempt held the bias nets at their nominal values, and the seed's bias then drifted back within the pass, so seed 1 at tt read a 41.6 ps long line where a three-pass run gave 61.8 ps. Leaving the bias nets to the DC point moved the nominal's ph1 - ph0 by 0.12 ps, because the kept ripple on `vbn` and `vbp` was lost. The kept state is now moved node by node by the seed's own DC shift, which agrees with a three-pass run from the DC point within 0.05 ps a spacing, 0.007 points of duty and 0.03 dB of spur at tt (seed 1, by hand). A first `vctrl` that held `vbn - vbp` left the line up to 69 ps off at ff, because the line is about 1.6 times as sensitive to `vbp` as to `vbn` at tt (5.45 against -3.37 ps/mV), so the two sensitivities are now measured on the nominal line and weight each seed's bias shift. The first version also held every node whose DC shift exceeded 0.1 V at its nominal value, taking it for a latch that had settled the other way. In the sign-off run of commit 6c67a54 those nodes were the pump's servo and replica nodes, which are static in this deck, so every node now moves by its own shift, and a node pushed more than 50 mV past a rail fails the bench. The spacing figures did not move (2.025 ps at tt, 2.396 ps at ff, by hand).

## 67. Seeds drew other offsets in every deck

The mismatch bench measures a seed's static error on the PFD-and-pump transfer deck, its pump currents on a DC deck and its spacing on the line deck. ngspice draws the threshold offsets in netlist order, so the same seed gave the same device another offset in each deck, and the three figures belonged to three different parts. With mismatch on, every deck of a seed now lists the bias block, the PFD and the pump first (the DC deck holds an idle PFD for that), and the bench compares the expanded netlists of the three decks and fails unless every FinFET of those blocks carries the same offset in each.

## 68. Static error of a seed outside the compares

The first static-error run of a seed compares at -3 and +3 ps of skew. A second run was placed from the slope across those two compares, and for seed 1 at tt it stopped short of the zero at +19 ps, because that seed's up current (about 28 uA) lies far below the slope across zero (42.5 uA). Seed 15 at tt then ended 0.4 ps short of its zero at -11.9 ps, because its charge rose at about half its DC down current. The second run is now placed from the lower of the slope and the pump's own DC current on the zero's side, with one compare further out, and a seed whose zero lies between no two compares of opposite sign fails the bench.

## 69. Line left floating with the bias off

With `bias_en` cleared while the reference is lost, the first version switched every stage current fully off. The line's nodes were then held by leakage alone, no DC point was found at tt or ss, and a transient at ss, 0.665 V and 125 C showed the taps rising to 0.27 V within 60 ns. The blocks behind the taps then drew over 1.4 mA. The clamps on `vbn` and `vbp` were replaced by a standby current of about 3 uA into each stage diode, switched on only while `en` is low, so every starving device carries four times that and holds the line at its rails.

## 70. Regulated pump too slow after the bias restart

A pump that sets its own current from `vctrl` through its own V-to-I, with its up source held by an amplifier to a reference string and its down source matched to a replica whose drain a servo holds at `vctrl`, reached 1.2 to 1.3% rms up-to-down mismatch over 20 seeds at the lock `vctrl` (2.8% at the worst seed) and held the mean current within 2.8%, against 20% and 30% for the pump of this release. Its three amplifiers are Miller-compensated with 0.5 to 2 pF and run on a few microamperes, and after the bias restart the pump settled in 107 ns at tt and 150 ns at ss, against the 96 ns of the sequencer's bias-settle count. With the bias off its amplifier outputs floated and the copies of its current drew about 150 uA. An idle hold, which turns the copies off while `icp` carries nothing, brought the stopped-reference supply back to 15 to 22 uA at ff and tt in a copy. The design was not taken into the cells, because of the settling, and the pump of this release stays. It stands in `cells/cp.sp` at commit 41f89cc, with the idle hold, and entry 74 takes it in.

## 71. Own PFD flip-flop without a DC point

A PFD on a flip-flop of the project's own design (23 FinFETs, the clear as its data, a 24-fin clock stack at the rail) with a two-inverter reset delay cut the overlap from 60, 95 and 41 ps to 25, 37 and 18 ps at tt, ss and ff, and kept the dead-zone and zero rows. Its DC point failed under KLU at sizes, corners and seeds that changed with every small edit. With mismatch on and its inputs idle it found no DC point at ff in 19 of 20 seeds under the default solver either, while the same deck without the PFD converged in every seed. The clock stack's threshold offset against the tap ramp gave a ref-to-fb skew of 1.2 to 1.4 ps rms and 3.2 ps at the worst seed. The PFD stays on the kit flip-flops, which carry no mismatch. The design stands in `cells/pfd.sp`, `cells/pfd_ff.sp` and `cells/vcdl.sp` at commit ef98dfe. The tap sampler's own flip-flop is now one subcircuit in its own file, used thirteen times.

## 72. Replay gap of the doubled stage

With twice the current and load in every stage (attempt 3 on the spacing row, 1.778 ps rms at tt over 20 seeds with the fixed 2.5 ps of static error), the mismatch bench at ff stopped on its own check, because the nominal line played from its kept state moved a spacing 0.046 ps from the run it was kept from, against 0.02 ps. The cause was not looked for at first, and entry 76 gives it. The doubled stage and its bias stand in `cells/vcdl_stage.sp` and `cells/bias.sp` at commit ef98dfe.

## 73. Long run without a DC point at a crossing

At ss, 0.665 V, 125 C with passives at 0.8, wire scale 2 and 400 MHz, the lock bench's long run failed under three settings with KLU. The transient never started: the whole IP's DC point from zero was not found under KLU (gmin and source stepping both failed, and the pseudo-transient search stopped at its first step, naming `ref_in` as the first node that no source fixes). From zero under KLU it failed at `vctrl` 0.275 to 0.280 V and passed at 0.285 and 0.292 V. The two solutions found differ only in the stored bit of the tap sampler's flip-flops. The long run now starts its DC point from the step run's solution, and at that crossing it finished on its first setting in 232 CPU-seconds instead of 1222 (static error -0.12 ps, 60 edges, 1.87 mW).

## 74. Regulated pump compensation

The regulated pump of entry 70 settled after the bias restart in 106 ns at tt and did not settle within 150 ns at ss, because each of its three amplifiers was compensated with 500 fF and 10 kohm while it runs on a few microamperes. A first repair doubled the amplifier currents, halved their resistors and halved the Miller capacitors. It settled in 52.6 ns at ss, but the transfer deck then found no DC point under KLU for seed 13 at tt and seed 20 at ff, while the same decks converged on the default solver. The cause was not found, so the amplifiers keep their earlier currents and sizes, and only the compensation changed to 125 fF and 5 kohm. The pump start-up bench then gave 31.8, 49.7 and 30.9 ns at tt, ss and ff after the restart (by hand, wire scale 1), and every seed's transfer deck converged. A transfer deck that finds no DC point under KLU is now run again on the default solver. A larger dummy buffer (a 1600-fin pair) cut its offset from 1.70 to 1.14 mV rms at ss but rang at ff, and with more compensation it let the dummy node drift under a lone pulse, which lowered the transfer gain, so the buffer was left as it was.

## 75. Own PFD flip-flop and the regulated pump without a DC point

The flip-flop of entry 71, four of them cleared with the clock low, found no DC point at ff in 3 of 4 seeds, with every node diverging under gmin stepping, source stepping and the pseudo-transient search. The cleared state is the only solution, but the keeper loops let Newton run away, and the OSDI model has no Newton limiting. Both keepers were put behind transmission gates that the clear opens, the transfer and model benches held `en` low at the DC point as the sequencer does, and the clear device was moved to the top of the master stack, whose inner nodes had been set only by leakage. With a 64-fin clock device the overlap was 30.8, 43.5 and 21.9 ps at tt, ss and ff, the PFD's own skew 0.85 ps rms and 1.8 ps at the worst seed, and every deck of the mismatch, transfer and lock benches found its DC point for all 20 seeds at every corner with the pump of the earlier release. Together with the regulated pump of entry 74 and the doubled stages, every seed's static error lay within 2.7 ps and the spacing figure was 1.41, 1.31 and 1.65 ps at tt, ss and ff (mismatch bench by hand, wire scale 1). The whole IP then found no DC point at ff, in the lock bench's operating point and in its standby deck, under the default solver and KLU, with gmin stepping, source stepping and the transient search all ending in values that were not numbers. Putting back either the pump or the PFD of the earlier release, with everything else unchanged, let both decks converge, and neither the PFD's tap dummies nor any solver option tried changed the result. The cause was not found, so the PFD stays on the kit flip-flops. The design stands on the branch merged at commit b54e24e (cells) and 6a08196 (benches).

## 76. Replay gap from a changed time grid

The replay gap of entry 72 came from the nominal's last pass, not from the replay. In that pass a Newton failure cut one time step from 2.5 to 0.31 ps about 3 ps before the edge of ph7, and the trapezoidal truncation error of the phase buffers' edges, up to about 0.04 ps at 2.5 ps, follows the time grid. Passes normally repeat exactly, because the grid restarts at each corner of the reference source, and the cut moved the grid under one edge only. The line runs of the mismatch bench now take 1.5 ps steps at tt and ss and 1.25 ps at ff, where the gap fell to 0.0001 ps and every spacing lies within 0.003 ps of a run at 1 ps. The retries take steps no longer than the first setting. The doubled stages are in the cells of this release.


## 77. Transfer deck at a KLU DC point

In the sign-off run of commit 72e440c, seed 13 at tt and wire scale 2 gave a static error of -5.02 ps, against -0.94 ps at wire scale 1, with 0.35% of up-to-down mismatch. By hand, the same transfer deck at the bench's lock `vctrl` of 0.28562 V gave +0.050 and +0.164 fC at -3 and +3 ps under KLU, and -0.087 and +0.164 fC on the default solver, a zero near -1.0 ps. KLU had found a DC point away from the default solver's, and the first compares carried its relaxation. The transfer deck now runs on the default solver, DC point and transient. By hand on commit 6cce2a8 with that change (`seedstatic` through the mismatch bench's own seed loop, 20 seeds at tt with wire scale 2 at 0.28562 V and at ff with wire scale 2), seed 13 gave -0.91 ps, and every other seed agreed with the sign-off run within 0.01 ps. Its CPU time is not compared here, because those runs shared the machine with other work.

## 78. Other factors through twelve combiner cells

A first phase select for 3x, 2x and 1x split the period into twelve one-spacing windows, each with one pull-up and one pull-down stack, on twelve combiner cells with fixed routes and a decode of `mult` from kit cells, so that every `ph` and `phb` kept one load in every mode. Cells 6 to 11 took the place of the dummy loads. On a development branch, whose commits did not reach this repository, every factor locked with the right count and a duty within 47 to 53% at tt in a whole-IP run started in lock (`factors` bench, 1x also at 30% and 70% reference duty), but at 6x the mismatch bench at ss and wire scale 1 gave a duty of 53.19% for seed 17, against 50.74% at worst on the six-cell combiner, and the nominal duty moved by +0.9 points at ss and -0.4 at ff. With the mismatch of cells 6 to 11 switched off the spread fell back to that of the six-cell combiner, so the disabled cells, whose opening devices still switch onto `x` at 6x, cause it. A disabled stack also left its inner nodes to leakage at the DC point until a weak hold device was added, and the mismatch deck's DC point at ss then took 294 CPU-seconds against 15. The change is not in the cells. A second attempt on the same branch put the extra windows on a leaf cell whose enable device sits next to `x`, so that a disabled stack reaches `x` only through the enable's drain, with a weak hold on the enable node, which otherwise floated past a rail under mismatch at the DC point. The mismatch bench at ss and wire scale 1 then gave 49.16 to 51.58% over the 20 seeds, inside the row but about one point wider than the six-cell combiner, with the spur at -30.75 dBc and the spacing at 1.341 ps, and the factor bench met every factor row at tt. It was not run at the other corners and wire scales, and its locked run at ss found no DC point, so it is not in the cells either.

## 79. Duty detector offsets

The first duty detector shared one comparator between the two checks through transmission gates, which isolated its inputs from the averaging capacitors. The strobe's kickback then dipped both inputs by about 120 mV on unequal loads, a nominal offset of -4.5 and +3.6 mV for the two checks at tt. Each check now has its own comparator on its own equal RC nodes, with the strobe gated by `sel` and the flags selected after the latch. A NAND latch on the comparator's raw outputs loaded them by the state it held and gave 3.5 mV of hysteresis, so equal inverters now drive a NOR latch. With 170 fins a side the offset sigma was 2.4 to 2.6 mV and the worst high trip 54.91%, and with 256 fins 54.90% at ss, both under 0.1% from the limit, so each pair has 384 fins. The edges of `clk_outb` put the high trip 0.10 to 0.22% high with a reference of 0.46 of the sum, so the high reference is 6/13 of the sum (0.4615), which stays ratiometric. Each latch is bistable between strobes, so the offset decks start every DC point from the reset state.

## 80. Spacing sampler, attempt 1

The first spacing sampler (`cells/spacemon.sp`) selects phases k and k+1 through NAND gates onto two paths, shapes each with four parallel delay stages on the line's bias and band, delays path a through a replica of four more stages with offset banks, and decides with a cross-coupled arbiter and a flag register. A replica driven straight from a sharp phase edge ran 4.4 to 9.3% of a stage fast, so each path now has its own shaping stage. With phase k+1 in another position of the select stack than phase k, pairs differed by up to 4 ps, and each path now takes its phase through the same merge position. The offset banks copy a share of a stage node's switched capacitors but not its fixed load of about 42 fF, so in band 0 at ss the offset fell to 6.7 ps and 4 of 8 seeds tripped below 6 ps at 667 MHz. Four parallel stages left 1.43 ps rms of random offset at 400 MHz, and 7 of 20 seeds tripped above 10 ps at tt (bench by hand on commit a0ac350 of a development branch). Sixteen parallel stages, or a trim against the mean spacing (the twelve spacings sum to one period), would be needed. The sampler also drew 2.75 mW while a pair was selected at tt against 0.2 mW in the plan, and its bench took 2720 CPU-seconds at tt, so it runs by hand only and is not placed in the top level.

## 81. Loop gain near lock above the DC pump current

The model took the pump gain from the DC currents with one switch on, and at ff its bandwidth of 36.1 / 34.6 MHz at the band ends and 38.4 MHz at the lock point sat inside the row. Near zero skew the PFD and pump deliver more charge a picosecond than the DC current, so the loop that rests there runs faster. In the transfer deck at ff, 0.3207 V and wire scale 1 (by hand on commit fd6167a, steps of 2 and 0.5 ps), the width of the up pulse less that of the dn pulse grew 1.30 ps for each ps of skew within 2 ps of zero and 1.04 ps beyond 6 ps. The pulse of the edge that arrives second starts about 0.7 ps later and ends about 1.3 ps earlier, against the first, at 20 ps of skew than at zero skew, and within a few ps of zero the two edges share that penalty, so the width difference grows faster than the skew. The second flip-flop output rises while both clear gates switch and the first rises alone, which is the likely cause, but no run has isolated it. The model bench now takes the slope of net charge per compare within 2 ps of the zero at the lock `vctrl` and scales the small-signal gain by its ratio to the DC current, 1.15 to 1.26 over the corners and crossings. At 0.92 pF the bandwidth at ff then rose to 48.9 MHz at the lock point (model bench by hand on commit 7ac5f31), so the filter capacitor is 1.12 pF, which centres the nominal ss and ff corners, the widest pair, in the row. Each compare's charge also moves the next one's by about 4% of the skew step between them, so the bench runs every skew twice and keeps the second compare. At a 1 ps step the first gain decks stopped as a garbled waveform, because ngspice wrote the tiny steps at a source breakpoint with one printed time, so the transfer deck now writes twelve digits. Buffers between the flip-flop outputs and the clear gates were not tried, because they lengthen the reset loop, whose overlap at ss has 15 ps to spare at wire scale 2, and the PFD's DC point with the regulated pump was lost at ff when it last changed (entry 75), so the PFD is unchanged.
