# phasemult datasheet

## 1. Description

phasemult is a delay-locked frequency multiplier for the receive lanes of a multi-lane serial link, designed on the ASAP7 FinFET kit. A 12-stage current-starved delay line is locked to one period of a 400 to 667 MHz reference. Its twelve taps leave the block as equally spaced phases, and pairs of phases drive six combiner cells whose shared node toggles on each selected rising edge, so a 6x clock of 2.4 to 4.0 GHz is built without an oscillator in the path. The supply is 0.7 V (0.665 to 0.735 V) over -40 to 125 C.

Every analog block is transistor-level SPICE, and the control logic is synthesisable SystemVerilog. No layout exists, so every figure below comes from the schematic with its estimated wire loads, or from the phase-domain model, as stated with the figure. The production-test monitor, the logic's layout flow and the factors other than 6x are not built yet, and the mismatch bench runs outside CI (section 8).

## 2. Blocks

The IP is built from the cells below. Every cell is one hand-written subcircuit in `cells/`, and every FinFET of the project's own cells carries a threshold offset for mismatch runs.

| block | file | function |
|---|---|---|
| input receiver | `rx.sp` | two inverters that square the reference into `ref_buf` |
| delay stage | `vcdl_stage.sp` | two current-starved inverters, three binary switched loads on each node |
| delay line | `vcdl.sp` | stage 0, twelve line stages and stage 13, with equal loads on taps 0 to 13 |
| tap sampler | `tapsamp.sp` | thirteen kit flip-flops that sample taps 1 to 13 on the rising edge of tap 0 |
| bias generator | `bias.sp` | regulated V-to-I, stage and pump bias from one master, control window |
| PFD | `pfd.sp` | two kit flip-flops with delayed reset and gated outputs, enable retimed by tap 0 |
| charge pump | `cp.sp` | current steering, up source matched to the down source by construction and trimmed by a replica servo |
| loop filter | `lf.sp` | one 1 pF capacitor and the preset switch to `vhi` |
| reference detector | `refdet.sp` | asserts `ref_lost` when no reference edge has come for about 17 ns, and holds `x` |
| tap buffer | `tapbuf.sp` | `ph` and `phb` with matched delay |
| phase select | `phsel.sp` | routes for the 6x windows and matching dummy loads |
| combiner cell | `comb_cell.sp` | pull-up and pull-down windows onto the shared node `x` |
| output buffer | `outbuf.sp` | tapered chain into 50 fF, and `clk_outb` |
| top level | `phasemult.sp` | connects all of the above |
| control logic | `rtl/` | start-up sequencer, band search, false-lock protection, lock detection, registers (section 5) |

The reference passes stage 0 before the line, so both PFD inputs are starved-stage edges with the same slope. Stage 13 loads tap 12 like every other tap. Taps 0 and 12 clock two flip-flops each in the PFD, and every other tap carries two kit inverters with the same clock-pin gates. Every tap carries one sampler input or an equal dummy.

## 3. Ports

The top-level subcircuit `phasemult` has the ports below. Supplies are `vdd` and `vss`. The control pins are driven by the control logic of section 5.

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
| `ref_buf` | out | squared reference, the logic clock |
| `q[13:1]` | out | tap sampler word |
| `ref_lost` | out | high while no reference edge has come for about 17 ns (tt) |

## 4. Operation

### 4.1 Line and bias

The bias generator forces the control voltage `vctrl` across a degeneration resistor with a PMOS-input error amplifier, so the master current is `vctrl / R` and the stage current is eight times that. The control window `vlo` to `vhi` is a fixed share of the supply, which fixes it in current as a share of `vdd / R`. The window is 0.200 to 0.330 V at typical.

Each stage is two current-starved inverters. Eight bands switch 26, 52 and 104 fF onto both nodes of every stage, on top of a fixed 45 fF. The line delay from tap 0 to tap 12 spans the ranges in the table below (line bench in the sign-off runs of `.ci/run` on clean clones of commits afdc55a, 17f4b39 and 37932cf, which gave the same figures within 0.01 in the last place, transistors, wire scale 1). Doubling the wire load moves each figure by less than 0.7%. The line bench loads every tap with the sampler's BUFx2 alone, since the buffer keeps the flip-flops behind it off the tap, which cuts a line deck from about 100 to about 40 CPU-seconds at tt. The first deck of a bench finds its DC point from zero by gmin stepping, and every later deck starts from the nearest solution found so far (design failure 40), which brings a point to 18 CPU-seconds in band 0 and 49 in band 7 at tt (transistors, single decks by hand at `vctrl` 0.2 V).

| corner | band 0 at `vhi` | band 7 at `vlo` | lowest `fref` | highest `fref` | least overlap |
|---|---|---|---|---|---|
| tt | 0.890 ns | 4.926 ns | 203.0 MHz | 1123.9 MHz | 16.82% |
| ss | 1.313 ns | 7.529 ns | 132.8 MHz | 761.7 MHz | 13.25% |
| ff | 0.607 ns | 3.165 ns | 316.0 MHz | 1647.6 MHz | 20.76% |

These delays are those of the first edge through a line that has rested at its DC point. In bands 1 to 7 a band capacitor that is switched in rests at `vdd` but runs near `vdd - Vt` at speed, so the settled periodic line runs about 4% faster (design failure 36). The line bench with `--periodic` gives the settled figures below (by hand, wire scale 1, 1257, 1740 and 1502 CPU-seconds), which meet the same rows.

| corner | lowest `fref` | highest `fref` | least overlap |
|---|---|---|---|
| tt | 219.7 MHz | 1120.5 MHz | 19.23% |
| ss | 137.7 MHz | 760.7 MHz | 15.22% |
| ff | 347.1 MHz | 1644.0 MHz | 23.20% |

### 4.2 Loop

The PFD compares tap 0 with tap 12 one period later. Its up and dn outputs are blanked while its clear is active, so the overlap for equal inputs is the reset loop alone (58.5 ps at tt, 93.1 ps at ss and wire scale 2). The pump copies `icp` into the down source at 1:1 and into the up source at a nominal 75%, and a replica at `vctrl` trims the up current by 0 to 25% through a servo that settles within 15 to 37 ns of power-up or of a `vctrl` step. The dummy node that takes the steered current is held at `vctrl` by a buffer that sinks and sources. The pump current follows the stage current, so the loop gain per cycle is near 0.16 at typical with the 1 pF filter. The stage currents follow `vctrl` with a lag of 0.64 to 4.2 ns over the corners (bias lag bench by hand, transistors), set by the error amplifier and the 300 fF on `vbp`.

