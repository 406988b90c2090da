# ==============================================================================
# test_cell_lists.py : sign-off cell lists against cells/
# ==============================================================================
import tomllib
from pathlib import Path

from phasemult import spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "phasemult.toml").read_text())
LIBRARY = CONFIG["library"]["cells"]
LISTS = {bench["name"]: bench["cell"] for bench in CONFIG["bench"] if "cell" in bench}


def test_every_cell_file_is_a_leaf_or_a_parent():
    stems = {path.stem for path in (ROOT / "cells").glob("*.sp")}
    assert set(LIBRARY) | set(spice.PARENTS) == stems
    assert not set(LIBRARY) & set(spice.PARENTS)


def test_benches_list_leaves_only():
    for name, cells in LISTS.items():
        assert set(cells) <= set(LIBRARY), name


def test_pfd_flip_flop_is_listed_with_the_pfd_benches():
    for name in ("lock", "mismatch", "noise", "crossing", "model", "refloss", "line",
                 "transfer", "pfd"):
        assert "pfd_ff" in LISTS[name], name
