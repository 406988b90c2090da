# ==============================================================================
# loop_cases.py : control logic closed around the phase-domain model
# ==============================================================================
import dataclasses
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_checks as checks  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import LoopParams  # noqa: E402

PARAMS = LoopParams.load(ROOT / "model" / "corners" / "tt.json")
CONSTANTS = checks.read_constants((ROOT / "rtl" / "phasemult_pkg.sv").read_text())
GIVE_UP = checks.give_up_cycles(CONSTANTS)
LATENCY = checks.lock_latency(CONSTANTS)
HOLD = 400
FAIL_HOLD = 1000

ADDR_CTRL, ADDR_TEST, ADDR_STATUS, ADDR_LOSS = range(4)
STATE_RESET = 0
STATE_BIAS = 1
STATE_SEARCH = 2
STATE_LOCKING = 4
CTRL_ENABLE = 0x01


# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------

class Harness:
    """One reference cycle at a time: clock edge, model step, sampler word."""

    def __init__(self, dut, period, duty=0.5, params=PARAMS):
        self.dut = dut
        self.duty = duty
        self.loop = Loop(params, 0, period, duty)
        self.retune(period)
        self.at_fall = {}
        self.before_step = None
        self.count = 0
        self.locked, self.cal_fail, self.lines, self.status, self.bands = [], [], [], [], []
        self.presets, self.pfd_ens, self.vctrls, self.bias_ens = [], [], [], []

    def retune(self, period):
        self.period = period
        self.loop.period = period
        period_ps = round(period * 1e12)
        self.high_ps = max(1, round(period_ps * self.duty))
        self.low_ps = period_ps - self.high_ps

    async def cycle(self, count=1):
        dut = self.dut
        for _ in range(count):
            dut.clk.value = 1
            await Timer(self.high_ps, "ps")

            if self.before_step is not None:
                self.before_step(self.count)
            self.count += 1
            band = int(dut.band.value)
            if band != self.loop.band:
                self.loop.band = band
            preset, pfd_en = int(dut.preset.value), int(dut.pfd_en.value)
            out = self.loop.step(preset, pfd_en)
            dut.q.value = checks.word_value(out["q"])

            self.locked.append(int(dut.locked.value))
            self.cal_fail.append(int(dut.cal_fail.value))
            self.bands.append(band)
            self.lines.append(float(out["line_delay"]))
            self.status.append(int(dut.reg_rdata.value))
            self.presets.append(preset)
            self.pfd_ens.append(pfd_en)
            self.bias_ens.append(int(dut.bias_en.value))
            self.vctrls.append(float(out["vctrl"]))

            for name, value in self.at_fall.items():
                getattr(dut, name).value = value
            self.at_fall = {}
            dut.clk.value = 0
            await Timer(self.low_ps, "ps")

    def clear(self):
        for trace in (self.locked, self.cal_fail, self.lines, self.status, self.bands,
                      self.presets, self.pfd_ens, self.vctrls, self.bias_ens):
            trace.clear()

    async def run_until(self, condition, limit):
        for _ in range(limit):
            if condition():
                return True
            await self.cycle()
        return condition()

    async def write(self, addr, data):
        self.at_fall = {"reg_we": 1, "reg_addr": addr, "reg_wdata": data}
        await self.cycle()
        self.at_fall = {"reg_we": 0, "reg_addr": ADDR_STATUS}
        await self.cycle()

    async def read(self, addr):
        self.dut.reg_addr.value = addr
        await Timer(1, "ps")
        value = int(self.dut.reg_rdata.value)
        self.dut.reg_addr.value = ADDR_STATUS
        await Timer(1, "ps")
        return value

    async def start(self, ctrl=CTRL_ENABLE, test=0):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.ref_lost.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        dut.q.value = 0
        dut.duty_flag.value = 0
        dut.space_flag.value = 0
        await Timer(1, "ns")
        await self.cycle(3)
        self.at_fall = {"rst_n": 1}
        await self.cycle(3)
        if ctrl != CTRL_ENABLE:
            await self.write(ADDR_CTRL, ctrl)
        if test != 0:
            await self.write(ADDR_TEST, test)

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def log(self, text):
        self.dut._log.info(text)

    def no_false_lock(self):
        longest = checks.longest_false_lock(self.locked, self.lines, self.period)
        assert longest <= LATENCY, \
            f"false lock: locked for {longest} cycles with the line outside 12T/13 to 12T/11"

    async def expect_lock(self, band, limit=GIVE_UP):
        locked = await self.run_until(lambda: self.locked and self.locked[-1], limit)
        assert locked, f"no lock within {limit} cycles, status {self.status[-1]:#04x}"
        cycles = len(self.locked)
        assert self.bands[-1] == band, f"locked in band {self.bands[-1]}, expected {band}"

        start = len(self.locked)
        await self.cycle(HOLD)
        assert all(self.locked[start:]), "lock dropped while held"
        ratios = [line / self.period for line in self.lines[start:]]
        assert all(checks.in_window(line, self.period) for line in self.lines[start:]), \
            f"line from {min(ratios):.3f} T to {max(ratios):.3f} T while locked"
        assert not any(self.cal_fail), "cal_fail asserted"
        self.no_false_lock()
        self.log(f"locked in band {band} at cycle {cycles} of the trace, line {ratios[-1]:.4f} T")
        return cycles

    async def expect_cal_fail(self, at_least=0):
        failed = await self.run_until(lambda: self.cal_fail and self.cal_fail[-1], GIVE_UP)
        assert failed, f"no cal_fail within {GIVE_UP} cycles, status {self.status[-1]:#04x}"
        cycles = len(self.cal_fail)
        assert not any(self.locked), "lock asserted on the way to cal_fail"
        assert cycles >= at_least, f"cal_fail after {cycles} cycles, before the timeouts ({at_least})"
        self.log(f"cal_fail after {cycles} cycles")
        await self.hold_fail()
        return cycles

    async def hold_fail(self):
        start = len(self.cal_fail) - 1
        await self.cycle(FAIL_HOLD)
        traces = (self.cal_fail, self.status, self.bands, self.presets, self.pfd_ens, self.vctrls)
        broken = checks.fail_break(*[trace[start:] for trace in traces], self.loop.params.vhi)
        assert broken is None, f"FAIL let go {broken[0]} cycles after cal_fail: {broken[1]}"
        self.log(f"FAIL held for {FAIL_HOLD} cycles in band {self.bands[-1]}")