### 4.3 Start-up

The logic starts the loop as follows. With `preset` high the bias settles for 64 cycles, and then the band search probes bands from 0 upward with `vctrl` at `vhi`, keeping the band below the first that reads long. The kept band is held at `vhi` for 32 cycles, `preset` is released and `pfd_en` raised. The PFD retimes the enable to a tap-0 edge, so the first edge that it sees is tap 12 and the loop starts in the right direction. Lock is flagged after 64 consecutive cycles with the line between 12T/13 and 12T/11. The model gives a cold start of 0.53 us at 667 MHz and 1.25 us at 400 MHz at tt (section 6.2).

### 4.4 Lost reference

When the reference stops, the reference detector asserts `ref_lost` within 17 ns at tt (11 ns at ff, 26 ns at ss, detector runs outside CI). `ref_lost` pulls the combiner node `x` to `vss`, so `clk_out` holds `vdd` and the output buffer draws no crossover current, and it clears the sequencer of the logic without a reference edge. With the reference held, `ref_lost` is high at the DC point, so the DC point of the whole IP is defined. The hold device adds less than 0.011 ps of duty error at 667 MHz.

### 4.5 Output

The combiner cell i pulls `x` up while `ph[2i]` is high and `ph[2i+1]` is low, and down while `ph[2i+1]` is high and `ph[2i+2]` is low. The windows open and close on rising phase edges only, so the reference duty cycle does not reach the output.

## 5. Control logic

The control logic starts the loop, chooses the band, guards against false lock and reports lock. It is synthesisable SystemVerilog in `rtl/` with `phasemult_ctrl` as its top module, and it is clocked by the receiver output `ref_buf`. The asynchronous active-low reset `rst_n` is released synchronously through a two-stage reset synchroniser. The tap sampler word `q[13:1]` is taken on the rising edge of tap 0, so it is synchronised into the reference domain through `SYNC_STAGES` flip-flops on each bit.

The logic is built from the modules below, one to a file.

| module | function |
|---|---|
| `phasemult_pkg` | timing constants, state codes and register addresses |
| `phasemult_ctrl` | top level |
| `phasemult_reset_sync` | asynchronous assertion, synchronous release |
| `phasemult_word_sync` | sampler word into the reference domain |
| `phasemult_word` | short line, second run, long line and lock window from the word |
| `phasemult_seq` | start-up sequencer, band search, false-lock protection and lock detection |
| `phasemult_regs` | CTRL, TEST, STATUS and LOSS |

Yosys (`read_slang`, `synth -top phasemult_ctrl`) maps the logic to 436 generic cells, 86 of them flip-flops, with no latch. Mapped to the ASAP7 RVT cells at typical it takes 405 cells and 57.5 um2, of which the 86 flip-flops with asynchronous reset take 32.6 um2.

### 5.1 Ports

The ports of `phasemult_ctrl` are listed in the following table. Every output is driven from a flip-flop except `reg_rdata`, `bias_en` and `mult`, which come straight from registers through the read multiplexer or a wire.

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | logic clock, `ref_buf` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `q` | in | 13 | tap sampler word `q[13:1]`, tap k sampled on the rising edge of tap 0 |
| `ref_lost` | in | 1 | reference-activity detector, high while the reference is absent |
| `reg_we` | in | 1 | register write enable, sampled on `clk` |
| `reg_addr` | in | 2 | register address |
| `reg_wdata` | in | 8 | register write data |
| `reg_rdata` | out | 8 | register read data of `reg_addr`, combinational |
| `bias_en` | out | 1 | bias generator enable, equal to CTRL.enable |
| `preset` | out | 1 | ties `vctrl` to `vhi` while high |
| `pfd_en` | out | 1 | PFD enable, retimed to a tap-0 edge inside the PFD |
| `band` | out | 3 | coarse band, 0 is the fastest |
| `mult` | out | 2 | multiplication factor, equal to CTRL.mult |
| `locked` | out | 1 | lock flag |
| `cal_fail` | out | 1 | calibration failed |

### 5.2 Registers

The four registers are listed in the following table. Writes take effect on the rising edge of `clk` while `reg_we` is high, and writes to STATUS and LOSS are ignored. Unused bits read 0.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0 | CTRL | 0 | 1 | enable, drives `bias_en` and runs the sequencer |
| 0 | CTRL | 2:1 | 00 | `mult` |
| 0 | CTRL | 3 | 0 | band override enable, skips the band search |
| 0 | CTRL | 6:4 | 000 | override band |
| 1 | TEST | 0 | 0 | short counts, uses `TEST_BIAS_SETTLE_CYCLES`, `TEST_PRESET_CYCLES` and `TEST_LOCK_CYCLES` |
| 2 | STATUS | 0 | 0 | `locked` |
| 2 | STATUS | 1 | 0 | `cal_fail` |
| 2 | STATUS | 4:2 | 000 | `band` |
| 2 | STATUS | 7:5 | 000 | sequencer state (section 5.3) |
| 3 | LOSS | 7:0 | 0 | loss-of-lock count, saturating at 255 |

Clearing CTRL.enable holds the sequencer in its reset state and turns the bias off. A write that changes CTRL bits 6:3 or TEST bit 0 restarts the sequencer from its reset state, so the override and the short counts can be written in any order after reset. A change of `mult` alone never disturbs lock. For a run with the override and short counts, CTRL should be written before TEST, so that the short bias settle starts only once the override is in place.

### 5.3 Sequencer

The sequencer states and their codes in STATUS bits 7:5 are given in the following table. `preset` is high and `pfd_en` low in every state but LOCKING and LOCKED.

| code | state | action | leaves for |
|---|---|---|---|
| 0 | RESET | one cycle after reset, or held while CTRL.enable is 0 | BIAS |
| 1 | BIAS | waits `BIAS_SETTLE_CYCLES` for the bias and pump servo | SEARCH, or PRESET with the override |
| 2 | SEARCH | probes bands from 0 upward with `vctrl` at `vhi` | PRESET, or FAIL when band 0 reads long |
| 3 | PRESET | holds the kept band at `vhi` for `PROBE_SETTLE_CYCLES` | LOCKING |
| 4 | LOCKING | releases `preset`, raises `pfd_en`, counts cycles in the lock window | LOCKED, or a new attempt |
| 5 | LOCKED | asserts `locked`, counts cycles outside the window | a new attempt on loss of lock |
| 6 | FAIL | asserts `cal_fail` and keeps `vctrl` at `vhi` until reset or a restart | |

