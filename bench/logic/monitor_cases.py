# ==============================================================================
# monitor_cases.py : production-test monitor around a model of its cells
# ==============================================================================
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_checks  # noqa: E402
import monitor_checks as checks  # noqa: E402
from loop_cases import HOLD, PARAMS, Harness  # noqa: E402
from monitor_checks import (ADDR_MONCTRL, ADDR_MONPAIRHI, ADDR_MONPAIRLO,  # noqa: E402
                            ADDR_MONSTATUS, MONCTRL_START)

CONSTANTS = checks.read_constants((ROOT / "rtl" / "phasemult_pkg.sv").read_text())
RUN = checks.monitor_cycles(CONSTANTS)
CHECK = checks.space_check_cycles(CONSTANTS)
STROBE = CONSTANTS["DUTY_STROBE_CYCLES"]
STROBES = CONSTANTS["DUTY_VOTE_STROBES"] + 1
PAIRS = CONSTANTS["SPACE_PAIRS"]
ORDER = [(pair, sign) for pair in range(PAIRS) for sign in (0, 1)]
PERIOD = 1 / 533e6
FLAG_DELAY_PS = 150


# ------------------------------------------------------------------------------
# Monitor cells and traces
# ------------------------------------------------------------------------------

class Monitor:
    """Cell models on the monitor ports and one output sample a cycle."""

    def __init__(self, harness, duty=None, space=None):
        self.harness = harness
        self.cells = checks.MonitorCells(CONSTANTS, duty, space)
        self.clocks, self.sels, self.pairs, self.signs, self.offsets = [], [], [], [], []
        harness.before_step = self.sample
        self.tasks = [cocotb.start_soon(self.duty_detector()),
                      cocotb.start_soon(self.spacing_sampler())]

    def sample(self, count):
        dut = self.harness.dut
        self.clocks.append(int(dut.duty_clk.value))
        self.sels.append(int(dut.duty_sel.value))
        self.pairs.append(int(dut.space_pair.value))
        self.signs.append(int(dut.space_sign.value))
        self.offsets.append(int(dut.space_offset.value))

    async def duty_detector(self):
        dut = self.harness.dut
        while True:
            await RisingEdge(dut.duty_clk)
            level = self.cells.strobe(int(dut.duty_sel.value))
            await Timer(FLAG_DELAY_PS, "ps")
            dut.duty_flag.value = level

    # The flag moves on the edge of ph7, which has no timing relation to clk
    async def spacing_sampler(self):
        dut = self.harness.dut
        while True:
            await RisingEdge(dut.clk)
            await Timer(round(self.harness.period * 7 / 12 * 1e12), "ps")
            dut.space_flag.value = self.cells.phase_edge(int(dut.space_pair.value),
                                                         int(dut.space_sign.value))

    def replace(self, duty=None, space=None):
        self.cells = checks.MonitorCells(CONSTANTS, duty, space)

    def stop(self):
        for task in self.tasks:
            task.cancel()


async def results(harness):
    words = [await harness.read(addr) for addr in (ADDR_MONSTATUS, ADDR_MONPAIRLO, ADDR_MONPAIRHI)]
    return checks.decode_results(*words, pairs=PAIRS)


async def start(monitor, offset=0):
    """Write the start bit, return the trace index of the cycle that took it."""
    await monitor.harness.write(ADDR_MONCTRL, MONCTRL_START | offset << 1)
    return len(monitor.clocks) - 1


async def run(monitor, offset=0, limit=2 * RUN):
    """Start the monitor, wait for done, return the cycles it took and the results."""
    harness = monitor.harness
    first = await start(monitor, offset)
    cycles = 0
    while True:
        found = await results(harness)
        assert found["done"] != found["busy"], f"done and busy both {found['done']}"
        if found["done"]:
            break
        assert cycles < limit, f"monitor not done within {limit} cycles"
        await harness.cycle()
        cycles += 1
    return first, cycles, found


