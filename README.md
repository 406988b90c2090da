# phasemult

phasemult is an edge-combining DLL frequency multiplier on ASAP7 FinFETs for the receive lanes of a serial link. A 12-stage current-starved delay line locks to one period of a 400 to 667 MHz reference. Its twelve phases and a 6x clock of 2.4 to 4.0 GHz leave the block, at 0.7 V from -40 to 125 C. Every analog block is hand-written transistor-level SPICE, the control logic is SystemVerilog, and a phase-domain model in Python takes its parameters from the block benches.

```
 ref_in -> [rx] -> ref_buf -> [stage 0] -tap0-> [stage 1] ... [stage 12] -tap12-> [stage 13]
              |       |            |                                  |
              |       |            +------------> [PFD] <-------------+
              |       |                             | up, dn
              |       |                          [pump] -> vctrl (0.92 pF, preset to vhi)
              |       |                             |
              |       |                   [bias] <--+--> vbn, vbp to every stage, icp to the pump
              |       +-> [refdet] -> ref_lost (holds x, clears the logic)
              +-> logic clock          tap0 clocks [tap sampler] on taps 1..13 -> q[13:1] -> [logic]
                                                                        -> band, preset, pfd_en

 tap k -> [tap buffer] -> ph[k], phb[k] -> [phase select] -> 6 x [combiner cell] -> x -> [output buffer] -> clk_out
```

## Results

The table gives the main figures of this release. No layout exists on this kit, so every figure comes from the schematic with estimated wire loads, or from the model where it says so. `doc/datasheet.md` holds the rest, with the run that made each figure.

| figure | limit | measured | run |
|---|---|---|---|
| reference range covered | 400 to 667 MHz | 121 to 785 MHz at ss, 271 to 1668 MHz at ff (first edge) | line bench, sign-off run on commit a257bd8, wire scale 1, transistors |
| band overlap | at least 10% | 27.4% at ss, 14.7% at the worst crossing (ss, 0.665 V, 125 C, passives 0.8) | line bench, sign-off run on commit a257bd8, wire scale 2, transistors |
| PFD overlap | at most 110 ps | 59.5 ps at tt, 94.7 ps at ss, pump on the bias block | PFD bench, sign-off run on commit ec14b57, transistors |
| zero of the PFD and pump transfer | within 1 ps | 0.05 ps at tt, 0.47 ps at ss | transfer bench, sign-off run on commit a257bd8, transistors |
| pump mismatch after power-up | within 1.5%, settled in 96 ns | at most 0.32%, settled in 16 to 38 ns | pump start-up bench, sign-off run on commit a257bd8, transistors |
| lock flag of the logic | asserted and held | cycle 363 at tt, 272 at ss, 459 at ff, held | lock bench settling run, sign-off run on commit ec14b57, RTL around the model |
| static phase error | at most 4 ps | 0.00 to 0.14 ps at tt, 0.01 to 0.16 ps at ss, 0.40 to 0.44 ps at ff; 0.41 ps at ss and 0.04 ps at ff at 400 MHz | lock bench, sign-off run on commit ec14b57, zero of the pump charge between compares of both signs of two transistor runs; 400 MHz by hand on commit b5c6712 |
| output edges in ten periods | 60 | 60 at every corner, on periods within 8 ps of lock | lock bench long transistor run, sign-off run on commit ec14b57 |
| power in lock | at most 16 mW | 2.03 mW at tt | lock bench long transistor run, sign-off run on commit ec14b57 |
| loop bandwidth at both ends of the band | 10 to 40 MHz | 19.6 to 20.3 at tt, 10.7 to 11.8 at ss, 35.2 to 35.4 at ff, 10.6 to 36.8 at the crossings | model bench, sign-off run on commit a257bd8, model with transistor block decks |
| model against transistors | within 20% | 2.3 to 2.6% at tt, 4.3 to 4.6% at ss, 10.0 to 10.3% at ff | lock bench step run, sign-off run on commit ec14b57 |
| missing reference: detection, supply | 10 to 30 ns, at most 1000 uA | 17.1 and 17.2 ns, 886 uA at tt | missing-reference bench, sign-off run on commit ec14b57, transistors |
| random jitter, 1 to 100 MHz | at most 4 ps | 0.62 ps at tt, 0.76 ps at ss, 0.65 ps at ff | noise bench, sign-off run on commit a257bd8, estimate from simulated sensitivities and `.noise` |
| phase spacing error over 20 seeds | at most 2 ps rms | 2.03 ps at tt, 1.86 ps at ss, 2.40 ps at ff, missed at tt and ff | mismatch bench, sign-off runs on commits 6c67a54 and f41c547, transistors, 2.5 ps of static error in ph0 to ph1 |
| duty cycle, every seed | 47 to 53% | 49.06 to 51.57% at every corner and wire scale | mismatch bench, as above |
| spur at 667 MHz offset, worst seed | at most -23 dBc | -25.98 dBc at ff | mismatch bench, as above |
| logic bench, reset test | no failure, no unknown output, FAIL held | 0, 0, `cal_fail` held 1000 cycles in every failing case | logic bench, Icarus and cocotb, sign-off run on commit ec14b57 |
| recovery from a lost reference | relock in the right band | relocked in band 2, 26 cycles after the restart, `clk_out` 1 uV from its rail and 811 uA while stopped | `make recovery` by hand on commit c2b7cde, tt, whole IP with the logic in the deck, band override and short counts |
| time of `.ci/run` | 90 min on 8 cores, each bench inside its CPU budget | 40 min 25 s and 253.3 CPU-minutes on a machine 2.4 to 3.3 times as fast as the slowest seen, so about 100 to 120 minutes there by that ratio (not run there), with the lock, mismatch, line and noise benches over their budgets, missed | `.ci/run` on a clean clone of commit f41c547, AMD EPYC family 25, 8 cores, datasheet section 7 |