Each probe of the band search lasts `PROBE_SETTLE_CYCLES` of settling and `PROBE_VOTE_CYCLES` of voting. The band reads short when more than half of the voting cycles show a short word. The search stops at the first band that reads long and keeps the band below it. Band 0 reading long means the reference period is shorter than the fastest band at `vhi`, which ends in FAIL at once. Band 7 reading short is kept, and a reference slower than every band then runs out of time in LOCKING.

LOCKING enters LOCKED after `LOCK_CYCLES` consecutive cycles in the lock window. An attempt fails when `LOCK_TIMEOUT_CYCLES` pass in LOCKING without lock, or when the false-lock rule of section 5.5 fires. A failed attempt starts a new one with `preset` high and a new band search, and the sequencer goes to FAIL after `RELOCK_ATTEMPTS` failed attempts in a row. In LOCKED, `UNLOCK_CYCLES` consecutive cycles outside the window count as a loss of lock. LOSS is incremented and a new attempt starts with the attempt count cleared.

### 5.4 Timing constants

The timing constants below are held in `phasemult_pkg`, one `localparam int` a line. The phase-domain model reads them from that file.

| constant | cycles | use |
|---|---|---|
| `BIAS_SETTLE_CYCLES` | 64 | bias settle after reset |
| `PROBE_SETTLE_CYCLES` | 32 | settle of each probe and of the kept band |
| `PROBE_VOTE_CYCLES` | 16 | majority vote of each probe |
| `LOCK_CYCLES` | 64 | consecutive cycles in the window for lock |
| `UNLOCK_CYCLES` | 4 | consecutive cycles outside for loss of lock, and for a false-lock re-preset |
| `LOCK_TIMEOUT_CYCLES` | 1024 | cycles in LOCKING before an attempt fails |
| `RELOCK_ATTEMPTS` | 4 | failed attempts before FAIL |
| `TEST_BIAS_SETTLE_CYCLES` | 4 | bias settle with TEST.short set |
| `TEST_LOCK_CYCLES` | 8 | lock count with TEST.short set |
| `TEST_PRESET_CYCLES` | 4 | hold at `vhi` before LOCKING with TEST.short set |
| `SYNC_STAGES` | 2 | synchroniser flip-flops on each sampler bit |

From reset to lock the logic needs about 600 reference cycles when the search runs to band 7, which is 1.5 us at 400 MHz. From reset to FAIL by four timeouts it needs about 5830 cycles.

### 5.5 Rules

The sampler bit `q[k]` is tap k on the rising edge of tap 0. For a line of delay `T_line = 12 d`, a reference period `T` and a reference duty cycle `D`, `q[k]` is 1 exactly when `((-k d) mod T) < D T`. The rules below hold for `D` from 30 to 70% and for any line up to 3.6 periods.

| rule | condition on the word | meaning |
|---|---|---|
| short (R1) | `q[12:1]` all zeros, or one run of ones that ends at tap 12 | `T_line < T` |
| lock window (R4) | `q11 = 1` and `q13 = 0` | `12T/13 < T_line < 12T/11` outside the false-lock cases |
| second run | two or more runs of ones in `q[12:1]` | a line of about `(2 - D) T` or more |
| long line | `q11 = 0` and the word not short | `T_line > 12T/11` |

The short rule is a word in which every 1 has a 1 above it. A line between 1.5 and 2 periods can leave tap 12 high, but its word then holds a second run, so it reads long. Because the search moves upward and stops at the first long band, every probe that is kept is below one period.

Without `q13`, a line of 0.89T (a dead pump, or `vctrl` stuck at `vhi`) would give the same word as a locked line. Stage 13 is sampled so that such a line stays outside the window, and a reference slower than every band ends in FAIL by timeouts.

While LOCKING, a second run or a long line for `UNLOCK_CYCLES` consecutive cycles ends the attempt, and the new attempt starts again with `preset` high, at minimum delay. The filter keeps a single metastable sample from restarting the loop. Between T and 12T/11 `q11` is high, and below T the word is always short, so neither condition fires on the way up to lock. The alias of the lock window near 2T always shows two runs.

`ref_lost` clears the sequencer reset synchroniser asynchronously, so `locked`, `pfd_en` and `cal_fail` fall and `preset` rises without a reference edge. The reset is released two edges after `ref_lost` falls, and the sequencer starts again from RESET. CTRL, TEST and LOSS are reset by `rst_n` alone and keep their values.

### 5.6 Verification

Two testbenches run under `bench/logic.py`, which has no corner. The Icarus reset test holds `rst_n` low with every input at a known value, releases it, and counts the output bits that are X or Z, `reg_rdata` at all four addresses included. The cocotb testbench closes the loop around the phase-domain model at the typical parameters (`model/corners/tt.json`). Each reference cycle the model is stepped with the logic's `band`, `preset` and `pfd_en`, and its sampler word drives `q`. Every case runs the full counts except `short_override`. In every case, lock held for more than 8 cycles with the model's line outside 12T/13 to 12T/11 is a false lock and fails the case.

The cases and their results are listed in the following table (Icarus, typical model parameters, 35 CPU-seconds for the whole bench).

| case | condition | pass when | result |
|---|---|---|---|
| `lock_400`, `lock_533`, `lock_667` | 50% duty | lock in the band the search should keep (5, 3, 2), line in the window for 400 cycles | pass |
| `duty_30`, `duty_50`, `duty_70` | band 2 at 0.85T and bands 3 to 7 at 1.52T to 1.97T at `vhi` | lock in band 2, never at 2T | pass |
| `unreachable_slow` | period 1.25 times band 7 at `vlo` | `cal_fail`, no lock | pass |
| `unreachable_fast` | period 0.8 times band 0 at `vhi` | `cal_fail`, no lock | pass |
| `beyond_360`, `beyond_733` | 10% beyond the specified range | lock or `cal_fail`, no false lock | pass (lock in bands 5 and 1) |
| `stuck_pump`, `stuck_vhi` | kept band at 0.88T at `vhi`, 613 MHz | no lock, `cal_fail` after four timeouts | pass |
| `drift` | line scale ramped over 2000 cycles to 3% past 12T/11 at `vhi` | loss of lock counted in LOSS, lock again in a faster band | pass (bands 3 then 2) |
| `reset_in_lock` | `rst_n` pulsed while locking and while locked | outputs at reset values before any edge, lock again | pass |
| `missing_reference` | clock stopped, then `ref_lost` raised | `locked` low before any edge, CTRL kept, lock again | pass |
| `short_override` | TEST.short and the override band set | lock in the override band, no search | pass |

