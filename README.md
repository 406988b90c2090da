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
| pump mismatch after power-up and after the bias restart | within 1.5%, settled in 96 ns | at most 0.32%, settled in 16.7 to 38.7 ns | pump start-up bench, sign-off run on commit ba9f18b, transistors |
| lock flag of the logic | asserted and held | cycle 363 at tt, 272 at ss, 459 at ff, held | lock bench settling run, sign-off run on commit ec14b57, RTL around the model |
| static phase error | at most 4 ps | 0.00 to 0.14 ps at tt, 0.01 to 0.16 ps at ss, 0.40 to 0.44 ps at ff; 0.41 ps at ss and 0.04 ps at ff at 400 MHz | lock bench, sign-off run on commit ec14b57, zero of the pump charge between compares of both signs of two transistor runs; 400 MHz by hand on commit b5c6712 |
| static phase error of every mismatch seed | within 4 ps | 11 to 13 of 20 seeds outside at every corner and wire scale, worst +39.6 ps at ss, from the pump's up-to-down mismatch, missed | mismatch bench, zero of each seed's pump charge, sign-off run on commit ba9f18b, transistors |
| output edges in ten periods | 60 | 60 at every corner, on periods within 8 ps of lock | lock bench long transistor run, sign-off run on commit ec14b57 |
| power in lock | at most 16 mW | 2.03 mW at tt | lock bench long transistor run, sign-off run on commit ec14b57 |
| loop bandwidth at both ends of the band | 10 to 40 MHz | 19.6 to 20.3 at tt, 10.7 to 11.8 at ss, 35.2 to 35.4 at ff, 10.6 to 36.8 at the crossings | model bench, sign-off run on commit a257bd8, model with transistor block decks |
| loop bandwidth with the lowest and highest seed pump current | 10 to 40 MHz | 16.0 to 29.7 at tt, 9.2 to 15.8 at ss, 27.1 to 59.1 at ff, missed at ss and ff | model bench with seed DC points, sign-off run on commit ba9f18b |
| model against transistors | within 20% | 2.3 to 2.6% at tt, 4.3 to 4.6% at ss, 10.0 to 10.3% at ff | lock bench step run, sign-off run on commit ec14b57 |
| missing reference: detection, supply | 10 to 30 ns, at most 1000 uA | 17.1 and 17.2 ns, 35 and 37 uA at tt with the bias off | missing-reference bench with the logic in the deck, sign-off run on commit ba9f18b, transistors |
| supply with the reference stopped, every corner | at most 1000 uA | 19.4 uA at tt, 79.7 uA at ss, 18.3 uA at ff | lock bench standby run, sign-off run on commit ba9f18b, transistors |
| random jitter, 1 to 100 MHz | at most 4 ps | 0.62 ps at tt, 0.76 ps at ss, 0.65 ps at ff | noise bench, sign-off run on commit a257bd8, estimate from simulated sensitivities and `.noise` |
| phase spacing error over 20 seeds | at most 2 ps rms | 3.84 / 4.24 ps at tt, 4.23 / 4.63 at ss, 3.62 / 3.86 at ff (wire scale 1 / 2), each seed with its own static error, missed | mismatch bench, sign-off run on commit ba9f18b, transistors |
| duty cycle, every seed | 47 to 53% | 48.53 to 52.31% everywhere except 53.005% for one seed at ss and wire scale 2, missed | mismatch bench, as above |
| spur at 667 MHz offset, worst seed | at most -23 dBc | -18.7 dBc at tt, -14.6 dBc at ss, -19.6 dBc at ff, missed | mismatch bench, as above |
| logic bench, reset test | no failure, no unknown output, FAIL held | 0, 0, `cal_fail` held 1000 cycles in every failing case | logic bench, Icarus and cocotb, sign-off run on commit ec14b57 |
| recovery from a lost reference | relock in the right band | relocked in band 2, 21 cycles after the restart, 23.1 uA while stopped with the bias off | `make recovery` by hand on commit cbf2aef of a development branch (the doubled stages of design failure 72), tt, band override and short counts |
| time of `.ci/run` | 90 min on 8 cores, each bench inside its CPU budget | 52 min 04 s and 320.7 CPU-minutes on an AMD EPYC (family 25), about 125 to 170 minutes on the slowest machine seen by the recorded ratios (not run there), missed | `.ci/run` on a clean clone of commit ba9f18b, datasheet section 7 |

The sign-off run of `.ci/run` on a clean clone of commit ba9f18b (8 cores, empty HOME, AMD EPYC family 25) took 52 min 04 s and 320.7 CPU-minutes and ended SIGNOFF FAIL on one row: the duty cycle of one mismatch seed at ss and wire scale 2 was 53.005%. That row was added to the pending list in the next commit, and `.ci/run` was not run again in full on it. Every other failing row was on the pending list, and all three planted faults were caught.

The mismatch bench now measures each seed's own static phase error on transistors, as the zero of the net pump charge per compare with the seed's offsets in the PFD, pump and bias, and places it on that seed's line. With the pump of this release, whose up and down currents spread 20% rms over the seeds, 11 to 13 of the 20 seeds rest more than 4 ps off at every corner, up to 39.6 ps, and the spacing, spur and, for one seed, the duty rows follow. A pump that sets its own current and matches its sources to 1.3% rms, and a PFD on the project's own flip-flops with about half the overlap, were built and not taken in (design failures 70 and 71). The nominal part still locks within 0.44 ps at every corner. The model bench gives the loop bandwidth with the lowest and highest seed pump current, which leaves the 10 to 40 MHz row at ss and ff for the same reason. The sequencer now turns the bias off while the reference is lost, so the supply with the reference stopped is 18 to 80 uA at every corner, and the recovery run relocks after it. Every unmet row and every part not yet built is listed in `signoff/pending`.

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
