# phasemult

phasemult is an edge-combining DLL frequency multiplier on ASAP7 FinFETs for the receive lanes of a serial link. A 12-stage current-starved delay line locks to one period of a 400 to 667 MHz reference. Its twelve phases and a 6x clock of 2.4 to 4.0 GHz leave the block, at 0.7 V from -40 to 125 C. Every analog block is hand-written transistor-level SPICE, the control logic is SystemVerilog, and a phase-domain model in Python takes its parameters from the block benches.

```
 ref_in -> [rx] -> ref_buf -> [stage 0] -tap0-> [stage 1] ... [stage 12] -tap12-> [stage 13]
              |       |            |                                  |
              |       |            +------------> [PFD] <-------------+
              |       |                             | up, dn
              |       |                          [pump] -> vctrl (1.12 pF, preset to vhi)
              |       |                             |
              |       |                   [bias] <--+--> vbn, vbp to every stage, icp to the pump
              |       +-> [refdet] -> ref_lost (holds x, clears the logic)
              +-> logic clock          tap0 clocks [tap sampler] on taps 1..13 -> q[13:1] -> [logic]
                                                                        -> band, preset, pfd_en

 tap k -> [tap buffer] -> ph[k], phb[k] -> [phase select] -> 6 x [combiner cell] -> x -> [output buffer] -> clk_out
                                                                                                |
                                              [logic] <- duty_flag <- [duty detector] <---------+ clk_out, clk_outb
```

## Results

The table gives the main figures of this release. No layout exists on this kit, so every figure comes from the schematic with estimated wire loads, or from the model where it says so. `doc/datasheet.md` holds the rest, with the run that made each figure.