The reset test reports no unknown output. A planted bug that drops `q13` from the lock window makes `unreachable_slow`, `stuck_pump` and `stuck_vhi` fail, because a line of 0.8T to 0.88T then reads as locked.

## 6. Results

Every figure below names the run that made it. "Sign-off run" is the `signoff run` of `.ci/run` on a clean clone of this release, whose figures are given in section 6.5 where it finished. The other runs were made by hand on one corner at a time while the blocks were designed, and each says on which cells.

### 6.1 Blocks of the loop

The pump, PFD, transfer and start-up benches give the figures below (transistors, the cells of this release). The table gives the sign-off run on commit 37932cf, and the runs on commits afdc55a and 17f4b39 gave the same figures within 0.02 ps and 0.01 in the gain ratio. The sampler row comes from runs by hand.

| figure | limit | tt, wire scale 1 / 2 | ss, wire scale 1 / 2 | ff, wire scale 1 / 2 |
|---|---|---|---|---|
| pump mismatch at `vlo`, mid, `vhi` | within 1.5% | -0.05, -0.08, -0.14% | +0.05, -0.13, -0.23% | -0.03, -0.06, -0.10% |
| PFD overlap | at most 110 ps | 58.5 / 63.8 ps | 84.9 / 93.1 ps | 41.3 / 44.9 ps |
| pump start-up, worst mismatch | within 1.5% | -0.13% | -0.23% | -0.10% |
| pump start-up, settling | at most 96 ns | 25.3 / 25.2 ns | 37.2 / 37.1 ns | 15.4 / 15.4 ns |
| zero of net charge against skew | within 1 ps | 0.15 / 0.12 ps | 0.42 / 0.25 ps | 0.35 / -0.05 ps |
| gain near zero over gain at 20 ps | at least 0.5 | 1.15 / 1.11 | 1.07 / 1.06 | 1.27 / 1.29 |
| tap sampler instant after tap 0 (rising / falling data) | | -9.2 / +10.8 ps | -12.5 / +17.5 ps | -5.8 / +4.2 ps |

The pump mismatch does not depend on the wire load, so one set of figures stands for both wire scales.

### 6.2 Model

The model takes its parameters from block decks at the corner. The band search simulates only the bands at `vhi` that it needs. It starts at band 2, predicts the band whose line crosses the reference period from the nearly equal step of delay from band to band, and stops at a band that reads short next to one that reads long. The model bench searches at 667 and 400 MHz, and the lock bench at 667 MHz alone. The bands between and beyond those simulated are interpolated in band index and take the selected band's curve shape. The selected band's curve is read at four points from `vlo` to `vhi` and scaled by one periodic run at `vhi` (section 4.1 and design failure 36), and the pump currents, the PFD overlap and `C_lf` follow. For the lock bench the stage bias lag is measured too, as the time constant with which the line delay follows a 5 mV step of `vctrl` on a running line. The bandwidth is taken at 667 MHz with the gain of each end of the selected band, and it leaves the bias lag out.

The table gives the model bench in the sign-off run of `.ci/run` on commit 37932cf (parameters from transistor block decks, bandwidth and cold start from the model, wire scale 1; wire scale 2 within 0.4 MHz and 1 mV, apart from the PFD overlap) and the bias lag from the bias lag bench at the 667 MHz lock point of each corner (by hand, transistors, wire scale 1 and 2 alike).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth at `vlo` / `vhi` | 10 to 40 MHz | 25.3 / 16.1 MHz | 9.3 / 8.6 MHz, missed | 41.5 / 25.5 MHz, missed |
| band at 667 MHz, lock `vctrl` | | 2, 0.2975 V | 0, 0.2658 V | 4, 0.2854 V |
| loop gain a cycle at lock | | 0.164 | 0.113 | 0.263 |
| line gain at lock | | 4.45 ps/mV | 5.08 ps/mV | 4.78 ps/mV |
| pump current up / down | | 36.9 / 37.0 uA | 26.7 / 26.7 uA | 44.0 / 44.0 uA |
| PFD overlap, wire scale 1 / 2 | | 59.8 / 65.3 ps | 86.6 / 94.7 ps | 43.3 / 46.3 ps |
| bias lag | | 1.33 ns | 4.2 ns | 0.64 ns |
| cold start at 400 / 667 MHz | at most 3 us (stretch) | 1.25 / 0.53 us | 0.90 / 0.40 us | 1.37 / 0.68 us |
| CPU time, wire scale 1 / 2 | 2 min | 362 / 342 s | 307 / 309 s | 307 / 302 s |

The loop gain is not constant across a band or over the corners. The pump current follows R and `C_lf`, which spread 2.5:1 from ss to ff with the supply, and at a fixed reference the gain follows the band's delay span, 1.5:1 from `vlo` to `vhi`. The row allows 3.46:1, and at ss the V-to-I floor sits inside the window (`Gm` 0.49/R at `vlo`). A pump bias with a current sink set by device strength was tried outside the product. It met the row at the three corners (11.2 to 33.2 MHz) but gave 7.3 MHz at ss and -40 C and 53.3 MHz at ff and 125 C, and it added 137 uA, so it was not taken. A third attempt, also outside the product, derived the pump current from an 80 fF capacitor charged to `vctrl` each reference cycle (I_cp = 2.5 C vctrl f_ref, with C of the same kind as `C_lf`) and moved the V-to-I's error pair to low-threshold devices. In the model, with parameters from the copy's transistor block decks by hand, it gave 29.3 / 17.4 MHz at tt, 20.3 / 12.9 MHz at ss, 28.5 / 17.3 MHz at ff, 18.9 / 12.2 MHz at ss, -40 C and 0.665 V, and 22.2 / 17.9 MHz at ff, 125 C and 0.735 V (wire scale 1), for about 40 uA more. Its reference needs up to 70 ns to settle from a cold start and gives no current without a reference clock, so every bench that holds the pump would need a clocked lead-in, and the pump and transfer benches then passed their time limits. It was not taken, and the row stays open (design failure 42). With the bias lag the closed-loop bandwidth at the lock point rises from 19.2 to 23.0 MHz at tt, 12.7 to 17.4 MHz at ss and 32.9 to 38.0 MHz at ff, with no peaking (model by hand).

### 6.3 Closed loop

