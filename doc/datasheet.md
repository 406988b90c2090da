# phasemult datasheet

## 1. Description

phasemult is a delay-locked frequency multiplier for the receive lanes of a multi-lane serial link, designed on the ASAP7 FinFET kit. A 12-stage current-starved delay line is locked to one period of a 400 to 667 MHz reference. Its twelve taps leave the block as equally spaced phases, and pairs of phases drive six combiner cells whose shared node toggles on each selected rising edge, so a 6x clock of 2.4 to 4.0 GHz is built without an oscillator in the path. The supply is 0.7 V (0.665 to 0.735 V) over -40 to 125 C.

Every analog block is transistor-level SPICE, and the control logic is synthesisable SystemVerilog. No layout exists, so every figure below comes from the schematic with its estimated wire loads, or from the phase-domain model, as stated with the figure. The duty checks of the production-test monitor and the logic's layout flow are built. The spacing sampler misses its row and is not placed in the top level, and the factors other than 6x are not in the cells (section 8).

## 2. Blocks

The IP is built from the cells below. Every cell is one hand-written subcircuit in `cells/`, and every FinFET of the project's own cells carries a threshold offset for mismatch runs.

| block | file | function |
|---|---|---|
| input receiver | `rx.sp` | two inverters that square the reference into `ref_buf` |
| delay stage | `vcdl_stage.sp` | two current-starved inverters, three binary switched loads on each node |
| delay line | `vcdl.sp` | stage 0, twelve line stages and stage 13, with equal loads on taps 0 to 13 |
| tap sampler | `tapsamp.sp`, `tapsamp_ff.sp` | thirteen instances of one static C2MOS master-slave flip-flop of its own that sample taps 1 to 13 on the rising edge of tap 0, clocked through two inverters that match the master's delay |
| bias generator | `bias.sp` | regulated V-to-I, stage diodes and the pump's amplifier bias fed from one master, switched control window |
| PFD | `pfd.sp` | two kit flip-flops with delayed reset and gated outputs, enable retimed by tap 0 |
| charge pump | `cp.sp` | current steering at `vctrl` / 8.3 kohm from its own V-to-I, regulated up source, down source matched to a replica held at `vctrl` by a servo |
| loop filter | `lf.sp` | one 1.12 pF capacitor and the preset switch to `vhi` |
| reference detector | `refdet.sp` | asserts `ref_lost` when no reference edge has come for about 17 ns, and holds `x` |
| tap buffer | `tapbuf.sp` | `ph` and `phb` with matched delay |
| phase select | `phsel.sp` | routes for the 6x windows and matching dummy loads |
| combiner cell | `comb_cell.sp` | pull-up and pull-down windows onto the shared node `x` |
| output buffer | `outbuf.sp` | tapered chain into 50 fF, and `clk_outb` |
| duty detector | `dutydet.sp` | RC averages of `clk_out` and `clk_outb`, references at 23/50 and 6/13 of their sum, one strobed comparator for each check |
| StrongARM | `strongarm.sp` | clocked comparator with a 384-fin pair a side and a NOR output latch |
| top level | `phasemult.sp` | connects all of the above |
| control logic | `rtl/` | start-up sequencer, band search, false-lock protection, lock detection, monitor sequencer, registers (section 5) |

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
| `duty_clk` | in | duty comparator strobe, the rising edge decides |
| `duty_sel` | in | 0 selects the low-duty check, 1 the high-duty check |
| `duty_flag` | out | high when the selected duty check fails, valid about 100 ps after the strobe and held to the next one |

## 4. Operation

### 4.1 Line and bias

The bias generator forces the control voltage `vctrl` across a resistor R with a current-mirror amplifier, so the master current is `vctrl / R`. The amplifier's low-threshold input pair compares `vctrl` with the top of R, and its output swings near both rails, so it holds the master from `vlo` with fast devices at 125 C to `vhi` with slow devices at 0.665 V. The output drives only the gates of the master and of two copies. One copy feeds the NMOS stage diode, and the other feeds the PMOS stage diode through an NMOS mirror. Each diode carries four times the master current at a quarter of a stage's starving device, so the stage current is sixteen times the master current, and the heavily loaded `vbn` and `vbp` lines settle through the diodes rather than through the amplifier. The pump takes 0.4 of the master current from `vbp` to bias its amplifiers, and sets its own current from `vctrl` (section 4.2).

The control window `vlo` to `vhi` is taken from a resistor string across the supply at 0.25 and 0.471 of `vdd`, which fixes it in current as a share of `vdd / R`. The window is 0.175 to 0.330 V at typical, a current span of 1.89:1. With `bias_en` low, the reference, the window string and every branch of the bias generator are off. A standby current of about 6 uA then runs into each stage diode through 75 kohm, so every starving device carries four times that and holds the line's nodes at their rails against the leakage of the switches (design failure 69).

The table below gives the V-to-I's accuracy (DC sweeps of the bias block and pump by hand on the cells of this release, transistors). The master is the current in R against `vctrl / R`. The stage columns are the currents of a mismatch-free 80-fin PMOS on `vbp` and 48-fin NMOS on `vbn` with their drains at `vdd / 2`, divided by eight, against `vctrl / R`. The floor is the stage current at `vctrl` = 0, where the amplifier has left its range.

| corner | `vlo`, `vhi` | master, worst over the window | stage PMOS / NMOS at `vlo` | stage PMOS / NMOS at `vhi` | floor against the current at `vlo` |
|---|---|---|---|---|---|
| tt | 0.1750, 0.3300 V | within 0.1% | +1.5 / -0.3% | -1.0 / +1.9% | 2.9 of 50 uA |
| ss | 0.1660, 0.3130 V | -0.4% | +0.9 / -1.5% | -4.6 / -1.1% | 9.0 of 40 uA |
| ff | 0.1840, 0.3470 V | within 0.1% | +2.6 / +0.7% | +1.7 / +3.5% | 1.4 of 66 uA |
| ss_cold | 0.1662, 0.3134 V | within 0.1% | -1.6 / -1.6% | -3.6 / +0.3% | 0.8 of 40 uA |
| ff_hot | 0.1663, 0.3135 V | -0.4% | +3.0 / -0.3% | -1.6 / +0.7% | 12.9 of 59 uA |
| ss_fast_rc | 0.1658, 0.3127 V | -0.6% | -6.1 / -5.7% | -18.3 / -14.7% | 10.4 of 59 uA |
| ff_slow_rc | 0.1839, 0.3468 V | within 0.2% | +5.4 / +2.5% | +5.9 / +6.5% | 1.1 of 44 uA |
| ss_cold_high | 0.1837, 0.3465 V | within 0.1% | +1.3 / -0.2% | -0.3 / +2.1% | 1.1 of 44 uA |
| ff_hot_high | 0.1838, 0.3467 V | -0.3% | +5.9 / +1.3% | +1.9 / +3.1% | 15.6 of 66 uA |
| ff_hot_slow_rc | 0.1838, 0.3466 V | +0.4% | +11.1 / +4.3% | +9.1 / +8.4% | 13.5 of 44 uA |

The table was taken on the stages of the earlier release, whose starving devices and diodes carried half the current of this release's at the same density, and it was not run again on the doubled stages. The master follows `vctrl / R` within 0.6% everywhere, and the floor lies below the current at `vlo` at every corner and crossing. The stage copies are less exact. With slow devices hot at 0.665 V the copies and the NMOS mirror leave saturation near `vhi`, and the stage current falls up to 18% short, which narrows the band there (section 6.8). With fast devices hot the stage current runs up to 11% high, because the diodes and copies work at other drain voltages than the stage's held `vdd / 2`. At `vlo` at ss and 125 C the input pair has 109 mV across it at 71 mV of source-to-gate voltage, in weak inversion, and the master still holds `vctrl` within 0.3 mV.

Each stage is two current-starved inverters. Eight bands switch 26, 52 and 104 fF onto both nodes of every stage, on top of a fixed 45 fF. The line delay from tap 0 to tap 12 spans the ranges in the table below (line bench in the sign-off run of `.ci/run` on a clean clone of commit 72e440c, transistors, wire scale 1, on the doubled stages). Doubling the wire load moves each figure by less than 0.2%. The line bench loads every tap with the sampler's BUFx2 alone, since the buffer keeps the flip-flops behind it off the tap, which cuts a line deck from about 100 to about 40 CPU-seconds at tt. The first deck of a bench finds its DC point from zero by gmin stepping, and every later deck starts from the nearest solution found so far (design failure 40), which brings a point to 18 CPU-seconds in band 0 and 49 in band 7 at tt (transistors, single decks by hand at `vctrl` 0.2 V).

| corner | band 0 at `vhi` | band 7 at `vlo` | lowest `fref` | highest `fref` | least overlap |
|---|---|---|---|---|---|
| tt | 0.850 ns | 5.569 ns | 179.6 MHz | 1176.5 MHz | 35.51% |
| ss | 1.242 ns | 8.143 ns | 122.8 MHz | 804.9 MHz | 27.56% |
| ff | 0.579 ns | 3.635 ns | 275.1 MHz | 1728.4 MHz | 41.79% |

These delays are those of the first edge through a line that has rested at its DC point. In bands 1 to 7 a band capacitor that is switched in rests at `vdd` but runs near `vdd - Vt` at speed, so the settled periodic line runs about 4% faster (design failure 36). The line bench with `--periodic` gave the settled figures below on the earlier bias generator, whose window ran from 0.2857 of `vdd` (by hand, wire scale 1, 1257, 1740 and 1502 CPU-seconds). They met the same rows and were not rerun on the wider window.

| corner | lowest `fref` | highest `fref` | least overlap |
|---|---|---|---|
| tt | 219.7 MHz | 1120.5 MHz | 19.23% |
| ss | 137.7 MHz | 760.7 MHz | 15.22% |
| ff | 347.1 MHz | 1644.0 MHz | 23.20% |

### 4.2 Loop

The PFD compares tap 0 with tap 12 one period later. Its up and dn outputs are blanked while its clear is active, so the overlap for equal inputs is the reset loop alone (section 6.1). The pump sets its own current. An amplifier holds a reference branch at `vctrl` across 8.3 kohm, and copies of that branch feed the up and down sources, so the pump current is `vctrl` / 8.3 kohm and does not follow the bias block's small copy. A second amplifier holds the drop across the up source's degeneration at 0.8 of `vctrl`, as the reference copy's, and the down source is matched to a replica of itself whose drain a servo holds at `vctrl`, where the down source works during a pulse. Over the 20 mismatch seeds the up and down currents at the lock `vctrl` differ by about 1.0% rms and 2.5% at the worst seed, and the mean current spreads by 1.4 to 1.6% rms (seed runs by hand on commit a1fb54a of a development branch, design failure 74). The three amplifiers are Miller-compensated with 125 fF and 5 kohm, and settle within 50 ns of power-up, of a `vctrl` step or of the bias restart at every corner (section 6.1). While `icp` carries nothing, an idle hold turns the current copies off, so the pump draws no current with the bias off. The dummy node that takes the steered current is held at `vctrl` by a buffer that sinks and sources, and its offset against `vctrl` times the capacitance of the switched nodes is the largest term of a seed's static error (section 6.6). The stage currents follow `vctrl` with a lag set by the amplifier's loop and by the stage diodes with the 300 fF on each bias line (section 6.5).

### 4.3 Start-up

The logic starts the loop as follows. With `preset` high the bias settles for 64 cycles, and then the band search probes bands from 0 upward with `vctrl` at `vhi`, keeping the band below the first that reads long. The kept band is held at `vhi` for 32 cycles, `preset` is released and `pfd_en` raised. The PFD retimes the enable to a tap-0 edge, so the first edge that it sees is tap 12 and the loop starts in the right direction. Lock is flagged after 64 consecutive cycles with the line between 12T/13 and 12T/11. The model gives a cold start of 0.53 us at 667 MHz and 1.25 us at 400 MHz at tt (section 6.2).

### 4.4 Lost reference

When the reference stops, the reference detector asserts `ref_lost` within 17 ns at tt (11 ns at ff, 26 ns at ss, detector runs outside CI). `ref_lost` pulls the combiner node `x` to `vss`, so `clk_out` holds `vdd` and the output buffer draws no crossover current, and it clears the sequencer of the logic without a reference edge. With the reference held, `ref_lost` is high at the DC point, so the DC point of the whole IP is defined. The sequencer's reset also clears `bias_en`, so the bias generator, the stage currents and the pump are off while the reference is lost, and the supply falls to the leakage of the IP and the standby current of the stage diodes (section 6.4). When the reference returns, the sequencer starts again from RESET, raises `bias_en` on its first edge, lets the bias settle for 64 cycles and presets the line to `vhi`, which the recovery bench shows on transistors (section 6.10). The hold device adds less than 0.011 ps of duty error at 667 MHz.

### 4.5 Output