def expect(found, cells, when=""):
    wanted = cells.expected()
    got = {key: found[key] for key in wanted}
    assert got == wanted, f"{when}results {got}, expected {wanted}"


async def setup(dut, period=PERIOD, **patterns):
    harness = Harness(dut, period)
    await harness.start()
    return harness, Monitor(harness, **patterns)


def check_schedule(monitor, first, cycles, offset):
    """Strobes, sel and pair order of one run that started at trace index first."""
    end = first + 1 + cycles
    clocks, sels = monitor.clocks[first:end], monitor.sels[first:end]
    edges = checks.strobe_edges(clocks, sels)
    assert [sel for _, sel in edges] == [0] * STROBES + [1] * STROBES, \
        f"strobe sels {[sel for _, sel in edges]}"
    assert edges[0][0] == CONSTANTS["DUTY_SETTLE_CYCLES"] + 1, \
        f"first strobe {edges[0][0]} cycles after the start"
    gaps = {later - earlier for (earlier, _), (later, _) in zip(edges, edges[1:])}
    assert gaps == {STROBE}, f"strobe periods {sorted(gaps)} cycles, not {STROBE}"
    high = [cycle for cycle, level in enumerate(clocks) if level]
    assert high[-1] < edges[-1][0] + STROBE, "strobe high after the duty checks"

    runs = checks.segments(monitor.pairs[first:end], monitor.signs[first:end])
    assert [run[:2] for run in runs] == ORDER, f"pair order {[run[:2] for run in runs]}"
    lengths = [run[3] for run in runs[1:-1]]
    assert set(lengths) == {CHECK}, f"checks held {sorted(set(lengths))} cycles, not {CHECK}"
    assert runs[0][3] >= CHECK and runs[-1][3] >= CHECK
    assert runs[1][2] == edges[-1][0] + STROBE - 1 + CHECK, "space checks overlap the duty checks"
    assert set(monitor.offsets[first:end]) == {offset}, "offset setting moved during the run"


# ------------------------------------------------------------------------------
# Passing part
# ------------------------------------------------------------------------------
# Flags low at every check. The run is also timed and its schedule checked
# from the outputs, with the strobe idle before the start and after done.

async def passing_part(dut, frequency):
    harness, monitor = await setup(dut, 1 / frequency)
    await harness.cycle(50)
    assert not any(monitor.clocks), "strobe ran before the start"
    assert set(monitor.pairs) == {0} and set(monitor.signs) == {0} and set(monitor.sels) == {0}

    first, cycles, found = await run(monitor, offset=2)
    expect(found, monitor.cells)
    assert cycles == RUN, f"monitor took {cycles} cycles, expected {RUN}"
    check_schedule(monitor, first, cycles, 2)
    assert await harness.read(ADDR_MONCTRL) == 2 << 1, "MONCTRL does not read back the offset"

    held = len(monitor.clocks)
    await harness.cycle(200)
    assert not any(monitor.clocks[held:]), "strobe ran after done"
    assert set(zip(monitor.pairs[held:], monitor.signs[held:], monitor.sels[held:])) == {(11, 1, 1)}, \
        "outputs moved after done"
    assert (await results(harness))["done"], "done cleared without a start"
    harness.log(f"monitor done after {cycles} cycles, {cycles / frequency * 1e6:.3f} us "
                f"at {frequency / 1e6:.0f} MHz")


@cocotb.test()
async def monitor_pass(dut):
    await passing_part(dut, 533e6)


@cocotb.test()
async def monitor_pass_400(dut):
    await passing_part(dut, 400e6)


@cocotb.test()
async def monitor_pass_667(dut):
    await passing_part(dut, 667e6)


# ------------------------------------------------------------------------------
# Duty checks
# ------------------------------------------------------------------------------

@cocotb.test()
async def monitor_duty_low(dut):
    harness, monitor = await setup(dut, duty={0: [1]})
    _, _, found = await run(monitor)
    expect(found, monitor.cells)
    assert found["duty_low"] and not found["duty_high"] and not found["pairs"]