A whole transistor lock with the logic inside the deck (`make lock-full`) was timed at tt: 16 reference cycles from the DC point took 1680 s on one thread, with the logic releasing `preset` and raising `pfd_en` in cycle 14 and `vctrl` moving from 0.330 to 0.309 V by the end. A run to lock would take well over 30 CPU-minutes a corner, so the lock bench uses two runs in its place.

The settling run closes the RTL, at its full counts, around the model fitted to the corner's block benches: the logic searches the band and locks, and its own lock flag must be asserted and held. The transistor run starts the whole IP from its DC point with the loop capacitor at the settling run's lock point moved by a step of 3% of the period (line short). The reference starts 0.5 ns after the DC point, the line runs four periods while the bias settles behind it, and the PFD then runs ten compares. The PFD takes `pfd_en` on the first tap-0 edge after it rises and compares from the next one, so the first two samples of the step carry no pump charge.

The transistor run counts as locked when every compare from the third on moves the error toward zero, the last error is under 0.75 of the first, the output gives 60 edges in the last ten periods and the settling run holds its flag. Its static phase error is the skew at which the pump's net charge per cycle crosses zero, from a straight line through charge against error over the compares. The charge of a compare is `C_lf` times the change of `vctrl` from half a period before its tap-0 edge to half a period after, where no pulse runs. This gives the error at which the loop settles without running the thirty or more cycles that the step needs to die out at ss. The model runs the same step from the same `vctrl` with the same two idle samples and its measured bias lag, for `model_error_pct`.

### 6.4 Logic and missing reference

The logic bench (`bench/logic.py`, Icarus and cocotb, no corner) reports no failing case and no unknown output after reset, in 35 CPU-seconds (section 5.6). The missing-reference bench at tt (wire scale 1, both runs ending 3.5 ns after `ref_lost` rises) gives the figures below, by hand and in the sign-off runs on commits 17f4b39 and 37932cf alike, in 1153 to 1258 CPU-seconds for the two runs.

| figure | limit | reference stopped low | reference stopped high |
|---|---|---|---|
| last edge to `ref_lost` | 10 to 30 ns | 17.13 ns | 17.21 ns |
| `clk_out` from its rail | at most 20 mV | 1 uV | 1 uV |
| supply current | at most 1000 uA | 558.4 uA | 559.6 uA |

The detector alone trips 17.1 ns (tt), 25.2 ns (ss) and 10.9 ns (ff) after the last edge, and at 400 MHz with 30% duty its timer peaks at 58, 39 and 96 mV against a trip near half the supply (detector runs by hand). The remaining 558 uA is the static draw of the bias generator, the pump and the window divider.

### 6.5 Sign-off run

The sign-off run of `.ci/run` on a clean clone of commit 37932cf (8 cores, 53 min 30 s in all, 40 of them for the rows and 13 for the faults) gave the line figures of section 4.1, the model figures of section 6.2 and the lock figures below (lock bench, two runs: the settling rows from the RTL around the model, every other row from the transistor run, and the agreement row from both). At ff and wire scale 1 the transistor run stopped with trap at 3 ps at 11.65 ns and went on with trap at 2 ps, which gave the figures in the table (design failure 43). The sign-off run on commit 2b849f0, which added the noise bench and changed no cell, gave the same line, model and lock rows to the last printed digit.

| figure | limit | tt, wire scale 1 / 2 | ss, wire scale 1 / 2 | ff, wire scale 1 / 2 |
|---|---|---|---|---|
| lock flag of the settling run | asserted and held | cycle 362, held | cycle 272, held | cycle 459, held |
| band searched by the logic | | 2 | 0 | 4 |
| lock `vctrl` of the settling run | | 0.2975 / 0.2982 V | 0.2657 / 0.2662 V | 0.2854 / 0.2860 V |
| error at the PFD release | | -45.0 / -45.0 ps | -44.3 / -44.3 ps | -44.2 / -44.1 ps |
| error after ten compares | | -6.33 / -6.30 ps | -14.35 / -14.49 ps | -0.53 / -0.16 ps |
| static phase error, zero of the pump charge | at most 4 ps | 1.02 / 1.50 ps | 1.83 / 1.47 ps | 0.63 / 1.03 ps |
| pump charge against error | | 39.8 / 39.2 uV/ps | 24.2 / 24.4 uV/ps | 58.7 / 58.8 uV/ps |
| locked (both runs) | 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| output edges in ten periods | 60 | 60 / 60 | 60 / 60 | 60 / 60 |
| power in lock | at most 16 mW (tt) | 1.87 / 1.88 mW | 1.32 / 1.33 mW | 2.42 / 2.43 mW |
| model against transistors | at most 20% | 3.5 / 3.5% | 8.8 / 8.6% | 4.1 / 4.2% |
| CPU of the block decks and bias lag | | 322 / 300 s | 284 / 308 s | 306 / 317 s |
| CPU of the transistor run | | 798 / 788 s | 712 / 705 s | 1307 / 764 s |

At ss the error is still -14.4 ps after ten compares, because the gain is 0.113 a cycle and the bias lags by 4.2 ns, so the static error there rests on the charge against error over -44 to -14 ps. The run on commit 17f4b39, with six periods of run-in and twelve compares, gave 1.11 / 0.99 ps at tt, 1.69 / 1.17 ps at ss and 0.57 / 0.59 ps at ff, so the shorter run moves the estimate by up to 0.5 ps. On the sign-off records of commit afdc55a, where the same step ran thirty cycles, the zero of the charge over the first twelve compares and the mean of the last four cycles differed by 1.0 ps at ss and 0.6 ps at tt. `doc/lock_tt.png` is drawn from a run of the lock bench by hand at tt (wire scale 1) on commit 142458e, before the reference input carried its pad capacitance, which gave a static error of 1.24 ps and a model error of 3.48%.

### 6.6 Mismatch