The combiner cell i pulls `x` up while `ph[2i]` is high and `ph[2i+1]` is low, and down while `ph[2i+1]` is high and `ph[2i+2]` is low. The windows open and close on rising phase edges only, so the reference duty cycle does not reach the output.

## 5. Control logic

The control logic starts the loop, chooses the band, guards against false lock, reports lock and runs the production-test monitor. It is synthesisable SystemVerilog in `rtl/` with `phasemult_ctrl` as its top module, and it is clocked by the receiver output `ref_buf`. The asynchronous active-low reset `rst_n` is released synchronously through a two-stage reset synchroniser. The tap sampler word `q[13:1]` is taken on the rising edge of tap 0, so it is synchronised into the reference domain through `SYNC_STAGES` flip-flops on each bit.

The logic is built from the modules below, one to a file.

| module | function |
|---|---|
| `phasemult_pkg` | timing constants, state codes and register addresses |
| `phasemult_ctrl` | top level |
| `phasemult_reset_sync` | asynchronous assertion, synchronous release |
| `phasemult_word_sync` | sampler word into the reference domain |
| `phasemult_word` | short line, second run, long line and lock window from the word |
| `phasemult_seq` | start-up sequencer, band search, false-lock protection and lock detection |
| `phasemult_monitor` | monitor sequencer, duty and spacing checks |
| `phasemult_flag_sync` | monitor flags into the reference domain |
| `phasemult_regs` | CTRL, TEST, STATUS, LOSS and the monitor registers |

Yosys 0.69 (`read_slang`, `synth -top phasemult_ctrl`) maps the logic of commit 60d5d71 to 747 generic cells, 129 of them flip-flops, with no latch, of which the monitor sequencer takes 177 cells and 25 flip-flops. Mapped to the ASAP7 RVT cells at typical of the stock flow (`dfflibmap` and `abc`) it takes 601 cells and 85.7 um2, of which the 129 flip-flops with asynchronous reset take 48.9 um2.

### 5.1 Ports

The ports of `phasemult_ctrl` are listed in the following table. Every output is driven from a flip-flop except `reg_rdata` and `mult`, which come straight from registers through the read multiplexer or a wire.

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | logic clock, `ref_buf` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `q` | in | 13 | tap sampler word `q[13:1]`, tap k sampled on the rising edge of tap 0 |
| `ref_lost` | in | 1 | reference-activity detector, high while the reference is absent |
| `reg_we` | in | 1 | register write enable, sampled on `clk` |
| `reg_addr` | in | 3 | register address |
| `reg_wdata` | in | 8 | register write data |
| `reg_rdata` | out | 8 | register read data of `reg_addr`, combinational |
| `bias_en` | out | 1 | bias generator enable, from the sequencer: low while its reset is asserted (`rst_n` low or `ref_lost` high), otherwise CTRL.enable |
| `preset` | out | 1 | ties `vctrl` to `vhi` while high |
| `pfd_en` | out | 1 | PFD enable, retimed to a tap-0 edge inside the PFD |
| `band` | out | 3 | coarse band, 0 is the fastest |
| `mult` | out | 2 | multiplication factor, equal to CTRL.mult |
| `locked` | out | 1 | lock flag |
| `cal_fail` | out | 1 | calibration failed |
| `duty_flag` | in | 1 | duty detector flag, high when the selected check fails |
| `space_flag` | in | 1 | spacing sampler flag, high when the selected check fails, asynchronous |
| `duty_clk` | out | 1 | comparator strobe, low unless a duty check runs |
| `duty_sel` | out | 1 | 0 selects the low-duty check, 1 the high-duty check |
| `space_pair` | out | 4 | pair k checks the spacing from `ph[k]` to `ph[k+1]`, 0 to 11 |
| `space_sign` | out | 1 | 0 checks a spacing too long, 1 too short |
| `space_offset` | out | 2 | spacing offset setting, MONCTRL bits 2:1 |

### 5.2 Registers

The registers are listed in the following table. Writes take effect on the rising edge of `clk` while `reg_we` is high, and writes to STATUS, LOSS and addresses 5 to 7 are ignored. Unused bits read 0.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0 | CTRL | 0 | 1 | enable, drives `bias_en` and runs the sequencer |
| 0 | CTRL | 2:1 | 00 | `mult` |
| 0 | CTRL | 3 | 0 | band override enable, skips the band search |
| 0 | CTRL | 6:4 | 000 | override band |
| 1 | TEST | 0 | 0 | short counts, uses `TEST_BIAS_SETTLE_CYCLES`, `TEST_PRESET_CYCLES` and `TEST_LOCK_CYCLES` |
| 2 | STATUS | 0 | 0 | `locked` |
| 2 | STATUS | 1 | 0 | `cal_fail`, set while the sequencer is in FAIL |
| 2 | STATUS | 4:2 | 000 | `band` |
| 2 | STATUS | 7:5 | 000 | sequencer state (section 5.3) |
| 3 | LOSS | 7:0 | 0 | loss-of-lock count, saturating at 255 |
| 4 | MONCTRL | 0 | 0 | start, clears every monitor result and starts a run, reads 0 |
| 4 | MONCTRL | 2:1 | 00 | spacing offset setting, chosen by reference frequency |
| 5 | MONSTATUS | 0 | 0 | done, set at the end of a run |
| 5 | MONSTATUS | 1 | 0 | busy |
| 5 | MONSTATUS | 2 | 0 | duty-low fail |
| 5 | MONSTATUS | 3 | 0 | duty-high fail |
| 5 | MONSTATUS | 4 | 0 | any monitor fail |
| 6 | MONPAIRLO | 7:0 | 0 | spacing fail, pairs 0 to 7, either sign |
| 7 | MONPAIRHI | 3:0 | 0 | spacing fail, pairs 8 to 11, either sign |

STATUS bit 1 is not sticky. It follows `cal_fail` and clears when the sequencer leaves FAIL (section 5.3). Clearing CTRL.enable holds the sequencer in its reset state and turns the bias off. A write that changes CTRL bits 6:3 or TEST bit 0 restarts the sequencer from its reset state, so the override and the short counts can be written in any order after reset. A change of `mult` alone never disturbs lock. For a run with the override and short counts, CTRL should be written before TEST, so that the short bias settle starts only once the override is in place.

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
| 6 | FAIL | asserts `cal_fail`, holds `preset` and the band | RESET on a restart or with CTRL.enable low |

Each probe of the band search lasts `PROBE_SETTLE_CYCLES` of settling and `PROBE_VOTE_CYCLES` of voting. The band reads short when more than half of the voting cycles show a short word. The search stops at the first band that reads long and keeps the band below it. Band 0 reading long means the reference period is shorter than the fastest band at `vhi`, which ends in FAIL at once. Band 7 reading short is kept, and a reference slower than every band then runs out of time in LOCKING.

LOCKING enters LOCKED after `LOCK_CYCLES` consecutive cycles in the lock window. An attempt fails when `LOCK_TIMEOUT_CYCLES` pass in LOCKING without lock, or when the false-lock rule of section 5.5 fires. A failed attempt starts a new one with `preset` high and a new band search, and the sequencer goes to FAIL after `RELOCK_ATTEMPTS` failed attempts in a row. In LOCKED, `UNLOCK_CYCLES` consecutive cycles outside the window count as a loss of lock. LOSS is incremented and a new attempt starts with the attempt count cleared.

FAIL is held until `rst_n` or `ref_lost` resets the sequencer, a restart is written or CTRL.enable is cleared. While it is held, `cal_fail` stays asserted, `preset` keeps `vctrl` at `vhi`, `pfd_en` stays low and the band does not change, so that STATUS shows the failure and the band in which it happened. Writing CTRL.enable low and then high starts a new sequence with the same settings.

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
| `SYNC_STAGES` | 2 | synchroniser flip-flops on each sampler bit and each monitor flag |
| `DUTY_SETTLE_CYCLES` | 1024 | settle of the duty averages before the first duty check |
| `DUTY_STROBE_CYCLES` | 4 | period of the comparator strobe |
| `DUTY_VOTE_STROBES` | 8 | strobes counted in each duty check |
| `SPACE_SETTLE_CYCLES` | 8 | settle after each change of pair or sign |
| `SPACE_VOTE_CYCLES` | 16 | samples counted in each spacing check |
| `SPACE_PAIRS` | 12 | pairs stepped by the spacing check |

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

Two testbenches run under `bench/logic.py`, which has no corner. The Icarus reset test holds `rst_n` low with every input at a known value, releases it, and counts the output bits that are X or Z, `reg_rdata` at all four addresses included. The cocotb testbench closes the loop around the phase-domain model at the typical parameters (`model/corners/tt.json`). That file is generated by `tools/corner_params.py` from the record that the model bench saved at tt and wire scale 1 (`model/corners/records/tt.json`, run on the cells of commit 26911cc), and a unit test requires the committed file to equal the generator's output. `make corner-params` reruns the model bench and the generator. Each reference cycle the model is stepped with the logic's `band`, `preset` and `pfd_en`, and its sampler word drives `q`. Every case runs the full counts except `short_override`. In every case, lock held for more than 8 cycles with the model's line outside 12T/13 to 12T/11 is a false lock and fails the case. Every case that ends in FAIL runs 1000 more reference cycles, and in each of them `cal_fail` and STATUS bit 1 must be set, STATUS must show FAIL and the band in which FAIL was entered, `preset` must be high, `pfd_en` low and the model's `vctrl` at `vhi`.

The cases and their results are listed in the following table (`python3 bench/logic.py` on commit 8378b71, Icarus, generated typical parameters, and with the `bias_en` checks and `lost_reference_bias` in the sign-off run of commit ba9f18b, where every case passed).

| case | condition | pass when | result |
|---|---|---|---|
| `lock_400`, `lock_533`, `lock_667` | 50% duty | lock in the band the search should keep (5, 3, 2), line in the window for 400 cycles | pass |
| `duty_30`, `duty_50`, `duty_70` | band 2 at 0.85T and bands 3 to 7 at 1.52T to 1.97T at `vhi` | lock in band 2, never at 2T | pass |
| `unreachable_slow` | period 1.25 times band 7 at `vlo` | `cal_fail`, no lock, FAIL held | pass (FAIL in band 7 at cycle 5831) |
| `unreachable_fast` | period 0.8 times band 0 at `vhi` | `cal_fail`, no lock, FAIL held | pass (FAIL in band 0 at cycle 119) |
| `beyond_360`, `beyond_733` | 10% beyond the specified range | lock, or `cal_fail` with FAIL held, no false lock | pass (lock in bands 6 and 2) |
| `stuck_pump`, `stuck_vhi` | kept band at 0.88T at `vhi`, 653 MHz | no lock, `cal_fail` after four timeouts, FAIL held | pass (FAIL in band 2 at cycle 5063) |
| `fail_enable_cycle` | FAIL as in `unreachable_fast`, then the reference moved to 533 MHz | FAIL held 20 cycles more, left when CTRL.enable is cleared, RESET while it is low, lock in band 3 once it is set | pass |
| `fail_restart` | as `fail_enable_cycle`, then the override of band 3 written | FAIL left on the write, lock in band 3 with no search | pass |
| `drift` | line scale ramped over 2000 cycles to 3% past 12T/11 at `vhi` | loss of lock counted in LOSS, lock again in a faster band | pass (bands 3 then 2) |
| `reset_in_lock` | `rst_n` pulsed while locking and while locked | outputs at reset values before any edge, lock again | pass |
| `missing_reference` | clock stopped, then `ref_lost` raised | `locked` and `bias_en` low before any edge and 20 ns later, CTRL kept, lock again | pass |
| `lost_reference_bias` | lock, then the clock stopped high and `ref_lost` raised, three edges with `ref_lost` still high, then its release | `bias_en` low within 10 ps and held through the edges, then high in BIAS, exactly 64 cycles of BIAS before SEARCH, lock again | pass |
| `short_override` | TEST.short and the override band set | lock in the override band, no search | pass |
| `monitor_pass`, `monitor_pass_400`, `monitor_pass_667` | both flags low, at 533, 400 and 667 MHz | every monitor bit passes, done after 1720 cycles, strobe, `duty_sel`, pair and sign in their order | pass |
| `monitor_duty_low`, `monitor_duty_high` | duty flag high under one selection | only that duty bit set | pass |
| `monitor_pair0_long`, `monitor_pair6_short`, `monitor_pair11_short`, `monitor_pair11_long` | spacing flag high for one pair and sign | only that pair's bit set | pass |
| `monitor_noisy` | flags toggling at the edge of the majority, unsettled cells inverted | 5 of 8 and 9 of 16 fail, 4 of 8 and 8 of 16 pass | pass |
| `monitor_restart` | start written after a run and during one | sticky bits held until a start and cleared by it, a run restarted | pass |
| `monitor_in_lock` | two runs from reset, one with a monitor run whose flags fail everywhere | loop outputs, STATUS, line delay and `vctrl` equal every cycle, LOSS 0 | pass |
| `monitor_lost_reference` | `ref_lost` during a run, and after a finished run | strobe low, busy and done 0, monitor idle after the return, a finished result kept, `rst_n` clears it | pass |