The sign-off run of `.ci/run` on a clean clone of commit f41c547 (8 cores, empty HOME) took 40 min 25 s and 253.3 CPU-minutes on an AMD EPYC (family 25), and ended SIGNOFF OPEN: every row that failed is on the pending list, and all three planted faults were caught. It and the run of commit 6c67a54 are the first to hold the mismatch bench, whose 20 seeds at every corner and wire scale took 774 to 1112 CPU-seconds a run there.

The bias generator is a regulated V-to-I whose master current is `vctrl / R` from the bottom to the top of the control window at every corner and at seven crossings of the ranges, and the stage bias follows `vctrl` with a pole at least 8.1 times the loop bandwidth. With the loop gain taken for a part that locks at each end of its band, the bandwidth is 10.6 to 39.2 MHz over the corners and crossings. The lock bench runs the whole IP twice on transistors, once started 3% of a period short and once about 6 ps long, so the static phase error is the zero of the pump charge per compare between compares of both signs. It is at most 0.44 ps at every corner, wire scale and both ends of the reference range, where the short run alone had given up to 2.24 ps by a line taken past the skews it reached. The edges and power are taken on periods within 8 ps of lock. The model follows the transistors' phase step within 10.3%, and the random jitter estimate is 0.57 to 0.76 ps against 4 ps. A calibration failure now holds `cal_fail` until it is cleared, and the whole IP with the logic in the deck relocks after the reference stops for 50 periods. The mismatch bench plays one pass of each seed from the nominal line's kept state, and every seed meets the duty and spur rows. The phase spacing at tt and ff, the CPU time of the lock and mismatch benches, and the blocks not yet built are open. Every unmet row and every part not yet built is listed in `signoff/pending`.

## Tools

The project needs ngspice 45 with OSDI and its `d_cosim` code model for Icarus, Icarus Verilog 13 with `libvvp`, the ASAP7 kit under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt` (cocotb among them).

It also needs `signoff`, the project's sign-off command, installed on the machine. `make test` runs it on `signoff/phasemult.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Set-up

On a fresh machine with the tools above, these two commands run the main job (the closed loop at typical) and the tests:

    python3 -m pip install -r requirements.txt && make lock
    make test

`make line`, `make pump`, `make pfd`, `make comb`, `make model`, `make pumpstart`, `make transfer`, `make refloss`, `make noise`, `make mismatch` and `make biasmismatch` run one bench at `CORNER` (default tt) and `WIRE_SCALE` (default 1). `make logic` runs the logic bench, and `make corner-params` remakes the logic bench's typical model parameters from a model bench run (about 4 CPU-minutes), and a unit test holds the committed file to the generator's output. `make lock-full` runs the transistor lock with the logic inside the deck, which takes about an hour of CPU. `make recovery` runs the whole IP with the logic inside the deck through lock, a reference stopped for 50 periods and the relock, at about 1.5 CPU-hours (datasheet section 6.10). `make crossings` runs the block benches at the crossings of the specification's ranges, about 4.5 CPU-hours, and the sign-off run keeps its three worst crossings as rows. `make margins RUN="..."` writes the datasheet's wire-load margin table from a sign-off run's `spec/values.csv`. `make plots` redraws the figures in `doc/`. CI runs `.ci/run`, which installs what it uses and then runs `make test`.

## Layout

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | control logic in SystemVerilog |
| `model/` | phase-domain model |
| `bench/` | bench decks, scripts and the logic's testbenches |
| `phasemult/` | deck assembly, ngspice runner and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
| `tests/` | unit tests of the measurement code, and the planted faults |
| `tools/` | kit cell conversion, wire-load margin report, model corner files |
