# phasemult control logic

## 1. Description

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

## 2. Ports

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

## 3. Registers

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
| 2 | STATUS | 7:5 | 000 | sequencer state (section 4) |
| 3 | LOSS | 7:0 | 0 | loss-of-lock count, saturating at 255 |

Clearing CTRL.enable holds the sequencer in its reset state and turns the bias off. A write that changes CTRL bits 6:3 or TEST bit 0 restarts the sequencer from its reset state, so the override and the short counts can be written in any order after reset. A change of `mult` alone never disturbs lock. For a run with the override and short counts, CTRL should be written before TEST, so that the short bias settle starts only once the override is in place.

## 4. Sequencer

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

LOCKING enters LOCKED after `LOCK_CYCLES` consecutive cycles in the lock window. An attempt fails when `LOCK_TIMEOUT_CYCLES` pass in LOCKING without lock, or when the false-lock rule of section 6 fires. A failed attempt starts a new one with `preset` high and a new band search, and the sequencer goes to FAIL after `RELOCK_ATTEMPTS` failed attempts in a row. In LOCKED, `UNLOCK_CYCLES` consecutive cycles outside the window count as a loss of lock. LOSS is incremented and a new attempt starts with the attempt count cleared.

## 5. Timing constants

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

## 6. Rules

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

## 7. Verification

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
