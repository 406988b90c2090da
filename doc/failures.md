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
