# ==============================================================================
# timing.py : logic timing constants from the RTL package
# ==============================================================================
import os
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "phasemult_pkg.sv"

NAMES = ("BIAS_SETTLE_CYCLES", "PROBE_SETTLE_CYCLES", "PROBE_VOTE_CYCLES", "LOCK_CYCLES",
         "UNLOCK_CYCLES", "LOCK_TIMEOUT_CYCLES", "RELOCK_ATTEMPTS",
         "TEST_BIAS_SETTLE_CYCLES", "TEST_LOCK_CYCLES", "SYNC_STAGES")

# Values the logic was specified with, used only outside sign-off while the
# package is absent
AGREED = {"BIAS_SETTLE_CYCLES": 64, "PROBE_SETTLE_CYCLES": 32, "PROBE_VOTE_CYCLES": 16,
          "LOCK_CYCLES": 64, "UNLOCK_CYCLES": 4, "LOCK_TIMEOUT_CYCLES": 1024,
          "RELOCK_ATTEMPTS": 4, "TEST_BIAS_SETTLE_CYCLES": 4, "TEST_LOCK_CYCLES": 8,
          "SYNC_STAGES": 2}

LINE = re.compile(r"^\s*localparam\s+int\s+([A-Z_][A-Z0-9_]*)\s*=\s*(\d+)\s*;", re.MULTILINE)


class TimingError(RuntimeError):
    pass


def parse(text):
    values = {name: int(value) for name, value in LINE.findall(text)}
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise TimingError(f"timing constants missing from the package: {', '.join(missing)}")
    return {name: values[name] for name in NAMES}


def constants(path=PACKAGE, required=None):
    """The logic's constants; a missing package fails under sign-off."""
    if required is None:
        required = "SIGNOFF_HEADER" in os.environ
    path = Path(path)
    if not path.is_file():
        if required:
            raise TimingError(f"{path} is missing, so the logic's timing is unknown")
        return dict(AGREED)
    return parse(path.read_text())
