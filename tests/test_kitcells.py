# ==============================================================================
# test_kitcells.py : kit cell conversion for OSDI devices
# ==============================================================================
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kitcells.py"

spec = importlib.util.spec_from_file_location("kitcells", SCRIPT)
kitcells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kitcells)

SAMPLE = """\
* Design: INVx1_ASAP7_75t_R
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
c1 1 VSS 0.0052662f $X=0.081 $Y=0.1245
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
.ends
"""


# ------------------------------------------------------------------------------
# convert
# ------------------------------------------------------------------------------

def test_devices_renamed_and_stripped():
    lines = kitcells.convert(SAMPLE).splitlines()
    assert lines[3] == "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3"
    assert lines[4] == "+"
    assert lines[5] == "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3"


def test_other_lines_unchanged():
    before = SAMPLE.splitlines()
    after = kitcells.convert(SAMPLE).splitlines()
    assert len(after) == len(before)
    for index in (0, 1, 2, 6):
        assert after[index] == before[index]


def test_no_m_device_or_width_left():
    text = kitcells.convert(SAMPLE)
    assert not any(line.startswith("M") for line in text.splitlines())
    assert "W=" not in text


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def run_script(tmp_path, pdk_root):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "kit")],
                          env=env, capture_output=True, text=True)


def test_missing_pdk_root_fails(tmp_path):
    result = run_script(tmp_path, None)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_script(tmp_path, tmp_path / "empty")
    assert result.returncode != 0
    assert "missing" in result.stderr