The mismatch bench (`bench/mismatch.py`, `make mismatch`) runs the loaded line and the output path as the top level wires them (phase select, six combiner cells on `x`, the reference detector's hold device, the output buffer into 50 fF, 4 fF on every phase) with the reference at 667 MHz through 50 ohm and 200 fF. Every FinFET of the project's cells carries `delvtrand` with a sigma of 15 mV for two fins, scaled by the inverse square root of the fin count, and the kit cells carry none. The seeds are 1 to 20. Each seed writes its own copy of the corner header with its seed in place of the header's, because ngspice keeps the first seed of a deck (design failure 45), and the bench fails if two seeds, or a seed and the nominal run, give the same tap edges.

The corner's lock point comes from `bench/lockpoint.py`: the band that the logic's band search keeps, and the `vctrl` at which the settled periodic line is one period within 1 ps, by a secant through periodic runs. Each seed runs one transient at that `vctrl` over three passes of the line, and the edges are extrapolated to the settled line (design failure 46). A seed whose line is more than 5 ps off runs a second transient at a `vctrl` corrected by the lock point's slope, and the remaining length error is scaled out of the tap edges, with each output edge moved by the shift of the tap that drives it. The loop locks tap 12 to the next tap 0 with the static phase error, which the bench cannot measure, so ph0 to ph1 carries 2.5 ps, the design target of the static-error budget, which bounds every lock run so far (1.83 ps at worst), with tap 12 late as in those runs. The spacing figure is the rms of all twelve spacings of all twenty seeds against T/12. Duty is the high time of `clk_out` over one reference period, and the spur is the larger of the 5th and 7th harmonics of the reference against the 6th, from the output edges of one period.

The table gives the bench by hand on the cells of commit ce87be4 (transistors, wire scale 1). tt ran all 20 seeds; ss and ff ran the first 5 and 6 seeds, and tt at wire scale 2 the first seed alone, because a corner takes about 75 CPU-minutes.

| figure | limit | tt, 20 seeds | ss, seeds 1 to 5 | ff, seeds 1 to 6 |
|---|---|---|---|---|
| spacing error, rms | at most 2 ps | 1.968 ps | 1.89 ps | 2.49 ps, missed |
| duty, worst seed (spread) | 47 to 53% | 49.04% (49.04 to 50.40%) | 49.44% (49.44 to 50.43%) | 49.32% (49.32 to 50.37%) |
| spur at 667 MHz offset, worst seed | at most -23 dBc (-28 stretch) | -24.34 dBc | -26.81 dBc | -25.24 dBc |
| seeds rerun at a corrected `vctrl` | | 19 of 20 | 5 of 5 | 6 of 6 |
| lock point: band, `vctrl` | | 2, 0.29721 V | 0, 0.26618 V | 4, 0.28522 V |
| CPU | 5 min | 74 min | | |

Without mismatch the spacing pattern from ph1 - ph0 to ph0 - ph11 is -2.84, +0.38, +0.43, +0.49, +0.43, -0.16, -0.12, +0.29, +0.46, +0.50, +0.43 and -0.30 ps at tt (with the 2.5 ps static error), the duty 49.94% and the spur -38.9 dBc. At ff the same pattern runs from -3.12 to +0.61 ps. A stage has about 1.4 ps of delay sigma, above the 1.1 ps of the budget, so the spacing row is met at tt by 0.03 ps and missed at ff (design failure 48). Twice the fins in the starving devices, with a longer gate for the same current, gave 2.389 ps at ff over the same seeds in a copy, and was not taken. The bias generator's offsets move every stage current at once and give each seed an 82 ps rms line-length error at the nominal `vctrl`, which the loop takes up in lock but which costs the second transient in 19 of 20 seeds (design failure 47). The bench stays outside `.ci/run` until it is faster, and its three rows stay open (section 8).

### 6.7 Random jitter

Random jitter is an estimate from simulated sensitivities and device noise (`bench/noise.py`). ngspice devices are silent in transient, so no transient run gives random jitter. The impulse sensitivity of a line stage comes from one transient of the loaded line at the lock point, with 24 charge kicks of 1 fC (4 ps wide) on the first inverter's output and on the stage output of stages 2, 5, 8 and 11, three stages a kick edge and the fourth left free to measure the edge's own drift, and three kicks repeated at 2 fC to check linearity within 10%. The noise currents of those nodes come from `.noise` with the node held at `vdd / 2` and the driving gate's input at the rail the edge ends on (default solver, 100 kHz to 100 GHz). The bias generator's noise on `vbn` and `vbp` is referred to `vctrl`, the pump's noise is taken with up and dn both on and reaches the loop capacitor over the PFD overlap, and the receiver, tap buffers, combiner node and output buffer take an edge model from their node current and capacitance, scaled by the largest shortfall of that model against the kicked line nodes (1.2 to 1.8).

The loop is the model's sampled first-order loop with the gain per cycle from the lock point's line gain, the pump current and `C_lf`. Bias noise is common to every stage and is high-passed by the loop, and pump noise is low-passed. The loop tracks only the common part of the line's noise, so the independent noise of each stage reaches the mean output edge at every offset: at low offsets the output takes 1.06 times one stage's power spectral density, where the whole line would give 12. The estimate assumes each node's noise stationary at its held bias over its sensitive window, no correlation between nodes or stages, a noiseless reference, and the bias lag left out of the loop transfer.

The table gives the estimate in the sign-off run of `.ci/run` on commit 2b849f0 (transistors and model), integrated from 1 to 100 MHz at 667 MHz, at wire scale 1 and 2. The run by hand on the cells of commit ce87be4 gave the same figures at wire scale 1.

| source | tt, wire scale 1 / 2 | ss, wire scale 1 / 2 | ff, wire scale 1 / 2 |
|---|---|---|---|
| line stages | 0.216 / 0.215 ps | 0.245 / 0.245 ps | 0.190 / 0.191 ps |
| bias generator | 0.385 / 0.383 ps | 0.465 / 0.490 ps | 0.333 / 0.332 ps |
| pump | 0.118 / 0.123 ps | 0.149 / 0.161 ps | 0.114 / 0.118 ps |
| receiver | 0.058 / 0.059 ps | 0.086 / 0.088 ps | 0.038 / 0.039 ps |
| tap buffers, combiner and output buffer | 0.034 / 0.034 ps | 0.050 / 0.051 ps | 0.018 / 0.018 ps |
| total (limit 4 ps) | 0.461 / 0.462 ps | 0.555 / 0.580 ps | 0.402 / 0.403 ps |
| CPU | 559 / 547 s | 612 / 624 s | 657 / 632 s |

The loop bandwidth at the lock point is 18.2 MHz at tt, 12.9 MHz at ss and 30.6 MHz at ff (wire scale 1, by hand). The bias generator's noise dominates, and the estimate sits a factor of seven inside the row.

`doc/phase_noise_tt.png` shows the phase noise of the 4.0 GHz output by source at tt, from the run by hand at wire scale 1.

![Phase noise by source at typical](phase_noise_tt.png)

### 6.8 Crossings

`make crossings` (`bench/crossings.py`) runs each block's shortest bench once, outside CI, at the crossings of the specification's ranges below, all at wire scale 2. It writes a corner header for each in the form that `signoff` writes, runs the benches unchanged, and holds each figure to its row. The first four are the crossings of the sign-off rules, and the last three, also inside the ranges, were found to be worse at high supply.

| crossing | process | `vdd` | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | 1.2 |
| ff_hot | ff | 0.665 V | 125 C | 0.8 |
| ss_fast_rc | ss | 0.665 V | 125 C | 0.8 |
| ff_slow_rc | ff | 0.735 V | -40 C | 1.2 |
| ss_cold_high | ss | 0.735 V | -40 C | 1.2 |
| ff_hot_high | ff | 0.735 V | 125 C | 0.8 |
| ff_hot_slow_rc | ff | 0.735 V | 125 C | 1.2 |

The table gives the judged figures of the run by hand on the cells of commit ce87be4 (transistors, the model where named). The pump, start-up, PFD, transfer, detector and nominal combiner rows were met at every crossing and are given in one line each. The lock bench is not a block bench and was left out, and so was the whole-IP missing-reference bench, whose detector runs alone here.

| crossing | fmin, fmax, overlap (line) | bandwidth at `vlo` / `vhi` (model) | cold start (model) | random jitter |
|---|---|---|---|---|
| ss_cold | 145.7 MHz, 825.9 MHz, 18.53% | 12.94 / 7.84 MHz, missed | 1.008 us | 0.518 ps |
| ff_hot | 303.1 MHz, 1438 MHz, 9.48%, missed | 18.97 / 25.25 MHz | 1.367 us | 0.517 ps |
| ss_fast_rc | 194.0 MHz, 1216 MHz, 38.27% | 52.36 / 6.55 MHz, missed | 1.252 us | 0.497 ps |
| ff_slow_rc | 153.5 MHz, 919.8 MHz, 18.11% | 17.79 / 13.61 MHz | 1.010 us | 0.515 ps |
| ss_cold_high | 150.2 MHz, 877.7 MHz, 18.59% | 18.45 / 11.24 MHz | 1.010 us | 0.432 ps |
| ff_hot_high | 336.1 MHz, 1506 MHz, 2.95%, missed | 10.14 / 28.35 MHz | 1.370 us | 0.476 ps |
| ff_hot_slow_rc | 191.1 MHz, 877.3 MHz, -9.19%, missed | no lock point at 667 MHz | | no lock point |
| every crossing | pump mismatch within 0.45%, start-up settling 12 to 47 ns, PFD overlap 45 to 93 ps, zero of the pump charge within 0.81 ps, gain ratio at least 1.06, detection 11.2 to 26.0 ns, nominal duty 50.01 to 50.39% | | | |

The band overlap fails at the three hot and fast crossings, and at ff, 0.735 V, 125 C with slow passives a gap from 1.374 to 1.512 ns holds 667 MHz, so neither the model nor the noise bench finds a lock point there. The cause is the V-to-I's error amplifier, whose output cannot rise far enough to turn the master down to `vlo / R` with fast devices hot, and at ss, 125 C and fast passives its input pair leaves its common-mode range at `vlo` (design failure 51). Both stay open in section 8. The settled periodic line at ff_hot gives 10.99% where the first edge gives 9.48%. The tap sampler instant lies within 21 ps of tap 0 at every crossing (20.8 ps falling at ss_fast_rc).

### 6.9 Wire-load margins

The wire loads are doubled (`wire_scale` 2) in place of the layout. The table gives, for every row that runs at both wire scales, the worst figure at each, the margin to the limit and how far it moved.

<!-- margins: begin -->
Generated by tools/margins.py from spec/values.csv of the sign-off run of .ci/run on a clean clone of commit 2b849f0. Margins are in the row's unit, positive inside the limit, and a row marked * loses more than a third of its margin at wire scale 2.

| row | limit | unit | worst, ws 1 | worst, ws 2 | margin, ws 1 | margin, ws 2 | moved | |
|---|---|---|---|---|---|---|---|---|
| fref_min | at most 400 | MHz | 316 | 315.2 | 83.99 | 84.8 | +0.81 |  |
| fref_max | at least 667 | MHz | 761.7 | 760.4 | 94.71 | 93.38 | -1.33 |  |
| band_overlap | at least 10 | % | 13.25 | 13.18 | 3.25 | 3.18 | -0.07 |  |
| loop_bandwidth | 10 to 40 | MHz | 41.5 | 41.58 | -1.496 | -1.576 | -0.08 |  |
| static_phase_error | at most 4 | ps | 1.826 | 1.499 | 2.174 | 2.501 | +0.327 |  |
| lock_typical | at least 1 |  | 1 | 1 | 0 | 0 | +0 |  |
| lock_all_corners | at least 1 |  | 1 | 1 | 0 | 0 | +0 |  |
| output_count | 60 to 60 |  | 60 | 60 | 0 | 0 | +0 |  |
| model_agreement | at most 20 | % | 8.83 | 8.644 | 11.17 | 11.36 | +0.186 |  |
| power | at most 16 | mW | 1.868 | 1.882 | 14.13 | 14.12 | -0.014 |  |
| random_jitter | at most 4 | ps | 0.555 | 0.58 | 3.445 | 3.42 | -0.025 |  |
| pump_match_vlo | -1.5 to 1.5 | % | -0.05125 | -0.05125 | 1.449 | 1.449 | +0 |  |
| pump_match_mid | -1.5 to 1.5 | % | -0.1296 | -0.1296 | 1.37 | 1.37 | +0 |  |
| pump_match_vhi | -1.5 to 1.5 | % | -0.2345 | -0.2345 | 1.266 | 1.266 | +0 |  |
| pfd_overlap | at most 110 | ps | 84.9 | 93.09 | 25.1 | 16.91 | -8.19 |  |
| pump_start_match | -1.5 to 1.5 | % | -0.2317 | -0.2317 | 1.268 | 1.268 | +0 |  |
| pump_start_settle | at most 96 | ns | 37.17 | 37.08 | 58.83 | 58.92 | +0.09 |  |
| pfd_pump_zero | -1 to 1 | ps | 0.417 | 0.251 | 0.583 | 0.749 | +0.166 |  |
| pfd_dead_zone | at least 0.5 |  | 1.071 | 1.061 | 0.5707 | 0.5608 | -0.0099 |  |
<!-- margins: end -->

No margin shrinks by more than a third. The PFD overlap loses the most, 8.2 of its 25.1 ps at ss, because its reset loop runs through the gates and wires that the doubled loads slow, and the line range and overlap move by under 1.4%. The lock rows are pass or fail and have no margin. The spacing, duty and spur rows are not in the table, because the mismatch bench runs outside CI (section 6.6).

## 7. Benches

Every bench is a Python script or a plain ngspice deck in `bench/`. The command benches read the corner header and the cell netlist that `signoff` hands them, and run one ngspice thread at a time. The CPU times below are the benches' own figures in the sign-off run of `.ci/run` on commit 37932cf (8 cores under full load), and for the noise bench in the run on commit 2b849f0, for one corner and wire scale, against the budget of the plan, where a bench prints one, and otherwise those of runs by hand. The benches of the run on commit 2b849f0 took about 340 CPU-minutes in all, with the faults (about 265 before the noise bench), against the 200 that keep a 2-core machine inside CI's time limit. The lock and line benches took nearly the same CPU in both runs, apart from the lock at ff and wire scale 1, which took 32 minutes against 27. The whole IP costs about 30 CPU-seconds a nanosecond and the line alone about 9, because every time point evaluates about 700 BSIM-CMG devices at about 12 us each, 3.6 times a point.

| bench | what it measures | rows | CPU time | budget |
|---|---|---|---|---|
| `lock.py` | block decks and bias lag for the model, settling run of the logic around the model, whole IP in lock on transistors | `lock_typical`, `lock_all_corners`, `static_phase_error`, `output_count`, `power`, `model_agreement` | 17 to 19 min (about 5 for the block decks and the bias lag, 12 to 13 for the 23 ns transistor run), 27 min at ff and wire scale 1 with the retry at 2 ps | 8 min |
| `model.py` | window, line delays of the bands the search needs, one periodic run, pump currents, PFD overlap, then bandwidth and cold start | `loop_bandwidth`, `cold_start` | 302 to 362 s | 2 min |
| `line.py` | first-edge line delay at `vlo` and `vhi` of every band (`--periodic` for settled periodic delays) | `fref_min`, `fref_max`, `band_overlap` | 385 to 684 s (21 to 29 min with `--periodic` by hand, before the stored starts) | 2 min |
| `refloss.py` | whole IP, reference stopped low and high, each run ending 3.5 ns after `ref_lost` | `refloss_detect`, `refloss_out_rail`, `refloss_idd` (tt) | 1258 s for both runs | 2 min |
| `noise.py` | lock point, impulse sensitivity from charge kicks, `.noise` of the stage, bias, pump and output path, loop transfer from the model | `random_jitter` | 547 to 657 s (about 4 for the lock point, 4 for the kicks, 1 for `.noise`) | 3 min |
| `mismatch.py` | lock point, 20 seeds of the line and output path, each with a second transient where the line is more than 5 ps off | `phase_spacing`, `duty_cycle`, `spur` (outside CI) | 74 min at tt by hand | 5 min |
| `lockpoint.py` | band and `vctrl` of the settled periodic line at 667 MHz | none, called by the noise and mismatch benches | 227 to 394 s | |
| `crossings.py` | the block benches at seven crossings of the ranges | none, run by hand | about 4 CPU-hours | |
| `biaslag.py` | lag of the line delay behind a small step of `vctrl` | none, called by the lock bench | 40 to 57 s | |
| `pump.sp` | up and down currents over the window | `pump_match_vlo`, `pump_match_mid`, `pump_match_vhi` | 9 to 15 s | 1 min |
| `pfd.sp` | overlap for equal inputs, first pulse after enable | `pfd_overlap` | 31 to 45 s | 1 min |
| `transfer.py` | net pump charge against input skew | `pfd_pump_zero`, `pfd_dead_zone` | 46 to 61 s | 1 min |
| `pumpstart.py` | pump after a supply ramp and `vctrl` steps | `pump_start_match`, `pump_start_settle` | 9 to 16 s | 1 min |
| `logic.py` | Icarus reset test and cocotb cases around the model | `logic_bench`, `logic_reset` | 21 s | 10 min with the flow |
| `sampler.py` | sampling instant of the tap sampler | none, run by hand | under 1 min a corner | |
| `comb.sp` | tap buffers, phase select, combiner and output buffer | none, run by hand | | |

Three planted faults come with the benches. Each is a patch that `signoff` applies to a copy of the project. `pump_mirror_double` halves the pump's `icp` diode, so both pump currents double, and the model's bandwidth leaves its row at tt. `pfd_no_reset_delay` removes the PFD's reset delay, which opens a dead zone that the transfer bench's gain ratio catches. `lock_ignores_q13` drops `q13` from the lock window, and the logic bench then locks a dead pump and an unreachable reference.

## 8. Open items

Every row that is not met, and every block of the specification that is not built, is listed in `signoff/pending`, which CI prints. The loop bandwidth over the band and the corners, the first-edge timing of the line bench, the CPU time of the benches and the transistor lock with the logic in the deck are open. The mismatch bench is built but takes about 75 CPU-minutes a corner, so the spacing, duty and spur rows are not yet judged in CI, and the spacing row misses at ff (section 6.6). At the hot and fast crossings the band overlap fails, and at two slow crossings the loop bandwidth leaves its row (section 6.8). The production-test monitor, the logic's layout flow and the factors other than 6x are not built.

### 8.1 Rules for the production-test monitor

A second reading of the plan found three faults in the monitor, which is not built yet. Its design must keep to the rules below, and its bench must show each one.

| rule | reason |
|---|---|
| The spacing sampler's offset is programmable, with at least two settings chosen by reference frequency (about 6% and 4.5% of the replica load), and the spacing threshold is run at 400 MHz as well as 667 MHz. | A fixed 6.4% share trips at 8 ps at 667 MHz but at 13.3 ps at 400 MHz, above the 10 ps limit below about 533 MHz. |
| The monitor thresholds are run over the 20 mismatch seeds, with about 170 fins a side in the comparator and a larger or trimmed spacing replica and arbiter. | With 40 fins a side the 3-sigma offset is 2% of duty, and the replica's 1.1 ps sigma moves the 8 ps trip to 11.3 ps. |
| The duty reference is 0.46 of the sum of `clk_out` and `clk_outb` (equal summing resistors and a third to `vss`), compared with the average of `clk_out` for low duty and of `clk_outb` for high duty. | A divider between the two averages equals the average of `clk_out` only at 50% duty, so both selections would trip at 50%. |
