# phasemult datasheet

## 1. Description

phasemult is a delay-locked frequency multiplier for the receive lanes of a multi-lane serial link, designed on the ASAP7 FinFET kit. A 12-stage current-starved delay line is locked to one period of a 400 to 667 MHz reference. Its twelve taps leave the block as equally spaced phases, and pairs of phases drive six combiner cells whose shared node toggles on each selected rising edge, so a 6x clock of 2.4 to 4.0 GHz is built without an oscillator in the path. The supply is 0.7 V (0.665 to 0.735 V) over -40 to 125 C.

This release holds every analog block of the loop and the output path as transistor-level SPICE. The logic, the phase-domain model, the production-test monitor and the tap sampler are not built yet (section 7).

## 2. Blocks

The loop and the output path are built from the cells below. Every cell is one hand-written subcircuit in `cells/`, and every FinFET of the project's own cells carries a threshold offset for mismatch runs.

| block | file | function |
|---|---|---|
| input receiver | `rx.sp` | two inverters that square the reference into `ref_buf` |
| delay stage | `vcdl_stage.sp` | two current-starved inverters, three binary switched loads on each node |
| delay line | `vcdl.sp` | stage 0, twelve line stages and stage 13, with equal loads on taps 0 to 13 |
| bias generator | `bias.sp` | regulated V-to-I, stage and pump bias from one master, control window |
| PFD | `pfd.sp` | two kit flip-flops with delayed reset, enable retimed by tap 0 |
| charge pump | `cp.sp` | current steering, up current servoed to the down current by a replica |
| loop filter | `lf.sp` | one 1 pF capacitor and the preset switch to `vhi` |
| tap buffer | `tapbuf.sp` | `ph` and `phb` with matched delay |
| phase select | `phsel.sp` | routes for the 6x windows and matching dummy loads |
| combiner cell | `comb_cell.sp` | pull-up and pull-down windows onto the shared node `x` |
| output buffer | `outbuf.sp` | tapered chain into 50 fF, and `clk_outb` |
| top level | `phasemult.sp` | connects all of the above |

The reference passes stage 0 before the line, so both PFD inputs are starved-stage edges with the same slope. Stage 13 loads tap 12 like every other tap. Taps 0 and 12 clock two flip-flops each in the PFD, and every other tap carries two kit inverters with the same clock-pin gates. Until the tap sampler is built, one kit inverter on every tap stands in for its D pin.

## 3. Ports

The top-level subcircuit `phasemult` has the ports below. Supplies are `vdd` and `vss`.

| port | direction | function |
|---|---|---|
| `ref_in` | in | reference, 400 to 667 MHz, CMOS levels |
| `ph[11:0]` | out | phases, `ph0` = tap 12, `ph[k]` = tap k, each for 4 fF |
| `clk_out`, `clk_outb` | out | 6x clock and its complement, 50 fF on `clk_out` |
| `band[2:0]` | in | coarse band, 0 is the fastest |
| `preset` | in | ties `vctrl` to `vhi` while high |
| `pfd_en` | in | enables the PFD, retimed by tap 0 |
| `bias_en` | in | enables the bias generator |
| `mult[1:0]` | in | multiplication factor, 00 is 6x (the only factor built) |

## 4. Operation

The bias generator forces the control voltage `vctrl` across a degeneration resistor with a PMOS-input error amplifier, so the master current is `vctrl / R` and the stage current is eight times that. The control window `vlo` to `vhi` is a fixed share of the supply, which fixes it in current as a share of `vdd / R`. The window is 0.200 to 0.330 V at typical.

Each stage is two current-starved inverters. Eight bands switch 26, 52 and 104 fF onto both nodes of every stage, on top of a fixed 45 fF. The line delay from tap 0 to tap 12 spans the ranges in the table below (line bench in the sign-off run of CI, transistors, wire scale 1). Doubling the wire load moves each figure by less than 0.3%.

| corner | band 0 at `vhi` | band 7 at `vlo` | lowest `fref` | highest `fref` | least overlap |
|---|---|---|---|---|---|
| tt | 0.89 ns | 4.93 ns | 203 MHz | 1122 MHz | 16.9% |
| ss | 1.31 ns | 7.53 ns | 133 MHz | 761 MHz | 13.3% |
| ff | 0.61 ns | 3.17 ns | 316 MHz | 1645 MHz | 20.8% |

To start, the band is chosen with `preset` high, the loop is released, and the PFD is enabled just after a tap-0 edge, so the first edge that it sees is tap 12. The pump current follows the stage current (0.4 of the master), so the loop gain per cycle is set near 0.15 with the 1 pF filter. At typical the loop settles from a 25% phase error in 34 cycles (section 5).

The combiner cell i pulls `x` up while `ph[2i]` is high and `ph[2i+1]` is low, and down while `ph[2i+1]` is high and `ph[2i+2]` is low. The windows open and close on rising phase edges only, so the reference duty cycle does not reach the output.

