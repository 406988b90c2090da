# ==============================================================================
# benches.py : bench scripts loaded as modules for the unit tests
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


def load(name):
    """The bench script bench/<name>.py as a module of its own."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