@cocotb.test()
async def monitor_duty_high(dut):
    harness, monitor = await setup(dut, duty={1: [1]})
    _, _, found = await run(monitor)
    expect(found, monitor.cells)
    assert found["duty_high"] and not found["duty_low"] and not found["pairs"]


# ------------------------------------------------------------------------------
# Spacing checks
# ------------------------------------------------------------------------------

async def one_pair(dut, pair, sign):
    harness, monitor = await setup(dut, space={(pair, sign): [1]})
    _, _, found = await run(monitor)
    expect(found, monitor.cells)
    assert found["pairs"] == {pair} and not found["duty_low"] and not found["duty_high"], \
        f"pair {pair} sign {sign}: {found}"


@cocotb.test()
async def monitor_pair0_long(dut):
    await one_pair(dut, 0, 0)


@cocotb.test()
async def monitor_pair6_short(dut):
    await one_pair(dut, 6, 1)


@cocotb.test()
async def monitor_pair11_short(dut):
    await one_pair(dut, 11, 1)


@cocotb.test()
async def monitor_pair11_long(dut):
    await one_pair(dut, 11, 0)


# ------------------------------------------------------------------------------
# Noisy flags at the edge of the majority
# ------------------------------------------------------------------------------
# Every pattern gives the same count at any alignment: 5 of 8 strobes or 9
# of 16 cycles fail, 4 of 8 or 8 of 16 pass. Unsettled cells show the
# opposite level, so one sample too early, too late or too many flips a
# result.

STROBES_FAIL = [1, 0, 1, 1, 0, 1, 0, 1]
STROBES_PASS = [1, 0, 0, 1, 1, 0, 0, 1]
CYCLES_FAIL = [1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0]
CYCLES_PASS = [1, 0]


@cocotb.test()
async def monitor_noisy(dut):
    space = {check: CYCLES_PASS for check in ORDER}
    space[(2, 0)] = CYCLES_FAIL
    space[(9, 1)] = CYCLES_FAIL
    harness, monitor = await setup(dut, duty={0: STROBES_FAIL, 1: STROBES_PASS}, space=space)
    _, _, found = await run(monitor)
    expect(found, monitor.cells)
    assert found["duty_low"] and not found["duty_high"] and found["pairs"] == {2, 9}, found

    # Same run with the levels swapped
    swapped = {check: CYCLES_FAIL for check in ORDER}
    swapped[(2, 0)] = CYCLES_PASS
    swapped[(2, 1)] = CYCLES_PASS
    monitor.replace(duty={0: STROBES_PASS, 1: STROBES_FAIL}, space=swapped)
    _, _, found = await run(monitor)
    expect(found, monitor.cells, "swapped: ")
    assert found["duty_high"] and not found["duty_low"] and found["pairs"] == set(range(PAIRS)) - {2}


# ------------------------------------------------------------------------------
# Sticky bits and restart
# ------------------------------------------------------------------------------