The reset test reports no unknown output. The whole bench took 24 to 39 CPU-seconds in three runs on this machine (AMD EPYC, family 23, 8 cores, shared with other runs), against 26 to 29 CPU-seconds for the bench of commit 26911cc, without the FAIL hold and the two `fail_` cases, run beside it. The monitor cases were run on commit 60d5d71 (`python3 bench/logic.py`, 32 cases, no failure, no unknown output, 14.4 CPU-seconds on an AMD EPYC, family 25, shared with other runs), and again with the settle raised from 128 to 1024 cycles (no failure, 22.3 CPU-seconds). Their cell models set the duty flag 150 ps after a rising strobe and the spacing flag at 7/12 of a period after each clock edge, and show the opposite of the final decision until the cell has settled. The monitor cells themselves were not run in this bench. A planted bug that drops `q13` from the lock window (`lock_ignores_q13`) makes `unreachable_slow`, `stuck_pump` and `stuck_vhi` fail, because a line of 0.8T to 0.88T then reads as locked.

### 5.7 Monitor sequencer

A write of MONCTRL.start clears the monitor results and runs the checks below in order, once. The monitor shares the sequencer's reset, so `rst_n` or `ref_lost` stops a run, and it drives nothing of the loop. Its results mean something only when the loop is locked. The steps are given in the following table.

| step | cycles | action |
|---|---|---|
| settle | 1024 | strobe low, `duty_sel` 0, pair 0, sign 0, for the duty averages |
| duty low | 36 | nine strobes, the first not counted, fail when more than 4 of 8 are high |
| duty high | 36 | the same with `duty_sel` 1 |
| spacing | 24 x 26 | pairs 0 to 11, sign 0 then 1, each 8 cycles of settle, 2 of synchroniser and 16 votes, fail when more than 8 of 16 are high |

The comparator's rising strobe edge decides, and its flag is held until the next one. `duty_sel` changes only between two low strobe cycles. A run takes 1720 cycles, 4.30 us at 400 MHz and 2.58 us at 667 MHz. The settle is about ten time constants of the duty averages at 667 MHz (146 ns at ss). The fail bits are sticky until the next start, and a finished result survives a lost reference, since the monitor registers are reset by `rst_n` alone.

No spacing sampler is placed in the top level of this release, `cells/phasemult.sp` has no `space_flag` output, and the lock bench's logic wrapper (`bench/lock_ctrl.sv`) ties the logic's input low. The spacing step therefore makes no check, and MONPAIRLO, MONPAIRHI and the spacing part of MONSTATUS.4 read as passed for any part. A tester must not take them as results until the sampler is placed (`signoff/pending`, rows `monitor` and `spacing_monitor`).

## 6. Results

Every figure below names the run that made it. "Sign-off run" is the `signoff run` of `.ci/run` on a clean clone of this release, whose figures are given in section 6.5 where it finished. The other runs were made by hand on one corner at a time while the blocks were designed, and each says on which cells.

### 6.1 Blocks of the loop

The pump, PFD, transfer and start-up benches give the figures below (transistors, the cells of this release). The table gives the sign-off run of `.ci/run` on a clean clone of commit 72e440c. The sampler row comes from the sampler bench by hand on the flip-flops of commit 8bc4f0f (wire scale 1).

| figure | limit | tt, wire scale 1 / 2 | ss, wire scale 1 / 2 | ff, wire scale 1 / 2 |
|---|---|---|---|---|
| pump mismatch at `vlo`, mid, `vhi` | within 1.5% | +0.12, +0.09, +0.09% | +0.09, +0.10, +0.08% | +0.08, +0.07, +0.08% |
| PFD overlap | at most 110 ps | 59.6 / 64.9 ps | 86.2 / 94.4 ps | 42.0 / 45.5 ps |
| pump start-up, worst mismatch | within 1.5% | 0.12% | 0.10% | 0.08% |
| pump start-up, settling, worst of power-up, `vctrl` steps and bias restart | at most 96 ns | 32.1 / 32.1 ns | 49.9 / 50.0 ns | 31.2 / 31.3 ns |
| zero of net charge against skew | within 1 ps | 0.16 / 0.09 ps | 0.13 / -0.02 ps | 0.45 / 0.22 ps |
| gain near zero over gain at 20 ps | at least 0.5 | 1.13 / 1.09 | 1.07 / 1.05 | 1.17 / 1.21 |
| tap sampler instant after tap 0 (rising / falling data) | | +4.2 / +0.8 ps | +0.8 / -5.8 ps | +7.5 / +0.8 ps |

The pump mismatch does not depend on the wire load, so one set of figures stands for both wire scales.

The bias generator's own figures are given below (bias mismatch bench, `make biasmismatch`, by hand on the cells of this release, transistors, at the 667 MHz lock `vctrl` of each corner: 0.2935, 0.2525 and 0.2845 V). The power is the DC draw at the lock point with nominal devices, and the power-down current the draw with `bias_en` low. The line-length error is the rms over seeds 1 to 20 of the common stage-current error that the bias generator's own mismatch gives, with the line length taken as proportional to the mean of 1/I of its NMOS- and PMOS-starved transitions, for a 1.5 ns line.

| figure | limit | tt | ss | ff | tt, wire scale 2 | ff |
|---|---|---|---|---|
| bias generator power at lock | | 0.439 mW | 0.300 mW | 0.567 mW |
| pump power at lock | | 0.103 mW | 0.070 mW | 0.133 mW |
| bias generator and pump | at most 0.6 mW at tt (plan) | 0.542 mW | 0.369 mW | 0.700 mW |
| current with `bias_en` low, bias generator / pump | | 0.25 / 0.13 uA | 4.18 / 1.73 uA | 0.04 / 0.03 uA |
| stage current sigma, PMOS / NMOS | | 4.24 / 3.63% | 3.49 / 3.30% | 5.50 / 4.48% |
| line-length error, rms (worst seed) | | 43.4 ps (128.5 ps) | 38.3 ps (109.8 ps) | 54.1 ps (161.3 ps) |

The table was taken on the earlier cells, with the pump on the bias block's copy and the stages at half the current, and was not run again. On the regulated pump the bias generator and pump draw 0.660 mW at tt against 0.542 mW (DC deck by hand at the lock `vctrl` on commit a1fb54a of a development branch), past the plan's 0.6 mW, and the doubled stage copies add to the bias generator's own draw. In lock at tt the whole IP draws 3.59 mW on the cells of this release (lock bench, section 6.5), which was not split further by block. The old bias generator gave 133.2 ps rms at tt on the same bench, and the IP drew 248 uA at ff with `bias_en` low, mostly in its unswitched window divider and reference resistor. The whole IP with `bias_en` low was not run on the new cells. The stage diodes run at the stage's current density, so their share of the error falls only as the square root of their current, and the plan's 0.6 mW for the bias generator and pump leaves no room for more.

### 6.2 Model

The model takes its parameters from block decks at the corner. The band search simulates only the bands at `vhi` that it needs. It starts at band 2, predicts the band whose line crosses the reference period from the nearly equal step of delay from band to band, and stops at a band that reads short next to one that reads long. The model bench searches at 667 and 400 MHz, and the lock bench at 667 MHz alone. The bands between and beyond those simulated are interpolated in band index and take the selected band's curve shape. The selected band's curve is read at four points from `vlo` to `vhi` and scaled by one periodic run at `vhi` (section 4.1 and design failure 36), and the pump currents, the PFD overlap, the pump gain near lock and `C_lf` follow. For the lock bench the stage bias lag is measured too, as the time constant with which the line delay follows a 5 mV step of `vctrl` on a running line.

The loop rests within a picosecond or two of zero skew, where the PFD and pump deliver more charge a picosecond than the DC pump current (design failure 81). The bench therefore runs the transfer deck of section 6.1 at the lock `vctrl`, with skews of -2 to +2 ps in 1 ps steps, each twice so that the kept compare follows one of its own skew, and takes the pump gain as the least-squares slope of net charge per compare within 2 ps of its zero. Its ratio to the mean DC current (`pump_gain_ratio`) scales the small-signal gain over the whole window. The time-domain loop of the cold start and the lock bench's step keeps the DC currents, because a step of tens of ps runs mostly where the slope is the DC current. The ratio is measured at the lock point alone. By hand on commit 73474e2 the same measurement at the band ends gave 1.233 at `vlo` and 1.240 at `vhi` at ff with wire scale 1 (1.221 at lock), and 1.237 and 1.221 at ss with wire scale 2 (1.238 at lock), so the band-end bandwidths carry up to about 1.5% of error from it. The model with those band-end ratios in place of the lock point's (by hand, not in the bench) gives 38.39 MHz at ff with the highest seed current at `vlo` and 10.45 MHz at ss with the lowest at `vhi`, both inside the row. Inside the closed loop the lock bench confirms the gain at ff, where its compares lie within 2 ps of the rest point: the whole IP on transistors, started from its DC point, gave 56.1 and 58.7 uV/ps of `vctrl` per ps of skew in the zero fit at wire scale 1 and 2 (sign-off run of commit c95d76a), 50.3 and 52.6 uA with the 0.896 pF filter, against 51.1 and 49.7 uA from the model bench and 41.9 uA of DC current. At tt and ss the fit spans 10 to 19 ps and reads between the two.

The bandwidth is taken at 667 MHz at both ends of the selected band, for a part that locks there. A shift of process, supply, temperature or bias mismatch scales the whole delay curve, so such a part has its line one period long at that end, and its gain is `K_dl(v) T / T_line(v) I_cp(v) / C_lf` rather than the nominal curve's `K_dl(v) I_cp(v) / C_lf`, with `I_cp` the pump gain near lock. The bandwidth at the lock point (`bw_lock_mhz`) is printed beside them. The bandwidth leaves the bias lag out, and the lock bench holds the bias pole at least four times above the widest of the three (`bias_pole_ratio`).

The table gives the model bench at wire scale 1, by hand on commit f75f5c6 (Intel Xeon at 2.60 GHz, parameters from transistor block decks, bandwidth and cold start from the model), and the lock bench's bias figures from the sign-off run of commit 72e440c. Wire scale 2 lies within 0.4 MHz of it at tt and ss and within 1.4 MHz at ff. The seed rows take the lowest and the highest mean pump current of the 20 mismatch seeds at each band end, from DC points of the bias block and pump.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth at `vlo` / `vhi` | 10 to 40 MHz | 21.22 / 19.67 MHz | 12.30 / 11.00 MHz | 36.23 / 34.67 MHz |
| bandwidth with the lowest and highest seed pump current | 10 to 40 MHz | 19.23 to 22.16 MHz | 10.76 to 12.86 MHz | 33.59 to 37.93 MHz |
| bandwidth at the lock point | | 22.28 MHz | 11.82 MHz | 38.48 MHz |
| band at 667 MHz, lock `vctrl` | | 2, 0.2861 V | 0, 0.2441 V | 4, 0.2782 V |
| loop gain a cycle at lock | | 0.189 | 0.105 | 0.301 |
| line gain at lock | | 4.97 ps/mV | 4.60 ps/mV | 5.28 ps/mV |
| pump current up / down | | 34.44 / 34.41 uA | 24.49 / 24.47 uA | 41.87 / 41.84 uA |
| pump gain near lock, ratio to the DC current | | 42.49 uA, 1.234 | 30.72 uA, 1.255 | 51.10 uA, 1.221 |
| PFD overlap, wire scale 1 / 2 | | 59.8 / 65.3 ps | 86.8 / 94.8 ps | 43.3 / 46.3 ps |
| `C_lf` | | 1.12 pF | 1.344 pF | 0.896 pF |
| bias lag (lock bench) | | 0.74 ns | 1.52 ns | 0.38 ns |
| cold start at 400 / 667 MHz | at most 3 us (stretch) | 1.25 / 0.54 us | 0.91 / 0.40 us | 1.38 / 0.68 us |
| CPU time, wire scale 1 / 2 | 1.5 min | 347 / 349 s | 285 / 281 s | 329 / 327 s |

With the V-to-I's current exactly `vctrl / R`, the gain a cycle is near `alpha (1 - T0 / T) / (R C_lf f_ref)` across the band, where alpha is the pump current over the stage current, set by the ratio of the bias block's R to the pump's own 8.3 kohm, and T0 the line's intrinsic delay, so the bandwidth hardly moves from one end of a band to the other. What is left is the spread of R and `C_lf` (1.44:1 against 0.64:1) and of T0 over process, supply and temperature. With the pump gain near lock it spans 10.61 MHz (ss, wire scale 2, lowest seed current at `vhi`) to 38.48 MHz (ff, lock point) over the corners, seeds and crossings (section 6.8), 3.6:1 against the row's 4:1. The nominal ss and ff corners bound it, and the 1.12 pF filter centres them. The `pump_mirror_double` fault doubles the pump current, and the row then fails.

