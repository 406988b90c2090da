#!/usr/bin/env python3
# ==============================================================================
# corner_params.py : model corner file from a model bench record
# ==============================================================================
"""Write a corner's LoopParams file from the record that the model bench saved.

    python3 tools/corner_params.py model/corners/records/tt.json model/corners/tt.json
"""
import argparse
import json
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.params import LoopParams, ParamsError  # noqa: E402

SOURCE = "bench/model.py"
WIRE_SCALE = 1.0


def relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def command(record, output):
    return shlex.join(["python3", "tools/corner_params.py", relative(record), relative(output)])


def generate(record, output):
    """Parameters of the corner file, stamped with the command that makes it.

    The record must come from the model bench at wire scale 1, the scale of
    every corner file.
    """
    params = LoopParams.load(record)
    origin = params.generated_by or ""
    if SOURCE not in shlex.split(origin):
        raise ParamsError(f"{record}: not saved by {SOURCE} ({origin or 'no generated_by'})")
    if params.wire_scale != WIRE_SCALE:
        raise ParamsError(f"{record}: wire scale {params.wire_scale}, corner files use {WIRE_SCALE:g}")
    params.generated_by = command(record, output)
    return params


def text(params):
    """The file as LoopParams.save writes it."""
    return json.dumps(params.to_dict(), indent=1) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", type=Path, help="JSON saved by bench/model.py --save")
    parser.add_argument("output", type=Path, help="corner file to write")
    args = parser.parse_args(argv)

    try:
        params = generate(args.record, args.output)
    except ParamsError as error:
        print(f"corner_params: {error}", file=sys.stderr)
        return 1
    params.save(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