@cocotb.test()
async def monitor_restart(dut):
    harness, monitor = await setup(dut, duty={0: [1], 1: [1]}, space={(4, 0): [1], (8, 1): [1]})
    _, _, found = await run(monitor)
    expect(found, monitor.cells)

    # Results stay until a start
    await harness.cycle(100)
    assert await results(harness) == found, "results moved without a start"

    # A start clears them at once, a passing run leaves none
    monitor.replace()
    await start(monitor, offset=1)
    now = await results(harness)
    assert now["busy"] and not now["done"] and not (now["duty_low"] or now["duty_high"] or now["pairs"]), \
        f"start left {now}"
    await harness.cycle(RUN)
    found = await results(harness)
    assert found["done"], f"second run not done after {RUN} cycles"
    expect(found, monitor.cells, "second run: ")

    # A start during a run begins again
    monitor.replace(space={(1, 1): [1]})
    await start(monitor)
    await harness.cycle(RUN // 2)
    first, cycles, found = await run(monitor)
    assert cycles == RUN, f"restarted run took {cycles} cycles, expected {RUN}"
    check_schedule(monitor, first, cycles, 0)
    expect(found, monitor.cells, "restarted run: ")


# ------------------------------------------------------------------------------
# Monitor against the loop
# ------------------------------------------------------------------------------
# The same lock is traced twice from reset, once with a write to MONCTRL that
# does not start and once with a run whose flags fail everywhere. The loop's
# traces must match cycle for cycle.

async def traced_lock(dut, start_bit):
    band = loop_checks.expected_band(PARAMS, PERIOD)
    failing = {check: [1] for check in ORDER}
    harness, monitor = await setup(dut, duty={0: [1], 1: [1]}, space=failing)
    await harness.expect_lock(band)
    await harness.write(ADDR_MONCTRL, start_bit)
    await harness.cycle(RUN + HOLD)
    traces = (harness.locked, harness.bands, harness.presets, harness.pfd_ens,
              harness.bias_ens, harness.status, harness.lines, harness.vctrls)
    return harness, monitor, [list(trace) for trace in traces]


@cocotb.test()
async def monitor_in_lock(dut):
    _, first, quiet = await traced_lock(dut, 0)
    first.stop()
    harness, monitor, running = await traced_lock(dut, MONCTRL_START)
    found = await results(harness)
    assert found["done"], "monitor not done while locked"
    expect(found, monitor.cells)
    names = ("locked", "band", "preset", "pfd_en", "bias_en", "STATUS", "line", "vctrl")
    for name, one, other in zip(names, quiet, running):
        assert len(one) == len(other), f"{name} traces differ in length"
        moved = [cycle for cycle, (a, b) in enumerate(zip(one, other)) if a != b]
        assert not moved, f"{name} moved by the monitor from cycle {moved[0]}"
    start = len(running[0]) - RUN - HOLD
    assert all(running[0][start:]), "lock dropped while the monitor ran"
    assert await harness.read(3) == 0, "LOSS counted with the monitor running"


# ------------------------------------------------------------------------------
# Lost reference and reset
# ------------------------------------------------------------------------------

@cocotb.test()
async def monitor_lost_reference(dut):
    harness, monitor = await setup(dut, space={(3, 0): [1]})

    # Reference lost in the space checks, clock stopped low
    await start(monitor)
    await harness.cycle(RUN // 2)
    dut.ref_lost.value = 1
    await Timer(50, "ps")
    assert int(dut.duty_clk.value) == 0 and int(dut.space_pair.value) == 0
    stopped = await results(harness)
    assert not stopped["busy"] and not stopped["done"], f"lost reference left {stopped}"
    await Timer(20, "ns")
    await harness.cycle(3)
    harness.at_fall = {"ref_lost": 0}
    await harness.cycle()
    held = len(monitor.clocks)
    await harness.cycle(RUN + 100)
    assert not any(monitor.clocks[held:]), "monitor ran again without a start"
    assert set(monitor.pairs[held:]) == {0}, "pair moved without a start"
    assert await results(harness) == stopped, "results moved without a start"

    # A finished run survives a lost reference
    _, _, found = await run(monitor)
    expect(found, monitor.cells)
    dut.ref_lost.value = 1
    await Timer(50, "ps")
    assert await results(harness) == found, "lost reference cleared a finished result"
    await harness.cycle(3)
    harness.at_fall = {"ref_lost": 0}
    await harness.cycle(4)
    assert await results(harness) == found, "returning reference cleared a finished result"

    # Reset clears every result and the offset
    await harness.write(ADDR_MONCTRL, 3 << 1)
    dut.rst_n.value = 0
    await Timer(50, "ps")
    cleared = await results(harness)
    assert not (cleared["done"] or cleared["duty_low"] or cleared["duty_high"] or cleared["pairs"]), \
        f"reset left {cleared}"
    assert await harness.read(ADDR_MONCTRL) == 0 and int(dut.space_offset.value) == 0