| figure | limit | measured | run |
|---|---|---|---|
| reference range covered | 400 to 667 MHz | 123 to 805 MHz at ss, 275 to 1728 MHz at ff (first edge) | line bench, sign-off run on commit 72e440c, wire scale 1, transistors |
| band overlap | at least 10% | 27.5% at ss, 14.4% at the worst crossing (ss, 0.665 V, 125 C, passives 0.8) | line bench, sign-off run on commit 72e440c, wire scale 2, transistors |
| PFD overlap | at most 110 ps | 59.6 / 64.9 ps at tt, 86.2 / 94.4 ps at ss (wire scale 1 / 2) | PFD bench, sign-off run on commit 72e440c, transistors |
| zero of the PFD and pump transfer | within 1 ps | 0.16 ps at tt, 0.13 ps at ss, 0.45 ps at ff | transfer bench, sign-off run on commit 72e440c, transistors |
| pump mismatch after power-up and after the bias restart | within 1.5%, settled in 96 ns | at most 0.12%, settled in 31.2 to 50.0 ns | pump start-up bench, sign-off run on commit 72e440c, transistors |
| lock flag of the logic | asserted and held | cycle 364 at tt, 275 at ss, 460 at ff, held | lock bench settling run, sign-off run on commit aedd0a9, RTL around the model |
| static phase error | at most 4 ps | -0.14 / -0.37 ps at tt, -0.29 / -0.40 ps at ss, +0.19 / -0.10 ps at ff (wire scale 1 / 2); 0.41 ps at ss and 0.04 ps at ff at 400 MHz on the earlier cells | lock bench, sign-off run on commit aedd0a9, zero of the pump charge between compares of both signs of two transistor runs; 400 MHz by hand on commit b5c6712 |
| static phase error of every mismatch seed | within 4 ps | -1.57 to +1.72 ps at tt, -2.36 to +3.10 ps at ss, -0.82 to +1.63 ps at ff, every seed at both wire scales | mismatch bench, zero of each seed's pump charge, sign-off run on commit aedd0a9, transistors |
| output edges in ten periods | 60 | 60 at every corner, on periods within 8 ps of lock | lock bench long transistor run, sign-off run on commit aedd0a9 |
| power in lock | at most 16 mW | 3.59 mW at tt | lock bench long transistor run, sign-off run on commit aedd0a9 |
| loop bandwidth at both ends of the band | 10 to 40 MHz | 19.3 to 21.2 at tt, 10.8 to 12.3 at ss, 33.5 to 36.2 at ff, 38.5 at the ff lock point | model bench, sign-off run on commit aedd0a9, model with transistor block decks and the pump gain near lock |
| loop bandwidth with the lowest and highest seed pump current | 10 to 40 MHz | 18.9 to 22.2 at tt, 10.6 to 12.9 at ss, 32.5 to 37.9 at ff | model bench with seed DC points, sign-off run on commit aedd0a9 |
| loop bandwidth at the seven crossings of the ranges | 10 to 40 MHz | 11.5 to 35.7, seed pump currents included | model bench by hand on commit f75f5c6, wire scale 2; ss_cold and ff_hot_high also in the sign-off run on commit aedd0a9 |
| model against transistors | within 20% | 6.0 to 6.2% at tt, 3.7 to 3.8% at ss, 12.4 to 12.5% at ff | lock bench step run, sign-off run on commit aedd0a9 |
| missing reference: detection, supply | 10 to 30 ns, at most 1000 uA | 17.1 and 17.2 ns, 216 and 226 uA at tt with the bias turning off | missing-reference bench with the logic in the deck, sign-off run on commit 72e440c, transistors |
| supply with the reference stopped, every corner | at most 1000 uA | 31.2 uA at tt, 156.5 uA at ss, 26.1 uA at ff | lock bench standby run, sign-off run on commit aedd0a9, transistors |
| random jitter, 1 to 100 MHz | at most 4 ps | 0.57 ps at tt, 0.72 ps at ss, 0.51 ps at ff | noise bench, sign-off run on commit aedd0a9, estimate from simulated sensitivities and `.noise` |
| phase spacing error over 20 seeds | at most 2 ps rms | 1.440 / 1.448 ps at tt, 1.340 / 1.360 at ss, 1.636 / 1.640 at ff (wire scale 1 / 2), each seed with its own static error | mismatch bench, sign-off run on commit aedd0a9, transistors |
| duty cycle, every seed | 47 to 53% | 49.37 to 51.32% | mismatch bench, as above |
| spur at 667 MHz offset, worst seed | at most -23 dBc | -30.6 dBc at tt, -32.9 dBc at ss, -28.3 dBc at ff | mismatch bench, as above |
| duty monitor trips, every seed at 400 and 667 MHz | 45 to 47%, 53 to 55% | 45.54 to 46.57%, 53.39 to 54.76% | monitor bench, comparator offsets on transistors mapped through the output buffer's averages, sign-off run on commit de5e9e2 (ff at wire scale 2 by hand on commit 0b77cf4) |
| spacing monitor trip, every seed | 6 to 10 ps | 8.64 to 12.22 ps at 400 MHz, 6.09 to 11.02 ps at 667 MHz at tt, missed | spacing sampler bench by hand, development branch, commit a0ac350, transistors |
| routed logic: setup, hold, route violations | at least 0, at least 0, 0 | 0.478 ns, 0.019 ns, 0 | stock OpenROAD flow on ASAP7 cells, slow and fast corners with a 5% derate, sign-off run on commit de5e9e2 |
| logic bench, reset test | no failure, no unknown output, FAIL held | 0, 0, `cal_fail` held 1000 cycles in every failing case | logic bench, Icarus and cocotb, sign-off run on commit ec14b57 |
| recovery from a lost reference | relock in the right band | relocked in band 2, 21 cycles after the restart, 40.5 uA mean while stopped with the bias off | `make recovery` by hand on commit cfe1ed6 (the cells of commit 72e440c), tt, band override and short counts |
| time of `.ci/run` | 90 min on 8 cores, each bench inside its CPU budget | 83 min 00 s and 512.4 CPU-minutes alone on 8 cores of an Intel Xeon at 2.60 GHz, which took 1.12 to 1.18 times the mismatch bench's CPU of the AMD EPYC (family 25) run of commit de5e9e2; about 180 to 250 minutes on the slowest machine seen by the recorded ratios (not run there), missed | `.ci/run` on a clean clone of commit c95d76a, datasheet section 7 |

