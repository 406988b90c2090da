# ==============================================================================
# lock_settle.py : control logic locking the model at a corner
# ==============================================================================
# cocotb test module of the lock bench. The RTL runs at its full counts from
# reset, searches the band on the model fitted to the corner's block benches
# and locks it. The lock bench reads the record it writes.
import json
import os
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "logic"))

from loop_cases import Harness  # noqa: E402
from model.params import LoopParams  # noqa: E402


@cocotb.test()
async def settle(dut):
    params = LoopParams.load(os.environ["LOCK_PARAMS"])
    period = float(os.environ["LOCK_PERIOD"])
    cycles = int(os.environ["LOCK_CYCLES"])
    harness = Harness(dut, period, 0.5, params)
    vctrl = []

    def before_step(count):
        vctrl.append(harness.loop.vctrl)

    harness.before_step = before_step
    await harness.start()
    await harness.cycle(cycles)

    record = {"period": period,
              "locked": harness.locked,
              "cal_fail": harness.cal_fail,
              "band": harness.bands,
              "line_delay": harness.lines,
              "vctrl": vctrl}
    Path(os.environ["LOCK_RECORD"]).write_text(json.dumps(record))