# ------------------------------------------------------------------------------
# Lock at the specified range
# ------------------------------------------------------------------------------

async def lock_at(dut, frequency):
    period = 1 / frequency
    band = checks.expected_band(PARAMS, period)
    assert band is not None, f"{frequency / 1e6:.0f} MHz is above the fastest band"
    harness = Harness(dut, period)
    await harness.start()
    await harness.expect_lock(band)


@cocotb.test()
async def lock_400(dut):
    await lock_at(dut, 400e6)


@cocotb.test()
async def lock_533(dut):
    await lock_at(dut, 533e6)


@cocotb.test()
async def lock_667(dut):
    await lock_at(dut, 667e6)


# ------------------------------------------------------------------------------
# Reference duty with bands at 1.5T to 2T
# ------------------------------------------------------------------------------
# Band 2 sits below one period at vhi and every slower band between 1.5T and
# 2T, where tap 12 is high again for a duty above 50%. The search must read
# band 3 as long and keep band 2.

DUTY_PERIOD = 1 / 533e6
DUTY_TARGETS = (0.85 / 1.35 ** 2, 0.85 / 1.35, 0.85, 1.52, 1.64, 1.76, 1.88, 1.97)


async def duty_case(dut, duty):
    params = checks.place_bands(PARAMS, DUTY_PERIOD, DUTY_TARGETS)
    assert checks.slowest(params, 2) > DUTY_PERIOD, "band 2 cannot reach one period"
    harness = Harness(dut, DUTY_PERIOD, duty, params)
    await harness.start()
    await harness.expect_lock(2)


@cocotb.test()
async def duty_30(dut):
    await duty_case(dut, 0.3)


