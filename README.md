# phasemult

phasemult is an edge-combining DLL frequency multiplier on ASAP7 FinFETs for the receive lanes of a serial link. A 12-stage current-starved delay line locks to one period of a 400 to 667 MHz reference. Its twelve phases and a 6x clock of 2.4 to 4.0 GHz leave the block, at 0.7 V from -40 to 125 C. Every analog block is hand-written transistor-level SPICE, and the closed loop locks on transistors in ngspice.

```
 ref_in -> [rx] -> ref_buf -> [stage 0] -tap0-> [stage 1] ... [stage 12] -tap12-> [stage 13]
                                  |                                  |
                                  +------------> [PFD] <-------------+
                                                   | up, dn
                                                [pump] -> vctrl (1 pF, preset to vhi)
                                                   |
                                         [bias] <--+--> vbn, vbp to every stage, icp to the pump

 tap k -> [tap buffer] -> ph[k], phb[k] -> [phase select] -> 6 x [combiner cell] -> x -> [output buffer] -> clk_out
```

## Results

The table gives the figures measured so far. All come from transistor-level runs of the schematic (no layout exists on this kit), with the bench and corner named. `doc/datasheet.md` holds the rest.

| figure | limit | measured | run |
|---|---|---|---|
| reference range covered | 400 to 667 MHz | 316 to 761 MHz at the worst corners | line bench, ss and ff, wire scale 1, transistors |
| least band overlap | at least 10% | 13.3% | line bench, ss, wire scale 1, transistors |
| lock from preset, 667 MHz | locked | settled in 34 cycles and held | lock bench, tt, wire scale 1, transistors |
| static phase error | at most 4 ps | 158.8 ps, missed | lock bench, tt, wire scale 1, transistors |
| output edges in ten periods | 60 | 60 | lock bench, tt, wire scale 1, transistors |
| power in lock | at most 16 mW | 1.51 mW | lock bench, tt, wire scale 1, transistors |
| CPU time of the lock run | | 1477 to 1593 s a corner | lock bench, tt, ss and ff, one thread |
| CI run time | aim 30 min | 36 min 14 s | `.ci/run` on a clean clone, 8 cores |

Every figure above comes from the sign-off run of CI on this landing. The loop settles and holds at typical, but with tap 12 leading tap 0 by 159 ps, so the static phase error row is missed by far. An earlier run of the same loop with an earlier revision of the output path and the pump settled at -3.7 ps, and the cause of the offset has not been found yet.

Loop bandwidth, phase spacing, duty cycle and spur over mismatch, random jitter and the monitor thresholds are not measured yet. Every unmet row and every part not yet built is listed in `signoff/pending`.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt`.

It also needs `signoff`, the project's sign-off command, installed on the machine. `make test` runs it on `signoff/phasemult.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Set-up

On a fresh machine with the tools above, these two commands run the main job (the closed loop at typical) and the tests:

    python3 -m pip install -r requirements.txt && make lock
    make test

`make line`, `make pump`, `make pfd` and `make comb` run one bench at `CORNER` (default tt) and `WIRE_SCALE` (default 1). `make plots` redraws the figures in `doc/`. CI runs `.ci/run`, which installs what it uses and then runs `make test`.

## Layout

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `bench/` | bench decks and scripts |
| `phasemult/` | deck assembly, ngspice runner and measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
| `tests/` | unit tests of the measurement code |
| `tools/` | kit cell conversion |
