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
| PFD overlap | at most 110 ps | 58.5 ps at tt, 93.1 ps at ss | PFD bench, sign-off run on commit a257bd8, transistors |
| zero of the PFD and pump transfer | within 1 ps | 0.05 ps at tt, 0.47 ps at ss | transfer bench, sign-off run on commit a257bd8, transistors |
| pump mismatch after power-up | within 1.5%, settled in 96 ns | at most 0.32%, settled in 16 to 38 ns | pump start-up bench, sign-off run on commit a257bd8, transistors |
| lock flag of the logic | asserted and held | cycle 363 at tt, 272 at ss, 459 at ff, held | lock bench settling run, sign-off run on commit a257bd8, RTL around the model |
| static phase error | at most 4 ps | 0.00 ps at tt, 0.16 ps at ss, 0.37 ps at ff, 0.14 ps at tt and wire scale 2 | lock bench by hand on commits 81cf268 and 2692c52, zero of the pump charge between the step and long transistor runs |
| output edges in ten periods | 60 | 60 at every corner | lock bench transistor run, sign-off run on commit a257bd8 |
| power in lock | at most 16 mW | 2.06 mW at tt | lock bench transistor run, sign-off run on commit a257bd8 |
| loop bandwidth at both ends of the band | 10 to 40 MHz | 19.6 to 20.3 at tt, 10.7 to 11.8 at ss, 35.2 to 35.4 at ff, 10.6 to 36.8 at the crossings | model bench, sign-off run on commit a257bd8, model with transistor block decks |
| model against transistors | within 20% | 2.3 to 2.6% at tt, 4.3 to 4.6% at ss, 10.1 to 10.4% at ff | lock bench, sign-off run on commit a257bd8 |
| missing reference: detection, supply | 10 to 30 ns, at most 1000 uA | 17.1 and 17.2 ns, 889 uA at tt | missing-reference bench, sign-off run on commit a257bd8, transistors |
| random jitter, 1 to 100 MHz | at most 4 ps | 0.62 ps at tt, 0.76 ps at ss, 0.65 ps at ff | noise bench, sign-off run on commit a257bd8, estimate from simulated sensitivities and `.noise` |
| phase spacing error over 20 seeds | at most 2 ps rms | 1.968 ps at tt, 2.49 ps at ff (6 seeds), missed | mismatch bench by hand on the cells of commit ce87be4, transistors |
| duty cycle, every seed | 47 to 53% | 49.04 to 50.43% at tt, ss and ff | mismatch bench by hand, as above |
| spur at 667 MHz offset, worst seed | at most -23 dBc | -24.3 dBc at tt | mismatch bench by hand, as above |
| logic bench, reset test | no failure, no unknown output | 0, 0 | logic bench, Icarus and cocotb |
| time of `.ci/run` | 90 min on 8 cores, each bench inside its CPU budget | 64 min 17 s and 369.2 CPU-minutes; line, noise, lock and missing-reference benches over their budgets at one corner each, missed | `.ci/run` on a clean clone of commit a257bd8, Intel Xeon at 2.00 GHz, datasheet section 7 |

The sign-off run of `.ci/run` on a clean clone of commit a257bd8 (8 cores, empty HOME) took 64 min 17 s and 369.2 CPU-minutes, and ended SIGNOFF OPEN: every row that failed is on the pending list, and all three planted faults were caught. A 2-core machine would take about three hours. The mismatch bench, at about 75 CPU-minutes a corner, runs outside CI.

The bias generator is a regulated V-to-I whose master current is `vctrl / R` from the bottom to the top of the control window at every corner and at seven crossings of the ranges. Its amplifier drives only a master and two copies, and the stage lines settle through diodes, so the stage bias follows `vctrl` with a lag of 0.38 to 1.53 ns, a pole at least 8.8 times the loop bandwidth. With the loop gain taken for a part that locks at each end of its band, the bandwidth is 10.6 to 39.2 MHz over the corners and crossings. The static phase error is the zero of the pump charge per compare between two transistor runs, one started 3% of a period short and one about 6 ps long, so compares of both signs lie around it. By hand it is 0.00 ps at tt, 0.16 ps at ss and 0.37 ps at ff, where the sign-off run of commit a257bd8, from the short run alone, gave up to 2.24 ps. The model follows the transistors' phase step within 10.4%, and the random jitter estimate is 0.57 to 0.76 ps against 4 ps. The phase spacing at ff, the CPU time of four benches, and the blocks not yet built are open. Every unmet row and every part not yet built is listed in `signoff/pending`.

## Tools

The project needs ngspice 45 with OSDI and its `d_cosim` code model for Icarus, Icarus Verilog 13 with `libvvp`, the ASAP7 kit under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt` (cocotb among them).

It also needs `signoff`, the project's sign-off command, installed on the machine. `make test` runs it on `signoff/phasemult.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Set-up

On a fresh machine with the tools above, these two commands run the main job (the closed loop at typical) and the tests:

    python3 -m pip install -r requirements.txt && make lock
    make test

`make line`, `make pump`, `make pfd`, `make comb`, `make model`, `make pumpstart`, `make transfer`, `make refloss`, `make noise`, `make mismatch` and `make biasmismatch` run one bench at `CORNER` (default tt) and `WIRE_SCALE` (default 1). The mismatch bench takes about 75 CPU-minutes a corner and is not part of CI. `make logic` runs the logic bench, and `make corner-params` remakes the logic bench's typical model parameters from a model bench run (about 4 CPU-minutes), and a unit test holds the committed file to the generator's output. `make lock-full` runs the transistor lock with the logic inside the deck, which takes about an hour of CPU. `make recovery` runs the whole IP with the logic inside the deck through lock, a reference stopped for 50 periods and the relock, at about 1.5 CPU-hours (datasheet section 6.10). `make crossings` runs the block benches at the crossings of the specification's ranges, about 4.5 CPU-hours, and the sign-off run keeps its three worst crossings as rows. `make margins RUN="..."` writes the datasheet's wire-load margin table from a sign-off run's `spec/values.csv`. `make plots` redraws the figures in `doc/`. CI runs `.ci/run`, which installs what it uses and then runs `make test`.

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
