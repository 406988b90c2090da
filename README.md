# phasemult

phasemult is an edge-combining DLL frequency multiplier on ASAP7 FinFETs for the receive lanes of a serial link. A 12-stage current-starved delay line locks to one period of a 400 to 667 MHz reference. Its twelve phases and a 6x clock of 2.4 to 4.0 GHz leave the block, at 0.7 V from -40 to 125 C. Every analog block is hand-written transistor-level SPICE, the control logic is SystemVerilog, and a phase-domain model in Python takes its parameters from the block benches.

```
 ref_in -> [rx] -> ref_buf -> [stage 0] -tap0-> [stage 1] ... [stage 12] -tap12-> [stage 13]
              |       |            |                                  |
              |       |            +------------> [PFD] <-------------+
              |       |                             | up, dn
              |       |                          [pump] -> vctrl (1 pF, preset to vhi)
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
| reference range covered | 400 to 667 MHz | 133 to 762 MHz at ss, 316 to 1648 MHz at ff (first edge) | line bench, sign-off run on commit 37932cf, wire scale 1, transistors |
| PFD overlap | at most 110 ps | 58.5 ps at tt, 93.1 ps at ss | PFD bench, sign-off run on commit 37932cf, transistors |
| zero of the PFD and pump transfer | within 1 ps | 0.15 ps at tt, 0.42 ps at ss | transfer bench, sign-off run on commit 37932cf, transistors |
| pump mismatch after power-up | within 1.5%, settled in 96 ns | at most 0.23%, settled in 15 to 37 ns | pump start-up bench, sign-off run on commit 37932cf, transistors |
| lock flag of the logic | asserted and held | cycle 362 at tt, 272 at ss, 459 at ff, held | lock bench settling run, sign-off run on commit 37932cf, RTL around the model |
| static phase error | at most 4 ps | 1.02 to 1.50 ps at tt, 1.47 to 1.83 ps at ss, 0.63 to 1.03 ps at ff | lock bench transistor run, sign-off run on commit 37932cf |
| output edges in ten periods | 60 | 60 at every corner | lock bench transistor run, sign-off run on commit 37932cf |
| power in lock | at most 16 mW | 1.87 mW at tt | lock bench transistor run, sign-off run on commit 37932cf |
| loop bandwidth at both ends of the band | 10 to 40 MHz | 16.1 to 25.3 at tt, 8.6 to 9.3 at ss, 25.5 to 41.5 at ff, missed | model bench, sign-off run on commit 37932cf, wire scale 1, model |
| model against transistors | within 20% | 3.5% at tt, 8.6 to 8.8% at ss, 4.1 to 4.2% at ff | lock bench, sign-off run on commit 37932cf |
| missing reference: detection, supply | 10 to 30 ns, at most 1000 uA | 17.1 and 17.2 ns, 559 uA at tt | missing-reference bench, sign-off run on commit 37932cf, transistors |
| random jitter, 1 to 100 MHz | at most 4 ps | 0.46 ps at tt, 0.58 ps at ss, 0.40 ps at ff | noise bench, sign-off run on commit 2b849f0, estimate from simulated sensitivities and `.noise` |
| phase spacing error over 20 seeds | at most 2 ps rms | 1.968 ps at tt, 2.49 ps at ff (6 seeds), missed | mismatch bench by hand on the cells of commit ce87be4, transistors |
| duty cycle, every seed | 47 to 53% | 49.04 to 50.43% at tt, ss and ff | mismatch bench by hand, as above |
| spur at 667 MHz offset, worst seed | at most -23 dBc | -24.3 dBc at tt | mismatch bench by hand, as above |
| logic bench, reset test | no failure, no unknown output | 0, 0 | logic bench, Icarus and cocotb |
| CPU time of `.ci/run` | 200 CPU-minutes | about 340, missed | benches' own CPU figures in the sign-off run on commit 2b849f0, datasheet section 7 |

The sign-off run of `.ci/run` on a clean clone of commit 2b849f0 (8 cores, empty HOME) took 57 min 54 s and ended SIGNOFF OPEN: every row and fault that failed is on the pending list. Its benches report about 340 CPU-minutes in all, 60 of them for the new noise bench, so a 2-core machine would take nearly three hours. The mismatch bench, at about 75 CPU-minutes a corner, runs outside CI.

The loop settles within 2 ps of zero phase error at every corner, where the first closed loop held tap 12 159 ps ahead of tap 0, and the model follows the transistors' phase step within 9%. The up source of the pump is matched to the down source by construction and its servo settles within the bias-settle time, the PFD's overlap is within its budget, and the DC point of the whole IP is defined by the reference detector. The random jitter estimate is 0.40 to 0.58 ps against 4 ps. The bandwidth spread over the band and the corners, the phase spacing at ff, the band overlap at the hot and fast crossings and the CPU time of the benches are open, as are the blocks not yet built. Every unmet row and every part not yet built is listed in `signoff/pending`.

## Tools

The project needs ngspice 45 with OSDI and its `d_cosim` code model for Icarus, Icarus Verilog 13 with `libvvp`, the ASAP7 kit under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt` (cocotb among them).

It also needs `signoff`, the project's sign-off command, installed on the machine. `make test` runs it on `signoff/phasemult.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Set-up

On a fresh machine with the tools above, these two commands run the main job (the closed loop at typical) and the tests:

    python3 -m pip install -r requirements.txt && make lock
    make test

`make line`, `make pump`, `make pfd`, `make comb`, `make model`, `make pumpstart`, `make transfer`, `make refloss`, `make noise` and `make mismatch` run one bench at `CORNER` (default tt) and `WIRE_SCALE` (default 1). The mismatch bench takes about 75 CPU-minutes a corner and is not part of CI. `make logic` runs the logic bench, and `make lock-full` runs the transistor lock with the logic inside the deck, which takes about an hour of CPU. `make crossings` runs the block benches at the crossings of the specification's ranges, about four CPU-hours. `make margins RUN="..."` writes the datasheet's wire-load margin table from a sign-off run's `spec/values.csv`. `make plots` redraws the figures in `doc/`. CI runs `.ci/run`, which installs what it uses and then runs `make test`.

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
| `tools/` | kit cell conversion, wire-load margin report |
