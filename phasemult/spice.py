# ==============================================================================
# spice.py : deck assembly and ngspice runs
# ==============================================================================
"""Assemble a bench deck around the project's cells and run ngspice on it.

Under signoff the corner header and the cell netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it the same two files are
written here from the locked corner table and cells/.
"""
import copy
import importlib.util
import os
import re
import resource
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
LIMITS = ROOT / "signoff" / "phasemult.limits.toml"
COMMON = ROOT / "bench" / "common.sp"
KIT = ROOT / "build" / "kit"

# Cells that hold other cells. signoff lists leaves only, so decks include these.
PARENTS = ("vcdl", "tapsamp", "dutydet", "phasemult")

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error\b|aborted|timestep too small|singular matrix|"
                     r"simulation interrupted|no simulations run)", re.IGNORECASE)
SEED_OPTION = re.compile(r"^(\.options?\b.*?\bseed\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def header_text(corner_name, wire_scale=None, seed=1):
    """A header like the one signoff writes for a corner."""
    corner = corners()[corner_name]
    params = dict(corner.get("params", {}))
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    models = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [f"* {corner_name} wire_scale={params['wire_scale']}",
             f".include {models}",
             f".option seed={seed}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def header_values(header):
    """Corner values read back from a header: vdd, temp and every .param."""
    values = {}
    for line in header.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
        match = re.match(r"^\.temp\s+(\S+)", line)
        if match:
            values["temp"] = float(match.group(1))
    for name in ("vdd", "temp", "wire_scale", "rspread", "cspread"):
        if name not in values:
            raise SpiceError(f"corner header lacks {name}")
    return values


def leaf_netlist():
    """Every leaf cell of cells/, as signoff would hand it to a bench."""
    parts = []
    for path in sorted(CELLS.glob("*.sp")):
        if path.stem not in PARENTS:
            parts.append(path.read_text())
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Run context
# ------------------------------------------------------------------------------

class Context:
    """Where a bench runs and which header and cells it uses."""

    def __init__(self, bench, corner="tt", wire_scale=None, seed=1):
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        else:
            tag = f"{corner}_ws{wire_scale if wire_scale is not None else 'x'}"
            self.workdir = ROOT / "build" / "run" / bench / tag
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.header = self.workdir / "header.spice"
            self.header.write_text(header_text(corner, wire_scale, seed))
            self.netlist = self.workdir / "cells.spice"
            self.netlist.write_text(leaf_netlist())
            self.corner = corner
        self.values = header_values(self.header.read_text())
        self.vdd = self.values["vdd"]

    def child(self, name):
        """The same header and cells, run in a subfolder."""
        sub = copy.copy(self)
        sub.workdir = self.workdir / name
        return sub

    def prelude(self, kit=("R",)):
        """Include lines that every deck of this context starts with."""
        lines = [f".include {self.header}",
                 f".include {COMMON}"]
        for flavour in kit:
            path = KIT / f"asap7sc7p5t_28_{flavour}.sp"
            if not path.is_file():
                raise SpiceError(f"{path} is missing; run make kit")
            lines.append(f".include {path}")
        lines.append(f".include {self.netlist}")
        lines += [f".include {CELLS / (name + '.sp')}" for name in PARENTS
                  if (CELLS / (name + ".sp")).is_file()]
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Mismatch seeds
# ------------------------------------------------------------------------------

def seeded_header(text, seed):
    """The corner header with its seed option set to seed.

    ngspice keeps the first seed option of a deck and ignores any later one,
    so the header's own line is the one that must change.
    """
    found = SEED_OPTION.findall(text)
    if len(found) > 1:
        raise SpiceError("the corner header sets the seed more than once")
    if found:
        return SEED_OPTION.sub(lambda match: f"{match.group(1)}{seed}", text)
    lines = text.splitlines()
    return "\n".join(lines[:1] + [f".option seed={seed}"] + lines[1:]) + "\n"


def seed_context(context, seed):
    """The context in a folder of its own whose header carries the seed."""
    sub = context.child(f"seed{seed:02d}")
    sub.workdir.mkdir(parents=True, exist_ok=True)
    sub.header = sub.workdir / "header.spice"
    sub.header.write_text(seeded_header(context.header.read_text(), seed))
    return sub


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def write_spiceinit(folder):
    """The folder's .spiceinit, replaced whole so that a run starting beside it never reads half a file."""
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    text = f"set num_threads=1\nosdi {osdi}\n"
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_text(text)
    os.replace(partial, path)


def run(context, name, body, kit=("R",), timeout=3600, stopped=False):
    """Run one deck in the context's folder; return its log and printed figures.

    body holds the title line, sources, instances, analysis and a .control
    block. A deck whose analysis did not finish, or that printed an ngspice
    error, raises SpiceError. With stopped, the deck ends its transient on a
    'stop when' condition, which must then have been met.
    """
    folder = context.workdir
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    title, _, rest = body.partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(title + "\n" + context.prelude(kit) + rest)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    lines = text.splitlines()
    if stopped:
        if not any("condition met: stop" in line for line in lines):
            raise SpiceError(f"{name}: the stop condition was never met; see {log}")
        lines = [line for line in lines
                 if line.strip() not in ("run simulation interrupted", "simulation interrupted")]
    for line in lines:
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SpiceError(f"{name}: {line.strip()} (see {log})")
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}; see {log}")
    if "spice_done" not in text:
        raise SpiceError(f"{name}: the deck did not reach its end marker; see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return text, figures


def retry_note(context, name, tried, next_try):
    """Note for a run that failed and is tried again with another setting.

    The failed run's figures are never used, and its log stays in the
    folder under its own name. The note names that log rather than repeating
    the ngspice message, which would read as a failure of the run that the
    bench goes on to use.
    """
    return (f"note: {name}: the run with {tried} did not finish, see "
            f"{context.workdir / (name + '.log')}; again with {next_try}")


def run_tries(context, tries, again=lambda error: True, **options):
    """Run (name, body, setting) tries in turn until one finishes; its name.

    A try that fails is followed by the next one when again(error) holds,
    with a retry_note on stderr. The last try's failure, or one that again
    refuses, is raised.
    """
    for index, (name, body, setting) in enumerate(tries):
        try:
            run(context, name, body, **options)
            return name
        except SpiceError as error:
            if index == len(tries) - 1 or not again(error):
                raise
            print(retry_note(context, name, setting, tries[index + 1][2]), file=sys.stderr)


def stopped_on_step(error):
    return "timestep too small" in str(error).lower()


def stopped_at_dc(error):
    return "op failed" in str(error).lower()


def klu_then_default(name, body, integration, max_step):
    """Tries of a deck under KLU and then, after a failed DC point, on the default solver.

    The OSDI devices have no Newton limiting, and with the regulated pump a
    few DC points under KLU diverged where gmin stepping on the default
    solver found them. Run them with run_tries(..., again=stopped_at_dc).
    """
    plain = re.sub(r"^(\.options .*?) klu$", r"\1", body, count=1, flags=re.M)
    if plain == body:
        raise SpiceError(f"{name}: the deck sets no KLU on its .options line")
    return [(name, body, setting_text(integration, max_step, True)),
            (f"{name}_retry1", plain, setting_text(integration, max_step))]


def model_card(context):
    """The corner of the ASAP7 model card that the context's header includes (tt, ss or ff)."""
    match = re.search(r"7nm_(\w+)\.pm", context.header.read_text())
    if not match:
        raise SpiceError("the corner header names no ASAP7 model card")
    return match.group(1).lower()


def setting_text(integration, max_step, klu=False):
    return f"{integration} at {max_step * 1e12:g} ps" + (" and KLU" if klu else "")


def load_bench(name):
    """A bench script as a module, under a name that cannot shadow the model package."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cpu_seconds():
    """CPU of this process and of every ngspice it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def progress(bench, message):
    """One line on standard error with the CPU spent so far."""
    print(f"{bench}: {message} ({cpu_seconds():.0f} CPU-s so far)", file=sys.stderr, flush=True)


def read_table(path, columns):
    """Read a wrdata file: time and value pairs, one pair per vector."""
    import numpy as np
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SpiceError(f"{path}: expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_raw(path):
    """Names and values of a binary ngspice raw file of one real plot.

    The values come as an array of one row a time point, time first.
    """
    import numpy as np
    data = Path(path).read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise SpiceError(f"{path}: not a binary raw file")
    text = head.decode(errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.MULTILINE)
    flags = re.search(r"^Flags:\s*(.*)$", text, re.MULTILINE)
    if not (variables and points and flags and "\nVariables:\n" in text):
        raise SpiceError(f"{path}: the raw header lacks its counts or variables")
    if flags.group(1).split() != ["real"]:
        raise SpiceError(f"{path}: flags {flags.group(1)!r}, only real plots are read")
    count, length = int(variables.group(1)), int(points.group(1))
    names = []
    for line in text.split("\nVariables:\n", 1)[1].splitlines()[:count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise SpiceError(f"{path}: unreadable variable line {line.strip()!r}")
        names.append(fields[1].lower())
    if len(names) != count or names[0] != "time":
        raise SpiceError(f"{path}: {len(names)} variables read of {count}, time first")
    if len(body) != 8 * count * length:
        raise SpiceError(f"{path}: {len(body)} bytes of values, {8 * count * length} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(length, count)
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path}: a value is not finite")
    return names, values


def main(argv):
    """python3 -m phasemult.spice DECK [corner] [wire_scale]: run a plain bench deck."""
    if len(argv) < 2:
        sys.exit("usage: python3 -m phasemult.spice DECK [corner] [wire_scale]")
    deck = Path(argv[1])
    corner = argv[2] if len(argv) > 2 else "tt"
    wire_scale = float(argv[3]) if len(argv) > 3 else None
    context = Context(deck.stem, corner, wire_scale)
    text, figures = run(context, deck.stem, deck.read_text())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