## 5. Results

The figures below were measured on the schematic with transistors, in the sign-off run that `.ci/run` made on a clean clone of this release. The bench and wire scale are named in the last column.

| figure | limit | value | corner | run |
|---|---|---|---|---|
| lowest reference reached | at most 400 MHz | 133, 203, 316 MHz | ss, tt, ff | line bench, wire scale 1 |
| highest reference reached | at least 667 MHz | 761, 1122, 1645 MHz | ss, tt, ff | line bench, wire scale 1 |
| least band overlap | at least 10% | 13.3, 16.9, 20.8% | ss, tt, ff | line bench, wire scale 1 |
| closed loop settled and held | 1 | 1, 1 | tt | lock bench, wire scale 1 and 2 |
| static phase error | at most 4 ps | 158.8, 165.4 ps, missed | tt | lock bench, wire scale 1 and 2 |
| output edges in ten periods | 60 | 60, 60 | tt | lock bench, wire scale 1 and 2 |
| power in lock | at most 16 mW | 1.51, 1.52 mW | tt | lock bench, wire scale 1 and 2 |
| pump mismatch at `vlo`, mid, `vhi` | within 1.5% | 0.016, 0.001, -0.007% | tt | pump bench |
| PFD overlap | at most 110 ps | 112.6, 118.1 ps, missed | tt | PFD bench, wire scale 1 and 2 |
| output duty cycle, no mismatch | 47 to 53% | 49.77% | tt | combiner bench, run by hand |
| tap buffer `ph` to `phb` skew | within 1.5 ps | 0.25 ps | tt | combiner bench, run by hand |

The loop settles in 34 cycles from a 25% phase error, but it holds tap 12 159 ps ahead of tap 0, which is far outside the static phase error row. An earlier run of the same loop, with earlier revisions of the pump and the output path and started from a DC operating point, settled at -3.7 ps. The offset appeared with the final revisions of those blocks, and its cause has not been found yet. The pump bench shows up and down currents matched within 0.1%, so the pump alone does not explain it.

A closed-loop run takes 1477 to 1593 s of CPU time on one thread at the three corners, and the whole `.ci/run` took 36 min 14 s on 8 cores. At the other corners the loop also settles and holds, with 60 output edges in ten periods, but with tap 12 ahead by 193 to 200 ps at ss and 120 to 124 ps at ff. Loop bandwidth, phase spacing, duty cycle and spur over mismatch, random jitter and the monitor rows are not measured yet, because the model, the mismatch bench, the noise estimate and the monitor do not exist.

## 6. Benches

Every bench is a Python script or a plain ngspice deck in `bench/`. The command benches read the corner header and the cell netlist that `signoff` hands them.

| bench | what it measures | rows |
|---|---|---|
| `line.py` | line delay at `vlo` and `vhi` of every band, with the bias block's window, rx, PFD, pump and tap buffers around the line | `fref_min`, `fref_max`, `band_overlap` |
| `lock.py` | band probes, then the whole IP from power-up with `vctrl` at `vhi`, until the cycle limit | `lock_typical`, `lock_all_corners`, `static_phase_error`, `output_count`, `power` |
| `pump.sp` | up and down currents at `vlo`, mid-window and `vhi`, and the charge of a 100 ps overlap | `pump_match_vlo`, `pump_match_mid`, `pump_match_vhi` |
| `pfd.sp` | overlap for equal inputs, widths for 20 ps leads, first pulse after enable | `pfd_overlap` |
| `comb.sp` | tap buffers, phase select, combiner and output buffer from ideal-timed taps | none yet |

## 7. Open items

Every row that is not met, and every block of the specification that is not built, is listed in `signoff/pending`, which CI prints. The main ones are the logic, the phase-domain model, the mismatch bench, the noise estimate, the production-test monitor and the tap sampler.

### 7.1 Rules for the production-test monitor

A second reading of the plan found three faults in the monitor, which is not built yet. Its design must keep to the rules below, and its bench must show each one.

| rule | reason |
|---|---|
| The spacing sampler's offset is programmable, with at least two settings chosen by reference frequency (about 6% and 4.5% of the replica load), and the spacing threshold is run at 400 MHz as well as 667 MHz. | A fixed 6.4% share trips at 8 ps at 667 MHz but at 13.3 ps at 400 MHz, above the 10 ps limit below about 533 MHz. |
| The monitor thresholds are run over the 20 mismatch seeds, with about 170 fins a side in the comparator and a larger or trimmed spacing replica and arbiter. | With 40 fins a side the 3-sigma offset is 2% of duty, and the replica's 1.1 ps sigma moves the 8 ps trip to 11.3 ps. |
| The duty reference is 0.46 of the sum of `clk_out` and `clk_outb` (equal summing resistors and a third to `vss`), compared with the average of `clk_out` for low duty and of `clk_outb` for high duty. | A divider between the two averages equals the average of `clk_out` only at 50% duty, so both selections would trip at 50%. |