@cocotb.test()
async def duty_50(dut):
    await duty_case(dut, 0.5)


@cocotb.test()
async def duty_70(dut):
    await duty_case(dut, 0.7)


# ------------------------------------------------------------------------------
# References out of reach
# ------------------------------------------------------------------------------

@cocotb.test()
async def unreachable_slow(dut):
    period = 1.25 * checks.slowest(PARAMS, checks.BANDS - 1)
    harness = Harness(dut, period)
    await harness.start()
    await harness.expect_cal_fail()


@cocotb.test()
async def unreachable_fast(dut):
    period = checks.fastest(PARAMS, 0) / 1.25
    harness = Harness(dut, period)
    await harness.start()
    await harness.expect_cal_fail()


async def beyond_range(dut, frequency):
    period = 1 / frequency
    harness = Harness(dut, period)
    await harness.start()
    done = await harness.run_until(
        lambda: harness.locked and (harness.locked[-1] or harness.cal_fail[-1]), GIVE_UP)
    assert done, f"neither lock nor cal_fail within {GIVE_UP} cycles"
    if harness.locked[-1]:
        await harness.cycle(HOLD)
        assert all(checks.in_window(line, period) for line in harness.lines[-HOLD:]), \
            "line left the window while locked"
    else:
        await harness.hold_fail()
    harness.no_false_lock()
    harness.log(f"{frequency / 1e6:.0f} MHz: {'lock' if harness.locked[-1] else 'cal_fail'}"
                f", band {harness.bands[-1]}, line {harness.lines[-1] / period:.4f} T")


@cocotb.test()
async def beyond_360(dut):
    await beyond_range(dut, 360e6)


@cocotb.test()
async def beyond_733(dut):
    await beyond_range(dut, 733e6)


# ------------------------------------------------------------------------------
# Stuck loop
# ------------------------------------------------------------------------------
# The reference is placed so that the kept band's fastest delay is 0.88T,
# below the lock window, with the next band clear of one period. A period
# inside the specified range is preferred.

def stuck_period():
    found = []
    for band in range(checks.BANDS - 1):
        period = checks.fastest(PARAMS, band) / 0.88
        if checks.fastest(PARAMS, band + 1) > 1.03 * period:
            found.append((not 1.5e-9 <= period <= 2.5e-9, band, period))
    assert found, "no band leaves room for a stuck-loop reference"
    return min(found)[1:]


async def stuck_case(dut, hook):
    band, period = stuck_period()
    harness = Harness(dut, period)
    setattr(harness.loop, hook, True)
    harness.log(f"{1e-6 / period:.0f} MHz, band {band} at vhi {checks.fastest(PARAMS, band) / period:.3f} T")
    await harness.start()
    attempts = CONSTANTS["RELOCK_ATTEMPTS"] * CONSTANTS["LOCK_TIMEOUT_CYCLES"]
    await harness.expect_cal_fail(at_least=attempts)
    assert band in harness.bands, f"band {band} never tried"


@cocotb.test()
async def stuck_pump(dut):
    await stuck_case(dut, "stuck_pump")


@cocotb.test()
async def stuck_vhi(dut):
    await stuck_case(dut, "stuck_vhi")


# ------------------------------------------------------------------------------
# Leaving FAIL
# ------------------------------------------------------------------------------
# The reference starts too fast for band 0, so the search ends in FAIL at
# once. It is then moved into range, and only a register write may bring the
# sequencer out of FAIL.

async def fail_then_retune(dut):
    harness = Harness(dut, checks.fastest(PARAMS, 0) / 1.25)
    await harness.start()
    await harness.expect_cal_fail()
    period = 1 / 533e6
    harness.retune(period)
    await harness.cycle(20)
    assert all(harness.cal_fail[-20:]), "FAIL left without a write"
    return harness, checks.expected_band(PARAMS, period)


async def leave_fail(harness, ctrl):
    """Write CTRL and check that the next STATUS read has left FAIL."""
    await harness.write(ADDR_CTRL, ctrl)
    await harness.cycle()
    status = harness.status[-1]
    assert not harness.cal_fail[-1] and not status >> 1 & 1, \
        f"cal_fail still set after the write, STATUS {status:#04x}"
    assert status >> 5 != checks.STATE_FAIL, f"STATUS {status:#04x} still in FAIL"