### 6.3 Closed loop

A whole transistor lock with the logic inside the deck (`make lock-full`) was timed at tt: 16 reference cycles from the DC point took 1680 s on one thread, with the logic releasing `preset` and raising `pfd_en` in cycle 14 and `vctrl` moving from 0.330 to 0.309 V by the end. A run to lock would take well over 30 CPU-minutes a corner, so the lock bench uses two runs in its place.

The settling run closes the RTL, at its full counts, around the model fitted to the corner's block benches: the logic searches the band and locks, and its own lock flag must be asserted and held. The whole IP then runs twice on transistors, each time from its DC point in the settling run's band with the loop capacitor preset. The reference starts 0.5 ns after the DC point, the line runs four periods while the bias settles behind it, and the PFD then compares. The PFD takes `pfd_en` on the first tap-0 edge after it rises and compares from the next one, so the first two samples of each run carry no pump charge.

The step run starts at the settling run's lock point moved by 3% of the period (line short) and runs ten compares. The model runs the same step from the same `vctrl`, with the same two idle samples and its measured bias lag, for `model_error_pct`. The long run starts with the line about 6 ps long, beyond the static error limit on the other side of lock, and runs nine compares. Its `vctrl` is placed on the model's delay curve from the step run's last sample, which lies near lock. That sample times the pass that began a period earlier, so the `vctrl` of the anchor is taken through the measured bias lag half a period before the last tap-0 edge. A placement from the step run's first sample, across the whole step, landed 2.8 ps long at tt, because the model's gain there is about 6% above the transistors'.

The static phase error is the skew at which the pump's net charge per compare crosses zero. The charge of a compare is `C_lf` times the change of `vctrl` from half a period before its tap-0 edge to half a period after, where no pulse runs. A first-order loop approaches its rest point from one side, so no number of compares from one start shows where it rests. The compares of both runs are split by the sign of their charge, and a straight line is fitted through the four of each sign that lie nearest the other sign. Its zero counts only when a compare that pumps down lies below it and one that pumps up lies above it. Otherwise the bench prints no static error and exits non-zero, which sign-off judges as a failed run of every lock row at that corner. The same holds when the long run's last ten periods do not all lie near lock.

The output edges and the power are taken over the long run's last ten periods, which start at its first sample. The loop counts as locked when the settling run holds its flag, the output gives 60 edges in those ten periods, every move of each run from its fourth sample on heads toward the rest point, and the step run ends well inside its start error. Moves close to the rest point are not judged, because the bias lag can carry the line a fraction of a picosecond past it. The rules of the two transistor runs are listed in the following table.

| rule | value |
|---|---|
| run-in before `pfd_en` | 4 periods |
| start of the step run | 3% of the period, line short |
| compares of the step run | 10 |
| start of the long run | 6 ps, line long |
| compares of the long run | 9 |
| compares of each sign in the zero fit | 4 nearest the other sign |
| skew of every tap-0 edge in the counted periods | within 8 ps of one period |
| skew from the rest point below which a move is not judged | 1 ps |
| end of the step run | under 0.75 of its start error from the rest point |

