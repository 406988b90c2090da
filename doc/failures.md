# Design failures

The design failures met while building the phase multiplier are listed below in the order they were found. Each entry gives what failed, its cause and the fix, so that a later change does not bring it back.

## 1. Kit cell netlists rejected by the OSDI model

The standard-cell SPICE netlists of the kit name their FinFETs `M...` and give a width `W`. The OSDI BSIM-CMG model in ngspice rejects both, first with "incorrect model type" and then with "unknown parameter (w)". The fix is `tools/kitcells.py`, which writes a copy of each netlist under `build/kit` with N-prefixed devices and no `W`.