@cocotb.test()
async def fail_enable_cycle(dut):
    harness, band = await fail_then_retune(dut)
    await leave_fail(harness, 0)
    await harness.cycle(8)
    assert all(status >> 5 == STATE_RESET for status in harness.status[-9:]), \
        "sequencer not parked in RESET with enable low"
    assert not any(harness.cal_fail[-9:]), "cal_fail with enable low"
    harness.clear()
    await harness.write(ADDR_CTRL, CTRL_ENABLE)
    await harness.expect_lock(band)


@cocotb.test()
async def fail_restart(dut):
    harness, band = await fail_then_retune(dut)
    await leave_fail(harness, CTRL_ENABLE | 0b1000 | band << 4)
    harness.clear()
    await harness.expect_lock(band)
    assert all(status >> 5 != STATE_SEARCH for status in harness.status), "band search ran"


# ------------------------------------------------------------------------------
# Drift past the lock range
# ------------------------------------------------------------------------------
# The line slows by a scale factor that ramps until the kept band at vhi is 3%
# beyond 12T/11, so the loop must lose lock and find a faster band. The ramp
# ends soon after the loss, so that the band found then is still the right one.

@cocotb.test()
async def drift(dut):
    period = 1 / 533e6
    band = checks.expected_band(PARAMS, period)
    assert band is not None and band > 0, "533 MHz leaves no faster band"
    harness = Harness(dut, period)
    await harness.start()
    await harness.expect_lock(band)

    final = 1.03 * (12 * period / 11) / checks.fastest(PARAMS, band)
    ramp = 2000
    start = len(harness.lines)
    first = harness.count

    def scale(cycle):
        harness.loop.drift = 1 + (final - 1) * min(1.0, (cycle - first) / ramp)

    harness.before_step = scale
    await harness.cycle(ramp)
    assert 0 in harness.locked[start:], "lock held past the end of the band"
    lost = harness.locked.index(0, start)
    harness.log(f"lock lost {lost - start} cycles into the ramp, line {harness.lines[lost - 1] / period:.4f} T")
    loss = await harness.read(ADDR_LOSS)
    assert loss >= 1, "LOSS did not count the loss of lock"

    drifted = dataclasses.replace(PARAMS, delay=final * np.asarray(PARAMS.delay))
    relock = checks.expected_band(drifted, period)
    assert relock is not None and relock < band, f"no faster band for a drift of {final:.3f}"
    harness.locked, harness.lines = harness.locked[start:], harness.lines[start:]
    harness.bands = harness.bands[start:]
    await harness.expect_lock(relock)


# ------------------------------------------------------------------------------
# Reset and lost reference
# ------------------------------------------------------------------------------

async def pulse_reset(harness, when):
    dut = harness.dut
    dut.rst_n.value = 0
    await Timer(50, "ps")
    assert int(dut.locked.value) == 0 and int(dut.preset.value) == 1, f"reset while {when}"
    assert int(dut.pfd_en.value) == 0 and int(dut.mult.value) == 0, f"reset while {when}"
    await harness.cycle(3)
    harness.at_fall = {"rst_n": 1}
    await harness.cycle()
    harness.locked, harness.lines, harness.bands = [], [], []


@cocotb.test()
async def reset_in_lock(dut):
    period = 1 / 533e6
    band = checks.expected_band(PARAMS, period)
    harness = Harness(dut, period)
    await harness.start(ctrl=CTRL_ENABLE | 0b100)

    # Reset while locking
    entered = await harness.run_until(
        lambda: harness.status and harness.status[-1] >> 5 == STATE_LOCKING, GIVE_UP)
    assert entered, "locking state never reached"
    await harness.cycle(20)
    await pulse_reset(harness, "locking")
    await harness.expect_lock(band)

    # Reset while locked
    await pulse_reset(harness, "locked")
    await harness.expect_lock(band)
    assert await harness.read(ADDR_CTRL) == CTRL_ENABLE