The lock bench was run by hand at both ends of the reference range at ss and ff, and at 667 MHz at tt, on commit b5c6712 (wire scale 1, the tap sampler's own flip-flops, trap at 2.5 ps at ff and 3 ps elsewhere). Every transistor run finished on its first setting. The five runs and one recovery run shared an AMD EPYC (family 23, 8 cores), so the CPU times are upper figures. The results are given in the following table.

| figure | limit | tt, 667 MHz | ss, 667 MHz | ss, 400 MHz | ff, 667 MHz | ff, 400 MHz |
|---|---|---|---|---|---|---|
| band searched by the logic | | 2 | 0 | 2 | 4 | 7 |
| skew at the PFD release, step run | | -43.08 ps | -42.69 ps | -74.29 ps | -47.10 ps | -72.10 ps |
| skew after ten compares, step run | | -5.05 ps | -15.11 ps | -7.44 ps | -0.04 ps | -0.09 ps |
| skew at the PFD release, long run | | 5.40 ps | 6.59 ps | 7.37 ps | 5.75 ps | 5.95 ps |
| skew after nine compares, long run | | 0.48 ps | 1.92 ps | 0.66 ps | -0.56 ps | -0.08 ps |
| compares pumping down / up | | 10 / 9 | 10 / 9 | 10 / 9 | 9 / 10 | 7 / 12 |
| nearest compare pumping down / up | | -5.05 / 0.48 ps | -15.11 / 1.92 ps | -7.44 / 0.66 ps | -0.56 / -0.35 ps | -0.33 / -0.13 ps |
| static phase error, zero of the pump charge | at most 4 ps | 0.00 ps | 0.16 ps | 0.41 ps | 0.44 ps | 0.04 ps |
| pump charge against skew in the zero fit | | 48.1 uV/ps | 27.0 uV/ps | 26.7 uV/ps | 92.8 uV/ps | 68.4 uV/ps |
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| output edges in the long run's last ten periods | 60 | 60 | 60 | 60 | 60 | 60 |
| power over the same periods | at most 16 mW (tt, 667 MHz) | 2.03 mW | 1.41 mW | 1.41 mW | 2.62 mW | 2.24 mW |
| model against transistors, step run | at most 20% | 2.6% | 4.6% | 6.1% | 10.0% | 5.5% |
| bias pole over the widest loop bandwidth | at least 4 | 9.80 | 8.81 | 8.12 | 11.01 | 11.05 |
| CPU of the block decks and bias lag | | 218 s | 225 s | 278 s | 238 s | 278 s |
| CPU of the step run, 15 periods | | 356 s | 339 s | 518 s | 443 s | 654 s |
| CPU of the long run, 14 periods | | 329 s | 324 s | 494 s | 390 s | 706 s |

At ff the step run itself reaches the rest point, and the long run passes it by a fraction of a picosecond with the bias lag, so both runs hold compares on each side and the nearest compares of each sign both lie short of one period. At 400 MHz the step of 3% of the period is 72 to 74 ps. The same bench on commit 81cf268, with the kit flip-flops in the tap sampler, gave 0.00 ps at tt and 0.16 ps at ss, and took 614 to 689 CPU-seconds for the step run there. `doc/lock_tt.png` is drawn by the lock figure of `doc/plots.py` from the lock bench at tt by hand on commit f75f5c6, with the 1.12 pF filter (static error -0.14 ps, 60 edges, 3.59 mW).

`signoff sim` of the lock bench at ss on commit a8eb39e met every lock row at wire scales 1 and 2, with a static error of 0.16 and 0.01 ps and long runs of 570 and 535 CPU-seconds. With the long run placed from the step run's first sample instead (commit b214fcf), it started 2.80 ps long at tt and 5.70 ps at ss, and the zero came out at 0.21 ps and 0.20 ps. The figure therefore moves by about 0.2 ps with the compares that the fit takes, and near zero at ff the charge of single compares does not follow the skew monotonically, so the figure there carries about 0.3 ps of spread. The charge per compare is not a straight line of skew. Within a picosecond of the zero at tt it rises by 65 to 85 uV a picosecond, against about 43 over the step, so a line through the step run alone puts the zero late.

### 6.4 Logic and missing reference

The logic bench (`bench/logic.py`, Icarus and cocotb, no corner) reports no failing case and no unknown output after reset (section 5.6). The missing-reference bench at tt (wire scale 1, both runs ending 3.5 ns after `ref_lost` rises) gives the figures below, by hand and in the sign-off runs on commits 17f4b39 and 37932cf alike, in 1153 to 1258 CPU-seconds for the two runs.

| figure | limit | reference stopped low | reference stopped high |
|---|---|---|---|
| last edge to `ref_lost` | 10 to 30 ns | 17.13 ns | 17.21 ns |
| `clk_out` from its rail | at most 20 mV | 1 uV | 1 uV |
| supply current | at most 1000 uA | 35.4 uA | 37.0 uA |

The detector alone trips 17.1 ns (tt), 25.2 ns (ss) and 10.9 ns (ff) after the last edge, and at 400 MHz with 30% duty its timer peaks at 58, 39 and 96 mV against a trip near half the supply (detector runs by hand). The bench runs the logic inside the deck through d_cosim and drives no control pin from a source, so it starts from the DC state with the bias off and follows the logic, and it fails unless `bias_en` rose after the start and fell with `ref_lost`. The figures above are from the sign-off run of commit ba9f18b. In the sign-off run of commit 72e440c, on the regulated pump and the doubled stages, detection took 17.13 and 17.20 ns, `clk_out` lay 1 uV from its rail and the supply was 216.1 and 226.4 uA, because the pump's idle hold takes 10 to 15 ns through its 4 Mohm sense resistor to turn the current copies off after `bias_en` falls, and the run ends 3.5 ns after `ref_lost`. Before the bias turn-down the stopped part drew 558 to 886 uA, the static draw of the bias generator, the pump and the stage currents. The lock bench's standby run holds the supply with the reference stopped at every corner and wire scale: it starts from the DC point in reset with the bias on, drops `bias_en` and runs 200 ns, and fails if the supply still moves over its second half. It gave 29.5 uA at tt, 154.1 uA at ss and 24.0 uA at ff at both wire scales (`standby_supply` row, sign-off run of commit 72e440c), on the doubled stages with their doubled standby current, against 19.4, 79.7 and 18.3 uA on the earlier cells.

### 6.5 Sign-off run

The sign-off run of `.ci/run` on a clean clone of commit aedd0a9 (Intel Xeon at 2.60 GHz, 8 cores, empty HOME), on the cells of this release with the 1.12 pF filter, gave the lock figures below. Every transistor run finished on its first setting. The machine also carried three of the datasheet's runs by hand for the lock bench's whole time, so its CPU figures are upper ones.

| figure | limit | tt, wire scale 1 / 2 | ss, wire scale 1 / 2 | ff, wire scale 1 / 2 |
|---|---|---|---|---|
| lock flag of the settling run | asserted and held | cycle 364, held | cycle 275, held | cycle 460, held |
| lock `vctrl` of the settling run | | 0.2861 / 0.2865 V | 0.2441 / 0.2444 V | 0.2782 / 0.2785 V |
| static phase error, zero of the pump charge | at most 4 ps | -0.14 / -0.37 ps | -0.29 / -0.40 ps | +0.19 / -0.10 ps |
| locked | 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| output edges in the long run's last ten periods | 60 | 60 / 60 | 60 / 60 | 60 / 60 |
| power over the same periods | at most 16 mW (tt) | 3.59 / 3.60 mW | 2.45 / 2.46 mW | 4.68 / 4.70 mW |
| model against transistors, step run | at most 20% | 6.2 / 6.0% | 3.8 / 3.7% | 12.5 / 12.4% |
| bias pole over the widest loop bandwidth | at least 4 | 9.67 / 9.83 | 8.51 / 8.64 | 10.99 / 11.42 |
| supply at the DC point, bias on, `vctrl` at `vhi` | | 1554 uA | 1355 uA | 2039 uA |
| supply with the reference stopped, bias off | at most 1000 uA | 31.2 uA | 156.5 uA | 26.1 uA |
| CPU of the block decks, step run and long run | | 312, 260, 224 / 315, 243, 217 s | 266, 237, 215 / 268, 240, 211 s | 299, 313, 277 / 297, 299, 282 s |
| CPU of the whole bench | at most 7 min with its model (plan) | 867 / 840 s | 789 / 788 s | 974 / 960 s |

The block decks include the pump gain near lock (about 100 CPU-seconds). The model's step response keeps the DC pump currents, because the step runs mostly where the charge slope is the DC current.

The power in lock rose from 2.03 to 3.59 mW at tt with the doubled stages, and the supply with the bias on and the reference held from 878 to 1552 uA, which the bias turn-down keeps out of the stopped part. The table below, from the sign-off run of commit ec14b57, is of the earlier cells (the pump on the bias block's copy, stages at half the current).

The sign-off run of `.ci/run` on a clean clone of commit ec14b57 (AMD EPYC, 8 cores, empty HOME) gave the lock figures below (lock bench: the settling rows from the RTL around the model, the static error from the compares of both transistor runs, the agreement from the step run, and the count and power from the long run). Every transistor run finished on its first setting.

| figure | limit | tt, wire scale 1 / 2 | ss, wire scale 1 / 2 | ff, wire scale 1 / 2 |
|---|---|---|---|---|
| lock flag of the settling run | asserted and held | cycle 363 / 362, held | cycle 272, held | cycle 459, held |
| band searched by the logic | | 2 | 0 | 4 |
| lock `vctrl` of the settling run | | 0.2938 / 0.2945 V | 0.2522 / 0.2528 V | 0.2852 / 0.2857 V |
| skew at the PFD release, step run | | -43.1 / -43.0 ps | -42.7 / -42.6 ps | -47.1 / -47.1 ps |
| skew after ten compares, step run | | -5.05 / -5.20 ps | -15.11 / -15.26 ps | -0.04 / -0.21 ps |
| skew at the PFD release, long run | | 5.40 / 5.38 ps | 6.59 / 6.58 ps | 5.75 / 5.82 ps |
| skew after nine compares, long run | | 0.48 / 0.63 ps | 1.92 / 1.86 ps | -0.56 / 0.45 ps |
| compares pumping down / up | | 10 / 9, 10 / 9 | 10 / 9, 10 / 9 | 9 / 10, 14 / 5 |
| static phase error, zero of the pump charge | at most 4 ps | 0.00 / 0.14 ps | 0.16 / 0.01 ps | 0.44 / 0.40 ps |
| pump charge against skew in the zero fit | | 48.1 / 45.5 uV/ps | 27.0 / 26.9 uV/ps | 92.8 / 78.5 uV/ps |
| locked | 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| output edges in the long run's last ten periods | 60 | 60 / 60 | 60 / 60 | 60 / 60 |
| power over the same periods | at most 16 mW (tt) | 2.03 / 2.04 mW | 1.41 / 1.43 mW | 2.62 / 2.64 mW |
| model against transistors, step run | at most 20% | 2.6 / 2.3% | 4.6 / 4.3% | 10.0 / 10.3% |
| supply current at the DC point, `vctrl` at `vhi` | | 878 uA | 755 uA | 1157 uA |
| CPU of the block decks and bias lag | | 261 / 234 s | 233 / 249 s | 259 / 284 s |
| CPU of the step run, 15 periods | | 442 / 368 s | 386 / 369 s | 487 / 470 s |
| CPU of the long run, 14 periods | | 428 / 419 s | 360 / 379 s | 480 / 442 s |
| CPU of the whole bench | at most 18 min (slowest machine) | 19.9 / 18.0 min | 17.2 / 17.5 min | 21.5 / 20.9 min |

The sign-off runs of commits 6c67a54 and f41c547, with the same cells and lock bench, gave the same judged figures (locked, static error, edges, power and model agreement) to the digits above, and took 455 to 557 and 549 to 703 CPU-seconds for the whole bench on a faster machine (section 7). The sign-off run of commit a257bd8, from the step run alone, gave 1.44 / 1.13 ps at tt and 2.24 / 1.78 ps at ss, a straight line taken past the skews that the run reached (-15.1 ps at ss), which lies 1.4 to 2.1 ps later than the zero between both runs.

### 6.6 Mismatch

The mismatch bench (`bench/mismatch.py`, `make mismatch`) runs the loaded line and the output path as the top level wires them (phase select, six combiner cells on `x`, the reference detector's hold device, the output buffer into 50 fF, 4 fF on every phase) with the reference at 667 MHz through 50 ohm and 200 fF. Every FinFET of the project's cells carries `delvtrand` with a sigma of 15 mV for two fins, scaled by the inverse square root of the fin count, and the kit cells carry none. The seeds are 1 to 20. Each seed writes its own copy of the corner header with its seed in place of the header's, because ngspice keeps the first seed of a deck (design failure 45), and the bench fails if two seeds, or a seed and the nominal line, give the same tap edges.

The corner's lock point comes from `bench/lockpoint.py`: the band that the logic's band search keeps, and the `vctrl` at which the settled periodic line is one period within 1 ps. The nominal line runs four passes from its DC point at that `vctrl`, its last two passes must agree within 0.25 ps in every spacing, and the voltage of every named node is kept 100 ps before the reference edge that opens the last pass. Played from that state, the nominal line must repeat its last pass within 0.02 ps a spacing and 0.05 ps of line. Each seed finds its own DC point, and the kept state is moved node by node by the seed's shift from the nominal DC point, so a static block such as the pump, whose servo and replica nodes move by more than 0.1 V in 12 of the 20 seeds at tt, starts at its own DC point (the sign-off run of commit 6c67a54 held those nodes at the nominal state instead). A node moved more than 50 mV past a rail would mark a latch that settled the other way at DC, and the bench then fails. The seed's `vctrl` puts the line where the loop locks it, from its `vbn` and `vbp` against the nominal's, weighted by the line's sensitivity to each net, which the bench measures on the nominal line with each net moved 2 mV by a source. Each seed then plays one pass. A seed whose line is still more than 5 ps off plays again at a `vctrl` corrected by the lock point's slope, where it must land within 5 ps, and the length error that is left is scaled out of the tap edges, with each output edge moved by the shift of the tap that drives it (design failure 66). Played this way, seed 1 at tt agreed with a three-pass run from its DC point within 0.05 ps a spacing, 0.007 points of duty and 0.03 dB of spur (by hand).

The loop locks tap 12 to the next tap 0 with the static phase error of the part, so each seed's own error is placed in ph0 to ph1. The bench measures it on the transfer deck (PFD, pump, bias block and loop filter) with the seed's offsets, at the corner's lock `vctrl`, as the skew at which the net pump charge per compare crosses zero. A first transient compares at -3 and +3 ps, and a seed whose zero lies outside gets a second one whose compares are placed from its own pump current on the zero's side, within 100 ps. The zero is taken only between two compares of opposite sign, and otherwise the bench fails. The seed's pump currents at the lock `vctrl` come from a DC deck with one switch on at a time. Every deck of a seed lists the bias block, the PFD and the pump first, and the bench fails unless the three decks give every FinFET of those blocks the same offset (design failure 67). The bench prints `static_error_ps`, `pump_mismatch_pct` and `pump_current_ua` once for each seed, and the spacing figure's nominal, static and random parts. The spacing figure is the rms of all twelve spacings of all twenty seeds against T/12. Duty is the high time of `clk_out` over one reference period, and the spur is the larger of the 5th and 7th harmonics of the reference against the 6th, from the output edges of one period. Both are printed for every seed, so every seed is held to its row.

The table gives the bench in the sign-off run of `.ci/run` on a clean clone of commit 6c67a54 (transistors, 20 seeds at every corner and wire scale). The sign-off run of commit f41c547, whose bench moves every kept node by the seed's own shift, gave the same spacing, duty and spur figures to the digits below, with the CPU given in section 7. The nominal and random parts split the spacing figure into the rms of the nominal line's pattern and the rms of each seed's spacings less that pattern.

| figure | limit | tt, ws 1 / 2 | ss, ws 1 / 2 | ff, ws 1 / 2 |
|---|---|---|---|---|
| spacing error, rms | at most 2 ps | 2.025 / 2.027 ps, missed | 1.850 / 1.858 ps | 2.396 / 2.398 ps, missed |
| nominal and random parts | | 0.88 and 1.80 ps | 0.81 and 1.62 ps | 0.99 and 2.17 ps |
| duty, every seed | 47 to 53% | 49.10 to 50.59 / 49.25 to 50.85% | 49.06 to 50.99 / 49.43 to 51.57% | 49.13 to 50.45 / 49.18 to 50.58% |
| spur at 667 MHz offset, worst seed | at most -23 dBc (-28 stretch) | -26.86 / -26.84 dBc | -27.91 / -27.87 dBc | -25.98 / -26.00 dBc |
| seeds played twice | | 5 / 5 | 4 / 4 | 7 / 7 |
| largest line error before the second pass | | 15.4 ps | 10.4 ps | 26.4 ps |
| lock point: band, `vctrl` | | 2, 0.29345 / 0.29414 V | 0, 0.25245 / 0.25302 V | 4, 0.28425 / 0.28478 V |
| line against `vbn` and `vbp` | | -3.37 and +5.45 ps/mV | -3.19 and +3.71 ps/mV | -4.28 and +7.60 ps/mV |
| CPU, lock point, nominal runs, seeds | 15 min | 85, 107, 556 s / 85, 108, 514 s | 112, 108, 486 s / 113, 104, 486 s | 148, 138, 688 s / 147, 141, 720 s |

Without mismatch the spacing pattern from ph1 - ph0 to ph0 - ph11 is -2.78, +0.46, +0.47, +0.44, +0.34, -0.19, -0.04, +0.41, +0.47, +0.44, +0.34 and -0.35 ps at tt (with the 2.5 ps static error), the duty 49.94% and the spur -38.9 dBc. The duty and spur rows are met by every seed at every corner and wire scale, and 16 of the 120 seed runs miss the -28 dBc stretch. The spacing row is met at ss and missed at tt and ff. The 2.5 ps in ph0 to ph1 alone gives 0.80 ps of the nominal part, and the random part is above 2 ps at ff on its own.

A study in scratch copies held one group of devices at zero offset at a time (seeds 1 to 8, wire scale 1, with the bench of commit 260eeff). The following table gives the result.

| offsets held at zero | ff | tt |
|---|---|---|
| none | 2.231 ps | 1.880 ps |
| stage starving devices | 1.435 ps | 1.367 ps |
| stage switches | 2.184 ps | |
| band switches | 2.179 ps | |
| tap buffers | 1.970 ps | |
| bias block | 2.210 ps | |

The starving devices carry about 79% of the random variance at ff and the tap buffers most of the rest. Three attempts on the starving devices are recorded. Twice the fins with a longer gate at the same current (attempt 1, 2.389 ps at ff on older cells) and twice the fins at twice the length, trimmed to keep the bands (attempt 2, 2.310 ps at ff and 1.944 ps at tt over 8 seeds), did not help, because the longer gate raised gm/I as much as the larger area cut the offset. Attempt 3 doubles the current and the load of every stage at the present 40 nm gate, so the starving devices keep their current density and their offsets fall by 1/sqrt(2), with the stage bias diodes and their copies doubled so that the mirror ratio and the bias pole stay put. In a copy it gave 1.773 ps at tt and 2.012 ps at ff over the 20 seeds, and 1.547 ps at ss over 8, so ff still misses by 0.012 ps. It was first left out of the cells, because the doubled bias copies would have taken the supply with the reference stopped past its row. The bias turn-down of section 4.4 freed that supply from the stage current, and attempt 3 is in the cells of this release, with the line runs of this bench at shorter time steps (design failure 76).

In the sign-off run of commit ba9f18b, with each seed's own static error, the spacing figure was 3.84 / 4.24 ps at tt, 4.23 / 4.63 ps at ss and 3.62 / 3.86 ps at ff (wire scale 1 / 2), duty lay within 48.53 to 52.31% except 53.005% for seed 8 at ss and wire scale 2, and the worst spur was -18.7 / -17.7, -15.6 / -14.6 and -20.2 / -19.6 dBc. The seeds' static error was 12.3 / 14.0 ps rms at tt, 14.3 / 15.8 at ss and 11.2 / 12.2 at ff, with 11 to 13 of 20 seeds outside 4 ps and the worst at +39.6 ps (seed 8, ss). The pump's up-to-down mismatch over the seeds (about 20% rms) is the cause, and the table above, with the fixed 2.5 ps, no longer describes the product. The bench took 1311 to 1647 CPU-seconds a run.

The table below gives the bench in the sign-off run of `.ci/run` on a clean clone of commit de5e9e2, on the regulated pump and the doubled stages of this release, with each seed's own static error (transistors, 20 seeds at every corner and wire scale). The three parts of the spacing figure are the rms of the nominal line's pattern, of each seed's static error spread over the twelve spacings, and of each seed's spacings less both.

| figure | limit | tt, ws 1 / 2 | ss, ws 1 / 2 | ff, ws 1 / 2 |
|---|---|---|---|---|
| spacing error, rms | at most 2 ps | 1.440 / 1.448 ps | 1.341 / 1.361 ps | 1.636 / 1.641 ps |
| nominal, static and random parts | | 0.43, 0.18 and 1.37 / 0.42, 0.20 and 1.38 ps | 0.32, 0.31 and 1.27 / 0.30, 0.34 and 1.28 ps | 0.61, 0.13 and 1.54 / 0.62, 0.15 and 1.54 ps |
| static error of every seed | within 4 ps | -1.26 to +1.65 / -1.57 to +1.73 ps | -1.84 to +3.03 / -2.35 to +3.12 ps | -0.81 to +1.38 / -0.75 to +1.64 ps |
| static error, rms over the seeds | | 0.66 / 0.75 ps | 1.09 / 1.24 ps | 0.50 / 0.55 ps |
| up-to-down pump mismatch at the lock `vctrl`, rms (worst seed) | | 0.97% (-2.34%) | 1.06% (-2.50%) | 1.02% (-2.51%) |
| duty, every seed | 47 to 53% | 49.41 to 50.34 / 49.55 to 50.61% | 49.37 to 50.74 / 49.68 to 51.32% | 49.50 to 50.24 / 49.56 to 50.34% |
| spur at 667 MHz offset, worst seed | at most -23 dBc (-28 stretch) | -30.70 / -30.56 dBc | -32.92 / -33.06 dBc | -28.30 / -28.48 dBc |
| seeds played twice | | 5 / 5 | 1 / 1 | 7 / 7 |
| CPU | 15 min | 1787 / 1813 s | 1574 / 1599 s | 2087 / 2064 s |

In the sign-off run of commit 72e440c seed 13 at tt and wire scale 2 gave -5.02 ps, because the transfer deck's DC point under KLU lay away from the default solver's and its first compares carried the relaxation (design failure 77). The transfer deck now runs on the default solver, and the same seed gives -0.91 ps, while every other seed's static error is unchanged within 0.01 ps. The CPU times are higher than in that run with the same line runs, because two ngspice runs of a study shared the machine for the first 40 minutes of the sign-off run.

### 6.7 Random jitter

Random jitter is an estimate from simulated sensitivities and device noise (`bench/noise.py`). ngspice devices are silent in transient, so no transient run gives random jitter. The impulse sensitivity of a line stage comes from one transient of the loaded line at the lock point, with 24 charge kicks of 1 fC (4 ps wide) on the first inverter's output and on the stage output of stages 2, 5, 8 and 11, three stages a kick edge and the fourth left free to measure the edge's own drift, and three kicks repeated at 2 fC to check linearity within 10%. The noise currents of those nodes come from `.noise` with the node held at `vdd / 2` and the driving gate's input at the rail the edge ends on (default solver, 100 kHz to 100 GHz). The bias generator's noise on `vbn` and `vbp` is referred to `vctrl`, the pump's noise is taken with up and dn both on and reaches the loop capacitor over the PFD overlap, and the receiver, tap buffers, combiner node and output buffer take an edge model from their node current and capacitance, scaled by the largest shortfall of that model against the kicked line nodes (1.2 to 1.8).

The loop is the model's sampled first-order loop with the gain per cycle from the lock point's line gain, the DC pump current and `C_lf`, which puts its bandwidth about a fifth below the model bench's (section 6.2 and `signoff/pending`). Bias noise is common to every stage and is high-passed by the loop, and pump noise is low-passed. The loop tracks only the common part of the line's noise, so the independent noise of each stage reaches the mean output edge at every offset: at low offsets the output takes 1.06 times one stage's power spectral density, where the whole line would give 12. The estimate assumes each node's noise stationary at its held bias over its sensitive window, no correlation between nodes or stages, a noiseless reference, and the bias lag left out of the loop transfer.

The table gives the estimate in the sign-off run of `.ci/run` on a clean clone of commit aedd0a9 (transistors and model, the 1.12 pF filter), integrated from 1 to 100 MHz at 667 MHz, at wire scale 1 and 2.

| source | tt, wire scale 1 / 2 | ss, wire scale 1 / 2 | ff, wire scale 1 / 2 |
|---|---|---|---|
| line stages | 0.291 / 0.288 ps | 0.315 / 0.320 ps | 0.280 / 0.284 ps |
| bias generator | 0.479 / 0.479 ps | 0.617 / 0.621 ps | 0.414 / 0.413 ps |
| pump | 0.101 / 0.104 ps | 0.122 / 0.127 ps | 0.099 / 0.101 ps |
| receiver | 0.056 / 0.056 ps | 0.083 / 0.087 ps | 0.043 / 0.044 ps |
| tap buffers, combiner and output buffer | 0.033 / 0.034 ps | 0.048 / 0.050 ps | 0.017 / 0.017 ps |
| total (limit 4 ps) | 0.573 / 0.572 ps | 0.710 / 0.717 ps | 0.511 / 0.514 ps |
| loop bandwidth of the bench's own lock point | 16.36 / 16.35 MHz | 9.35 / 9.42 MHz | 29.19 / 29.17 MHz |
| CPU | 244 / 236 s | 264 / 266 s | 324 / 343 s |

The bias generator's noise still dominates, and the estimate sits a factor of five inside the row. On the old bias generator the same bench gave 0.461, 0.555 and 0.402 ps (sign-off run on commit 2b849f0), with 0.385 ps from the bias generator and 0.216 ps from the line stages at tt. The new generator carries more devices between `vctrl` and the stage lines, and the noise of the line stages rose with it by about half, which was not traced further. In the sign-off run of commit a257bd8, at ff and wire scale 2, the bench's own lock point gave a line slope of 6.24 ps/mV against 4.94 ps/mV at wire scale 1 and 5.06 ps/mV in the model bench, so its loop bandwidth read 49.75 MHz where the model gave 38.3 MHz at the lock point. In the run of commit 72e440c both wire scales read 36.9 MHz. The slope is the secant of the last two periodic runs of the lock point, which lie close together and each carry the extrapolation of the bias lag, so it is listed as open (section 8).

`doc/phase_noise_tt.png` shows the phase noise of the 4.0 GHz output by source at tt, from the noise bench by hand at wire scale 1 on commit f75f5c6, which gave 0.57 ps with a loop bandwidth of 16.4 MHz at its own lock point.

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

The table gives the judged figures of the crossing run on commit c4c12de, on the earlier cells (the pump on the bias block's copy, stages at half the current), and the full crossing run was not repeated on the cells of this release (transistors). The loop bandwidth at the crossings is given further below for the cells of this release. Every row was met at every crossing. The lock bench is not a block bench and was left out, and so was the whole-IP missing-reference bench, whose detector runs alone here.

| crossing | fmin, fmax, overlap (line) | random jitter |
|---|---|---|
| ss_cold | 128.1 MHz, 833.7 MHz, 34.43% | 0.704 ps |
| ff_hot | 255.7 MHz, 1478.5 MHz, 32.18% | 0.695 ps |
| ss_fast_rc | 240.7 MHz, 1229.5 MHz, 14.71% | 0.638 ps |
| ff_slow_rc | 126.9 MHz, 934.7 MHz, 44.28% | 0.721 ps |
| ss_cold_high | 129.9 MHz, 887.3 MHz, 37.26% | 0.586 ps |
| ff_hot_high | 259.3 MHz, 1547.0 MHz, 35.21% | 0.544 ps |
| ff_hot_slow_rc | 123.5 MHz, 899.9 MHz, 41.91% | 0.779 ps |

The block rows were met at every crossing with the margins below (same run).

| figure | limit | range over the crossings |
|---|---|---|
| pump mismatch at `vlo`, mid, `vhi` | within 1.5% | -0.33 to +0.45% |
| pump start-up mismatch, settling | within 1.5%, at most 96 ns | -0.33 to +0.46%, 12.9 to 48.9 ns |
| PFD overlap | at most 110 ps | 44.9 to 93.1 ps |
| zero of the pump charge | within 1 ps | -0.18 to +0.97 ps |
| gain near zero over gain at 20 ps | at least 0.5 | 1.06 to 1.26 |
| detection of a missing reference (detector alone) | 10 to 30 ns | 11.2 to 26.0 ns |
| nominal duty (combiner bench) | 47 to 53% | 50.01 to 50.39% |

The band overlap is least at ss, 0.665 V, 125 C with passives at 0.8 (14.71%), where the line's intrinsic delay is a large share and the bias copies leave saturation at `vhi`, so the stage current there falls 15 to 18% short of `vctrl / R` (design failure 55). The zero of the pump charge at ff_hot_slow_rc (0.97 ps) has the least margin of the block rows. The three crossings that bound these rows (the line at ss_fast_rc, the model at ss_cold and at ff_hot_high) are kept as rows of the sign-off configuration, run by `crossings.py kept` in every sign-off run. In the sign-off run of commit 72e440c, on the regulated pump and the doubled stages, the line at ss_fast_rc gave 244.4 to 1259.8 MHz with 14.43% of band overlap. On the kit flip-flops the tap sampler instant lay within 21 ps of tap 0 at every crossing (20.8 ps falling at ss_fast_rc). The sampler of commit 8bc4f0f lies between -5.8 and +7.5 ps at every crossing (`crossings.py --bench sampler` by hand), and within 12.5 ps at every corner with doubled wire load.

The model bench with the pump gain near lock and the 1.12 pF filter gave the bandwidths below at every crossing (`crossings.py --bench model` by hand on commit f75f5c6, wire scale 2). Every value lies inside the row, and inside the span of the nominal ss and ff corners (section 6.2).

| crossing | band, lock `vctrl` | pump gain ratio | bandwidth at `vlo` / `vhi` | at the lock point | lowest and highest seed pump current |
|---|---|---|---|---|---|
| ss_cold | 1, 0.2999 V | 1.226 | 13.62 / 11.80 MHz | 13.00 MHz | 11.46 to 14.23 MHz |
| ff_hot | 4, 0.2968 V | 1.223 | 33.08 / 30.17 MHz | 33.13 MHz | 29.42 to 34.80 MHz |
| ss_fast_rc | 2, 0.2162 V | 1.158 | 24.38 / 14.64 MHz | 22.39 MHz | 14.33 to 25.55 MHz |
| ff_slow_rc | 1, 0.3078 V | 1.231 | 15.62 / 16.42 MHz | 18.16 MHz | 15.02 to 16.81 MHz |
| ss_cold_high | 1, 0.3136 V | 1.201 | 14.14 / 12.59 MHz | 14.60 MHz | 12.29 to 14.71 MHz |
| ff_hot_high | 4, 0.3152 V | 1.208 | 34.09 / 31.63 MHz | 35.73 MHz | 30.90 to 35.70 MHz |
| ff_hot_slow_rc | 1, 0.3224 V | 1.156 | 14.52 / 15.44 MHz | 16.78 MHz | 13.93 to 15.81 MHz |

The run before the V-to-I was redesigned, on the cells of commit ce87be4, missed the band overlap at ff_hot (9.48%), ff_hot_high (2.95%) and ff_hot_slow_rc (-9.19%, a gap that held 667 MHz), and the loop bandwidth at ss_cold (7.84 MHz) and ss_fast_rc (52.4 MHz, band-end gain not yet corrected) (design failure 51).

### 6.9 Wire-load margins

The wire loads are doubled (`wire_scale` 2) in place of the layout. The table gives, for every row that runs at both wire scales, the worst figure at each, the margin to the limit and how far it moved.

<!-- margins: begin -->
Generated by tools/margins.py from spec/values.csv of the sign-off run of commit aedd0a9. Margins are in the row's unit, positive inside the limit, and a row marked * loses more than a third of its margin at wire scale 2.

| row | limit | unit | worst, ws 1 | worst, ws 2 | margin, ws 1 | margin, ws 2 | moved | |
|---|---|---|---|---|---|---|---|---|
| fref_min | at most 400 | MHz | 275.1 | 274.8 | 124.9 | 125.2 | +0.36 |  |
| fref_max | at least 667 | MHz | 804.9 | 804.2 | 137.9 | 137.2 | -0.71 |  |
| band_overlap | at least 10 | % | 27.56 | 27.52 | 17.56 | 17.52 | -0.04 |  |
| loop_bandwidth | 10 to 40 | MHz | 11 | 10.85 | 1 | 0.847 | -0.153 |  |
| static_phase_error | at most 4 | ps | 0.2858 | 0.396 | 3.714 | 3.604 | -0.11 |  |
| lock_typical | at least 1 |  | 1 | 1 | 0 | 0 | +0 |  |
| lock_all_corners | at least 1 |  | 1 | 1 | 0 | 0 | +0 |  |
| output_count | 60 to 60 |  | 60 | 60 | 0 | 0 | +0 |  |
| model_agreement | at most 20 | % | 12.53 | 12.37 | 7.47 | 7.63 | +0.16 |  |
| power | at most 16 | mW | 3.588 | 3.604 | 12.41 | 12.4 | -0.016 |  |
| phase_spacing | at most 2 | ps | 1.636 | 1.64 | 0.364 | 0.36 | -0.004 |  |
| duty_cycle | 47 to 53 | % | 50.74 | 51.32 | 2.257 | 1.678 | -0.579 |  |
| spur | at most -23 | dBc | -28.31 | -28.49 | 5.31 | 5.49 | +0.18 |  |
| random_jitter | at most 4 | ps | 0.71 | 0.717 | 3.29 | 3.283 | -0.007 |  |
| duty_monitor_low | 45 to 47 | % | 46.57 | 46.55 | 0.429 | 0.448 | +0.019 |  |
| duty_monitor_high | 53 to 55 | % | 54.76 | 54.71 | 0.24 | 0.292 | +0.052 |  |
| pump_match_vlo | -1.5 to 1.5 | % | 0.1215 | 0.1215 | 1.379 | 1.379 | +0 |  |
| pump_match_mid | -1.5 to 1.5 | % | 0.1006 | 0.1006 | 1.399 | 1.399 | +0 |  |
| pump_match_vhi | -1.5 to 1.5 | % | 0.09434 | 0.09434 | 1.406 | 1.406 | +0 |  |
| pfd_overlap | at most 110 | ps | 86.24 | 94.41 | 23.76 | 15.59 | -8.17 | * |
| pump_start_match | -1.5 to 1.5 | % | 0.1236 | 0.1236 | 1.376 | 1.376 | +0 |  |
| pump_start_settle | at most 96 | ns | 49.92 | 49.98 | 46.08 | 46.02 | -0.06 |  |
| pfd_pump_zero | -1 to 1 | ps | 0.439 | 0.207 | 0.561 | 0.793 | +0.232 |  |
| pfd_dead_zone | at least 0.5 |  | 1.068 | 1.052 | 0.568 | 0.5523 | -0.0157 |  |
| standby_supply | at most 1000 | uA | 156.5 | 156.5 | 843.5 | 843.5 | +0 |  |
| static_error_seeds | -4 to 4 | ps | 3.019 | 3.104 | 0.981 | 0.896 | -0.085 |  |
| bias_pole_ratio | at least 4 |  | 8.508 | 8.643 | 4.508 | 4.643 | +0.135 |  |
| loop_bandwidth_seeds | 10 to 40 | MHz | 10.76 | 10.61 | 0.759 | 0.61 | -0.149 |  |
<!-- margins: end -->

The PFD overlap loses 8.2 of its 23.8 ps at ss, more than a third, because its reset loop runs through the gates and wires that the doubled loads slow. The duty row loses 0.58 of its 2.26 points at ss with the doubled loads, and which edge of the output path they slow more was not looked at. The line range and overlap move by under 1%, and the spacing row by 0.004 ps. The loop bandwidth keeps 0.85 MHz at ss at `vhi` and 3.8 MHz at ff, and with the lowest seed pump current at ss 0.61 MHz, the least margin of the table in MHz, and the crossing rows stand at wire scale 2 alone (section 6.8). The duty monitor's high trip keeps 0.24 points. The lock rows are pass or fail and have no margin.

### 6.10 Recovery from a lost reference

The recovery bench (`make recovery`, outside CI) runs the whole IP on transistors with the RTL inside the deck through d_cosim, as the full lock run does. The transient starts from the DC point in reset with the reference held low. The reference then runs for 36 periods at 667 MHz, stops low for 50 periods and runs again for 40. The logic sets the test register's short counts and the band override. The override band is the band that the model's search keeps at this period, from the model bench's block decks in the same run. A search from band 0 costs 48 cycles a band, 192 cycles for each lock at tt, which would take the run to about five CPU-hours, so the logic's own search is not part of this run and the cocotb cases cover it (section 5.6). The bench reads the band from the logic's band pins.

The run counts as recovered when every condition below holds:

- `ref_lost` rises after the last edge and before the restart;
- `locked` and `pfd_en` are low and `preset` high before the first edge of the restart;
- `locked` rises again after the restart and stays high to the end of the run;
- the band at the end equals the band of the first lock and the model's band;
- `cal_fail` is never asserted;
- the last four compares give a line within 4 ps of one period (tap 0 to tap 12).

The results are given in the following table, from the run on commit 315e83b at tt and wire scale 1 (trap at 3 ps with KLU, no retry).

| figure | first lock | reference stopped | relock |
|---|---|---|---|
| `pfd_en` raised | cycle 14 | | cycle 11 after the restart |
| `locked` asserted | cycle 29, held to the stop | | cycle 26 after the restart, held to the end |
| band (pins, model) | 2, 2 | 0 after `ref_lost` | 2, 2 |
| last edge to `ref_lost` | | 17.13 ns | |
| `ref_lost` to `preset` high, `locked` and `pfd_en` low | | 3 ps, 13 ps, 13 ps | |
| lowest `vctrl`, `vctrl` at the restart | | 0.035 V, 0.330 V | |
| `clk_out` from `vdd` after `ref_lost` | | 1 uV | |
| supply current after `ref_lost` (mean, peak) | | 814 uA, 954 uA | |
| error over the last compares (mean, worst) | -1.0 ps (last compare) | | -0.34 ps, 1.28 ps |
| output edges in the last ten periods | 60 | | 60 |
| power in the last ten periods | 2.06 mW | | 2.06 mW |

The last tap-12 edge before the stop leaves `dn` set, as in the run without the logic (design review V9), so `vctrl` falls from 0.293 V to 0.035 V in the 17 ns before `ref_lost`. `ref_lost` then clears the sequencer without a reference edge, and `preset` brings `vctrl` back to `vhi` about 40 ns later. The supply current follows `vctrl`, from 175 uA at the bottom to 880 uA at `vhi`, which is the draw of the DC point in reset. Between the last edge and `ref_lost`, `clk_out` sits at `vss` and the output buffer draws no crossover current. After the restart the sequence is the same as from reset. The line starts 151 ps short in band 2 at `vhi` and the error falls to under 1.3 ps by the end. The model with the short counts gives the lock flag 12 cycles after `pfd_en` and the transistor run 14 at both locks.

The transient took 4195 CPU-seconds for 191 ns (64619 time points, 22 CPU-seconds a nanosecond), and the model's band search 220 CPU-seconds, on one thread of this machine (AMD EPYC, 8 cores shared with other runs). The step sits at its 3 ps limit almost everywhere, so the stopped reference saves little. Gear at 2 ps without KLU, the setting of the full lock run, took 2175 CPU-seconds for 38 ns in a shorter trial of the deck (one whose reference still ramped through the gap). A trial with trap at 3 ps and KLU stopped on its time step at the restart edge, 5 ns after `ref_lost`, while `preset` was still charging `vctrl` (trouble at a node inside the PFD's up flip-flop). The full run, which restarts with `vctrl` settled at `vhi`, did not stop, and the bench falls back to gear at 2 ps if it does.

The bench was run again on commit c2b7cde, with the tap sampler's own flip-flops, on the same machine beside five lock runs. It recovered with the same cycles, bands, detection time and end errors as the table, a supply current of 811 uA mean and 951 uA peak after `ref_lost`, and took 2449 CPU-seconds for its transient (12.8 CPU-seconds a nanosecond) and 2626 for the whole bench.

The bench was run again after the bias turn-down (commit cbf2aef of a development branch, tt, wire scale 1, trap at 3 ps with KLU). Its delay stages and stage bias copies, at twice the current and load (attempt 3 on the spacing row), and its PFD are those of this release, and its pump is the earlier one on the bias block's copy. The deck needed no change beyond `bias_en` coming from the logic. The run recovered. The first lock came at cycle 28 in band 2 and `ref_lost` 17.13 ns after the last edge. The sequencer's reset put the band back to 0 and cleared `bias_en`, `clk_out` stayed within 0.001 mV of `vdd`, `vctrl` fell to 0.4 mV, and the supply while stopped was 23.1 uA mean and 121.7 uA peak, against 811 uA before the turn-down. After the restart `preset` brought `vctrl` back to `vhi` between about 7 and 25 ns, inside the 64-cycle bias settle, and the loop relocked in band 2, the model's band, at cycle 21 of the second burst, with an end error of -0.02 ps mean and 0.92 ps at most and no `cal_fail`. The transient took 1230 CPU-seconds (6.4 CPU-seconds a nanosecond) and the whole bench 1374 on an AMD EPYC (family 25) shared with other runs. The bench was not run on the cells of this release.

The bench was run again on the cells of this release (commit cfe1ed6, whose cells and benches are those of commit 72e440c, tt, wire scale 1, trap at 3 ps with KLU, by hand, beside the last 10 minutes of the sign-off run and then alone). It recovered. The first lock came in cycle 28 in band 2, `ref_lost` rose 17.13 ns after the last edge, `preset` rose 3 ps and `locked` and `pfd_en` fell 13 ps after it, and the band went to 0. With the bias off, `vctrl` fell to 0.4 mV and stayed there until the restart, `clk_out` lay 1 uV from its rail and the supply was 40.5 uA mean and 179.6 uA peak after `ref_lost`. After the restart the loop relocked in cycle 21 in band 2, the model's band, without `cal_fail`, and the last compares lay -0.13 ps from one period (1.04 ps worst). The transient took 1786 CPU-seconds for 191 ns (9.4 CPU-seconds a nanosecond) and the bench 2037.

### 6.11 Production-test monitor

The duty detector averages `clk_out` and `clk_outb` through 230 kohm into 440 fF (101 ns at tt, 65 ns at ff, 146 ns at ss). Each check has its own reference from both outputs, 23/50 of their sum for the low check against the average of `clk_out` and 6/13 for the high check against the average of `clk_outb`, so the trips stay at about 46% and 54% for any supply or swing. The monitor bench maps each mismatch seed's comparator offset, from a bisection of DC input differences with every step started from its DC point, to a duty trip through the averages of the nominal output buffer at 43, 50 and 57% duty. At seed 1 it then runs the whole chain from the output buffer's input with edges 0.25% inside and outside each computed trip for both checks and both frequencies, and every flag read as expected. The trips over the 20 seeds are given in the following table (monitor bench in the sign-off run of commit de5e9e2, where the run at ff and wire scale 2 stopped on a bench fault after its trips were printed and is given from that run's own log, see below).

| corner, wire scale | low trip, 400 / 667 MHz | high trip, 400 / 667 MHz | offset sigma, low / high | CPU |
|---|---|---|---|---|
| tt, 1 | 45.64 to 46.42 / 45.73 to 46.51% | 53.47 to 54.55 / 53.57 to 54.64% | 1.61 / 2.17 mV | 120 s |
| tt, 2 | 45.57 to 46.41 / 45.66 to 46.49% | 53.46 to 54.45 / 53.55 to 54.54% | 1.63 / 2.01 mV | 124 s |
| ss, 1 | 45.56 to 46.46 / 45.66 to 46.57% | 53.40 to 54.65 / 53.51 to 54.76% | 1.65 / 2.35 mV | 117 s |
| ss, 2 | 45.54 to 46.45 / 45.64 to 46.55% | 53.39 to 54.61 / 53.49 to 54.71% | 1.65 / 2.32 mV | 117 s |
| ff, 1 | 45.64 to 46.39 / 45.71 to 46.45% | 53.46 to 54.38 / 53.54 to 54.46% | 1.56 / 1.93 mV | 140 s |
| ff, 2 | 45.64 to 46.38 / 45.70 to 46.45% | 53.48 to 54.45 / 53.55 to 54.53% | 1.58 / 2.05 mV | 184 s, by hand on commit 0b77cf4 |

The smallest margin is the high trip at ss, 54.76% against 55%. At ff and wire scale 2 the whole-chain sweep's runs went side by side in one folder, and one of them read the folder's `.spiceinit` while another rewrote it, so it ran without the device models and the bench stopped. Each chain run now has its own folder, and `.spiceinit` is replaced whole. By hand on commit 0b77cf4 the same bench gave the same trips, no chain miss and 184 CPU-seconds. The detector moves the duty of `clk_out` by at most 0.0034% and draws 18.3 uW at tt with a strobe every reference period. The strobe samples the ripple of the averages at one phase, which can move a trip by up to about 0.07% of duty, and the whole-chain run covers one phase only. The monitor bench takes 117 to 184 CPU-seconds a corner for the duty checks alone, against about 2 CPU-minutes on this machine that the plan's budget leaves for the whole monitor. The spacing sampler of design failure 80 was run by hand only. At tt and wire scale 1 the worst pair and sign of each of the 20 seeds tripped at 8.64 to 12.22 ps at 400 MHz and 6.09 to 11.02 ps at 667 MHz, and at ss 4 of 8 seeds tripped below 6 ps at 667 MHz, so the spacing monitor row is missed and the sampler is not placed in the top level (bench by hand on commits a0ac350 and ca8656b of a development branch). It adds 1.4 fF to each phase at tt, equal within 0.06 fF.

### 6.12 Logic layout flow

`flow/run.sh` takes every file of `rtl/` through the stock OpenROAD flow on the ASAP7 cells, synthesised at the slow corner and timed at the slow and fast corners with a 5% derate, the clock at 667 MHz with 50 ps of setup and 20 ps of hold uncertainty. The sampler word and the monitor flags go straight into their two-stage synchronisers, so only the wire into the first stage is bounded (750 ps) and hold is not checked there, while `rst_n` and `ref_lost` are false paths. In the sign-off run of commit de5e9e2 the routed logic had a worst setup slack of 0.478 ns, a worst hold slack of 0.019 ns and no detailed-route violation, in 219 CPU-seconds. On the logic without the monitor (commit a640e4a of a development branch) the block held 765 cells in a 15.5 um square die at 47.7% utilisation. The fast library has XOR, XNOR and half-adder arcs that the slow one lacks, and OpenSTA drops them with a warning, while both unate arcs of those cells are timed at both corners. The planted fault `flow_wide_rails` gives the block its own grid with 72 nm M1 rails over the cells' pins, which left 139 detailed-route violations in 12.3 CPU-minutes (by hand on commit a640e4a).

## 7. Benches

Every bench is a Python script or a plain ngspice deck in `bench/`. The command benches read the corner header and the cell netlist that `signoff` hands them, and run one ngspice thread at a time. The CPU times below are the benches' own figures for one corner and wire scale in the sign-off run of `.ci/run` on a clean clone of commit f41c547, and otherwise those of runs by hand, against the budget of the plan's table for the slowest machine seen. That run took 40 min 25 s on 8 cores of an AMD EPYC (family 25, 2.45 GHz) and 253.3 CPU-minutes of user and system time in its children, as `.ci/run` prints at its end, with nothing else on the machine. The run of commit 6c67a54 on the same kind of machine took 37 min 06 s and 215.8 CPU-minutes, with four more ngspice runs of a study beside it for its last 35 minutes, and its benches' own figures were 9 to 21% lower, so CPU on this machine varies by that much from run to run. It runs the lock bench 1.8 to 2.4 times as fast as the AMD EPYC (family 23) of the sign-off run of commit ec14b57 (43 min 07 s and 278.9 CPU-minutes without the mismatch bench), whose lock bench took 17.2 to 21.5 CPU-minutes, and that machine ran the lock bench about 1.37 times as fast as the Intel Xeon of the sign-off run of commit a257bd8 (64 min 17 s and 369.2 CPU-minutes), the slowest machine seen. A figure here is therefore 2.4 to 3.3 times as long on the slowest machine. The mismatch bench's line and output path cost about 6 CPU-seconds a nanosecond here (a pass of 1.97 ns in about 12 s, by hand).

| bench | what it measures | rows | CPU time | budget |
|---|---|---|---|---|
| `lock.py` | block decks, pump gain near lock and bias lag for the model, settling run of the logic around the model, whole IP in lock on transistors, line short and line long | `lock_typical`, `lock_all_corners`, `static_phase_error`, `output_count`, `power`, `model_agreement`, `bias_pole_ratio`, `standby_supply` | 840 to 867 s at tt, 788 to 789 s at ss and 960 to 974 s at ff in the sign-off run of commit aedd0a9 (Intel Xeon, section 6.5), missed | 7 min with its model |
| `model.py` | window, line delays of the bands the search needs, one periodic run, pump currents, PFD overlap, pump gain near lock, then bandwidth and cold start | `loop_bandwidth`, `cold_start`, `loop_bandwidth_seeds` | 272 to 348 s in the sign-off run of commit aedd0a9 (Intel Xeon), of which about 100 s is the pump gain near lock, missed | 1.5 min |
| `line.py` | first-edge line delay at `vlo` and `vhi` of every band (`--periodic` for settled periodic delays) | `fref_min`, `fref_max`, `band_overlap` | 178 to 184 s at ff, 207 to 225 s at tt, 298 to 299 s at ss | 9 min |
| `recovery.py` | whole IP with the logic in the deck, lock, reference stopped for 50 periods, relock (section 6.10) | none, run by hand | 2449 s for the transient and 2626 s in all on commit c2b7cde, 4195 s for the transient with the kit flip-flops | |
| `refloss.py` | whole IP, reference stopped low and high, each run ending 3.5 ns after `ref_lost` | `refloss_detect`, `refloss_out_rail`, `refloss_idd` (tt) | 365 s for both runs side by side | 20 min in all |
| `noise.py` | lock point, impulse sensitivity from charge kicks, `.noise` of the stage, bias, pump and output path, loop transfer from the model | `random_jitter` | 209 to 220 s at tt, 234 to 247 s at ss, 281 to 290 s at ff | 8 min |
| `mismatch.py` | lock point, nominal line kept before a reference edge, one pass of each of 20 seeds from it, a second pass where the line is still more than 5 ps off | `phase_spacing`, `duty_cycle`, `spur` | 865 to 919 s at tt, 774 to 804 s at ss, 1097 to 1112 s at ff (section 6.6), about 31 to 61 min on the slowest machine, missed | 15 min |
| `lockpoint.py` | band and `vctrl` of the settled periodic line at 667 MHz | none, called by the noise and mismatch benches | 85 s at tt, 112 s at ss, 148 s at ff | |
| `crossings.py` | the block benches at seven crossings of the ranges | none, run by hand | about 4.5 CPU-hours | |
| `crossings.py kept` | the line at ss_fast_rc and the model at ss_cold and ff_hot_high, side by side | `crossing_fref_min`, `crossing_fref_max`, `crossing_band_overlap`, `crossing_loop_bandwidth` (no corners) | 533 s for the three runs side by side | none in the plan |
| `biasmismatch.py` | bias generator and pump at the lock point over 20 seeds, power and power-down current | none, run by hand | about 1 min | |
| `biaslag.py` | lag of the line delay behind a small step of `vctrl` | none, called by the lock bench | 40 to 57 s | |
| `pump.sp` | up and down currents over the window | `pump_match_vlo`, `pump_match_mid`, `pump_match_vhi` | 9 to 15 s (by hand) | 1 min |
| `pfd.sp` | overlap for equal inputs, first pulse after enable | `pfd_overlap` | about 23 s at tt with the bias block (by hand) | 1 min |
| `transfer.py` | net pump charge against input skew | `pfd_pump_zero`, `pfd_dead_zone` | 17 to 19 s | 1 min |
| `pumpstart.py` | pump after a supply ramp and `vctrl` steps | `pump_start_match`, `pump_start_settle` | 7 to 8 s | 1 min |
| `logic.py` | Icarus reset test and cocotb cases around the model | `logic_bench`, `logic_reset` | 7 s | 15 min with the flow |
| `sampler.py` | sampling instant of the tap sampler | none, run by hand | under 1 min a corner | |
| `comb.sp` | tap buffers, phase select, combiner and output buffer | none, run by hand | | |
| `monitor.py` | duty comparator offsets over 20 seeds mapped to trips, whole chain at seed 1 | `duty_monitor_low`, `duty_monitor_high` | 117 to 140 s in the sign-off run of commit de5e9e2, 184 s at ff with wire scale 2 by hand (section 6.11), missed | 5 min with the spacing checks |
| `spacemon.py` | spacing sampler trips over 20 seeds at 400 and 667 MHz | none, run by hand (`spacing_monitor` is listed) | 2720 s at tt by hand | |
| `flow.py` | the logic through the stock OpenROAD flow | `flow_setup`, `flow_hold`, `flow_violations` | 219 s (section 6.12) | 15 min with the logic bench |

Four planted faults come with the benches. Each is a patch that `signoff` applies to a copy of the project. `pump_mirror_double` doubles the copies of the pump's V-to-I current and halves their degeneration, so both pump currents double while they stay matched, and the model's bandwidth leaves its row (46.6 / 41.0 MHz at tt and 93.8 / 80.6 MHz at ff, by hand on commit 1edb7e8 of a development branch). `pfd_no_reset_delay` removes the PFD's reset delay, which opens a dead zone that the transfer bench's gain ratio catches. `lock_ignores_q13` drops `q13` from the lock window, and the logic bench then locks a dead pump and an unreachable reference. `flow_wide_rails` gives the routed logic its own power grid with M1 rails four times as wide as the cells' rails, which short the cells' pins and leave detailed-route violations.

In the sign-off run of `.ci/run` on a clean clone of commit ba9f18b (AMD EPYC family 25, 8 cores, alone on the machine, 52 min 04 s and 320.7 CPU-minutes in all) the benches took the CPU-seconds below for each corner and wire scale, in the order tt, ss and ff at wire scale 1 and 2: mismatch 1514, 1588, 1311, 1349, 1642 and 1647, lock 662, 629, 628, 619, 759 and 749, line 250, 253, 334, 334, 201 and 200, noise 216, 209, 252, 260, 250 and 251, and model 170, 173, 159, 162, 184 and 181. The planted faults took 462 s. The mismatch bench's rise from 774 to 1112 CPU-seconds is each seed's static error and pump currents, and the model bench's about 18 s is the seeds' pump currents.

In the sign-off run of `.ci/run` on a clean clone of commit aedd0a9 (Intel Xeon at 2.60 GHz, 8 cores, empty HOME, 85 min 11 s and 485.0 CPU-minutes in all, exit 0, SIGNOFF OPEN with 41 of 42 specification items and 4 of 4 faults, the spec phase 3917 s and the fault phase 1176 s, with the lock, noise and line benches of the plots run by hand beside it for about its first 40 minutes) the benches took the CPU-seconds below, in the order ff, ss and tt at wire scale 1 and 2: mismatch 2481, 2431, 1706, 1761, 1889 and 1914, lock 974, 960, 789, 788, 867 and 840, model 323, 325, 272, 277, 343 and 348, noise 324, 343, 264, 266, 244 and 236, line 187, 184, 289, 292, 227 and 228, and monitor 124 to 192. The kept crossings took 1027, the missing-reference bench 385 and the flow 236. Against the run of commit de5e9e2 on the AMD EPYC (family 25) this machine took 1.06 to 1.19 times the CPU of the mismatch bench, so it is not the slowest machine seen, which the ratios of this section put at 2.4 to 3.3 times the EPYC. The model bench's pump gain near lock adds about 100 CPU-seconds to each run of the model and lock benches, and to each of the six reruns of the model bench in the pump fault. The run of commit c95d76a, with only documents changed and alone on the same machine, took 83 min 00 s and 512.4 CPU-minutes (spec phase 3828 s, fault phase 1127 s), with the same verdict and counts, and its benches took more CPU than in the shared run: mismatch 1853 to 2389, lock 870 to 1092 and model 330 to 459 CPU-seconds a run.

In the sign-off run of `.ci/run` on a clean clone of commit de5e9e2 (AMD EPYC family 25, 8 cores, 79 min 35 s and 405.6 CPU-minutes in all, with two ngspice runs of a study beside it for its first 40 minutes and a second `.ci/run` for its last 20) the mismatch bench took 1787, 1813, 1574, 1599, 2087 and 2064 CPU-seconds and the lock bench 726, 729, 672, 659, 841 and 813 in the same order, the monitor bench 117 to 140, the flow 219 and the four planted faults 1224, of which the layout fault's detailed route takes about 10 minutes. The duty detector in the top level adds about 0.02 mW and 2 uA to the whole IP.

In the sign-off run of `.ci/run` on a clean clone of commit 72e440c (AMD EPYC family 25, 8 cores, 59 min 38 s and 348.6 CPU-minutes in all, with a recovery run by hand on one core beside it for its last 10 minutes) the benches took, in the same order: mismatch 1631, 1644, 1400, 1395, 1905 and 1983, lock 689, 673, 610, 614, 786 and 755, line 223, 213, 281, 283, 178 and 180, noise 217, 203, 241, 245, 322 and 321, and model 207, 220, 154, 149, 199 and 189. The kept crossings took 646 s, the missing-reference bench 386 s and the planted faults 629 s. The mismatch bench's line runs take shorter steps on the doubled stages (design failure 76), and its static error needs one transfer transient a seed with the regulated pump, where the earlier pump needed two for 11 to 13 of the 20 seeds.

## 8. Open items

Every row that is not met, and every block of the specification that is not built, is listed in `signoff/pending`, which CI prints. The first-edge timing of the line bench, the CPU time of the benches, the transistor lock with the logic in the deck and the noise bench's own loop gain at ff are open. The lock and mismatch benches take them past their CPU budgets, and `.ci/run` would take well over its 90 minutes on the slowest machine by the ratios of section 7 (not run there). The recovery from a lost reference has been run at tt only, with the band override and the short counts (section 6.10). With the transfer deck on the default solver every mismatch seed's static phase error lies within the row at every corner and wire scale (section 6.6). The PFD on the project's own flip-flop is left out for the DC point of design failure 75. The spacing sampler of design failure 80 misses the spacing monitor row, runs by hand only and is not placed in the top level, and the monitor bench's duty checks take about twice the CPU that the plan leaves for the whole monitor. The factors 3x, 2x and 1x were built twice on a development branch (design failure 78). The second attempt met every factor row at tt and the duty row at ss with wire scale 1, but it was not run at the other corners and wire scales, so the cells of this release decode 6x only.

### 8.1 Rules for the production-test monitor

A second reading of the plan found three faults in the monitor, and its design keeps to the rules below. The duty detector meets the second and third in the sign-off run (section 6.11), with 384 fins a side where 170 left too little margin and a high reference of 6/13 of the sum. The spacing sampler keeps the first, with offset codes 00 at 400 MHz and 11 at 667 MHz, but misses the second (design failure 80).

| rule | reason |
|---|---|
| The spacing sampler's offset is programmable, with at least two settings chosen by reference frequency (about 6% and 4.5% of the replica load), and the spacing threshold is run at 400 MHz as well as 667 MHz. | A fixed 6.4% share trips at 8 ps at 667 MHz but at 13.3 ps at 400 MHz, above the 10 ps limit below about 533 MHz. |
| The monitor thresholds are run over the 20 mismatch seeds, with about 170 fins a side in the comparator and a larger or trimmed spacing replica and arbiter. | With 40 fins a side the 3-sigma offset is 2% of duty, and the replica's 1.1 ps sigma moves the 8 ps trip to 11.3 ps. |
| The duty reference is 0.46 of the sum of `clk_out` and `clk_outb` (equal summing resistors and a third to `vss`), compared with the average of `clk_out` for low duty and of `clk_outb` for high duty. | A divider between the two averages equals the average of `clk_out` only at 50% duty, so both selections would trip at 50%. |