The sign-off run of `.ci/run` on a clean clone of commit aedd0a9 (8 cores, empty HOME, CI set, Intel Xeon at 2.60 GHz) exited 0 with SIGNOFF OPEN: 41 of 42 specification items passed, the spacing monitor row is the one open item and is on the pending list, the four planted faults were caught and the 858 unit tests passed. Commits after aedd0a9 change only the documents, the plots and the reasons of pending rows, and `.ci/run` on a clean clone of commit c95d76a, alone on the same machine, gave the same verdict and counts in 83 min 00 s.

The charge pump now sets its own current from `vctrl` through its own V-to-I, with a regulated up source and a down source matched to a servoed replica, so its up and down currents differ by about 1% rms over the mismatch seeds, where the earlier pump's differed by 20%. Each seed's static phase error, measured on transistors inside the mismatch bench, then lies within -2.36 to +3.10 ps at every corner and wire scale, and the spacing, duty and spur rows are met with each seed's own error. The pump's current no longer follows a small bias copy, so the loop bandwidth with the lowest and highest seed pump current stays within 10 to 40 MHz. Near lock the PFD and pump deliver 1.15 to 1.26 times the charge a picosecond that the DC pump current gives, so the model takes its small-signal gain from that slope, and the loop filter is 1.12 pF (design failure 81). The delay stages carry twice the current and load of the earlier release, which cut the random part of the spacing figure to 1.27 to 1.54 ps and raised the power in lock to 3.59 mW at tt. A PFD on the project's own flip-flops, with about half the overlap, was built and left out, because together with the new pump the whole IP found no DC point at ff (design failure 75). The sequencer turns the bias off while the reference is lost, so the supply with the reference stopped is 24 to 154 uA at every corner. Every unmet row and every part not yet built is listed in `signoff/pending`.

## Tools

The project needs ngspice 45 with OSDI and its `d_cosim` code model for Icarus, Icarus Verilog 13 with `libvvp`, the ASAP7 kit under `$PDK_ROOT`, Yosys with `read_slang`, OpenROAD and KLayout with the stock OpenROAD flow under `$FLOW_HOME`, GNU make and Python 3.11 with the packages in `requirements.txt` (cocotb among them).

It also needs `signoff`, the project's sign-off command, installed on the machine. `make test` runs it on `signoff/phasemult.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Set-up

On a fresh machine with the tools above, these two commands run the main job (the closed loop at typical) and the tests:

    python3 -m pip install -r requirements.txt && make lock
    make test

`make line`, `make pump`, `make pfd`, `make comb`, `make model`, `make pumpstart`, `make transfer`, `make refloss`, `make noise`, `make mismatch` and `make biasmismatch` run one bench at `CORNER` (default tt) and `WIRE_SCALE` (default 1). `make monitor` runs the duty checks of the production-test monitor and `make spacemon` the spacing sampler's bench (about 45 CPU-minutes at tt, outside CI). `make flow` takes the logic through the stock OpenROAD flow. `make logic` runs the logic bench, and `make corner-params` remakes the logic bench's typical model parameters from a model bench run (about 4 CPU-minutes), and a unit test holds the committed file to the generator's output. `make lock-full` runs the transistor lock with the logic inside the deck, which takes about an hour of CPU. `make recovery` runs the whole IP with the logic inside the deck through lock, a reference stopped for 50 periods and the relock, at about 1.5 CPU-hours (datasheet section 6.10). `make crossings` runs the block benches at the crossings of the specification's ranges, about 4.5 CPU-hours, and the sign-off run keeps its three worst crossings as rows. `make margins RUN="..."` writes the datasheet's wire-load margin table from a sign-off run's `spec/values.csv`. `make plots` redraws the figures in `doc/`. CI runs `.ci/run`, which installs what it uses and then runs `make test`.

## Layout

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | control logic in SystemVerilog |
| `flow/` | configuration, constraints and script of the logic's OpenROAD flow |
| `model/` | phase-domain model |
| `bench/` | bench decks, scripts and the logic's testbenches |
| `phasemult/` | deck assembly, ngspice runner and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
| `tests/` | unit tests of the measurement code, and the planted faults |
| `tools/` | kit cell conversion, wire-load margin report, model corner files |