@cocotb.test()
async def missing_reference(dut):
    period = 1 / 533e6
    band = checks.expected_band(PARAMS, period)
    harness = Harness(dut, period)
    ctrl = CTRL_ENABLE | 0b100
    await harness.start(ctrl=ctrl, test=0)
    await harness.expect_lock(band)

    # Clock stopped low, then ref_lost with no edge
    assert int(dut.bias_en.value) == 1, "bias off in lock"
    dut.ref_lost.value = 1
    await Timer(50, "ps")
    assert int(dut.locked.value) == 0, "lock held without a reference"
    assert int(dut.preset.value) == 1 and int(dut.pfd_en.value) == 0
    assert int(dut.bias_en.value) == 0, "bias left on without a reference"
    await Timer(20, "ns")
    assert int(dut.locked.value) == 0 and int(dut.bias_en.value) == 0

    # Reference back, detector clears after a few edges
    await harness.cycle(3)
    harness.at_fall = {"ref_lost": 0}
    await harness.cycle()
    harness.locked, harness.lines, harness.bands = [], [], []
    await harness.expect_lock(band)
    assert await harness.read(ADDR_CTRL) == ctrl, "CTRL lost with the reference"
    assert int(dut.mult.value) == 2


def bias_restart(states, bias_ens):
    """Cycles of STATE_BIAS with the bias on, from the first cycle with the bias on.

    The bias must come on with the sequencer in STATE_BIAS, stay on from then,
    and the band search must follow that state directly.
    """
    assert 1 in bias_ens, "bias never came back on"
    first = bias_ens.index(1)
    assert all(bias_ens[first:]), "bias dropped again after the restart"
    assert states[first] == STATE_BIAS, f"bias came on in state {states[first]}, not BIAS"
    assert all(state == STATE_RESET for state in states[:first]), \
        "sequencer ran with the bias off"
    assert STATE_SEARCH in states[first:], "band search never started"
    search = states.index(STATE_SEARCH, first)
    assert all(state == STATE_BIAS for state in states[first:search]), \
        "a state other than BIAS came between the bias and the band search"
    return search - first


@cocotb.test()
async def lost_reference_bias(dut):
    period = 1 / 533e6
    band = checks.expected_band(PARAMS, period)
    harness = Harness(dut, period)
    await harness.start()
    await harness.expect_lock(band)
    assert all(harness.bias_ens[-HOLD:]), "bias off while locked"

    # Turn-down with the clock stopped high, no edge
    dut.clk.value = 1
    await Timer(200, "ps")
    dut.ref_lost.value = 1
    await Timer(10, "ps")
    assert int(dut.bias_en.value) == 0, "bias left on with ref_lost high"
    await Timer(50, "ns")
    assert int(dut.bias_en.value) == 0, "bias came back without a reference"
    dut.clk.value = 0
    await Timer(harness.low_ps, "ps")

    # Detector still high over the first edges of the returning reference
    harness.clear()
    await harness.cycle(3)
    assert not any(harness.bias_ens), "bias on while ref_lost is high"
    harness.at_fall = {"ref_lost": 0}
    await harness.cycle()
    harness.clear()
    await harness.expect_lock(band)

    states = [status >> 5 for status in harness.status]
    count = bias_restart(states, harness.bias_ens)
    settle = CONSTANTS["BIAS_SETTLE_CYCLES"]
    assert count == settle, f"bias on for {count} cycles before the search, not {settle}"
    harness.log(f"bias back on, {count} cycles of BIAS before the band search")


# ------------------------------------------------------------------------------
# Short counts with the band override
# ------------------------------------------------------------------------------

@cocotb.test()
async def short_override(dut):
    period = 1 / 667e6
    band = checks.expected_band(PARAMS, period)
    harness = Harness(dut, period)
    await harness.start(ctrl=CTRL_ENABLE | 0b1000 | band << 4, test=1)
    await harness.expect_lock(band, limit=400)
    assert all(status >> 5 != STATE_SEARCH for status in harness.status), "band search ran"
