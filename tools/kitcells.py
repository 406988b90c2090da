#!/usr/bin/env python3
# ==============================================================================
# kitcells.py : kit cell netlists rewritten for OSDI devices
# ==============================================================================
"""Write ngspice copies of the ASAP7 standard-cell netlists into build/kit.

The kit's .sp names its FinFETs M... and gives W, which the OSDI BSIM-CMG
model rejects. The copy renames the devices N..., drops W and the layout
coordinates, and keeps every other line (the extracted capacitors too).
Generated, never committed.
"""
import os
import re
import sys
from pathlib import Path

FLAVOURS = ("R", "L", "SL")


def convert(text):
    out = []
    for line in text.splitlines():
        if re.match(r"^M\w+\s", line):
            line = "N" + line
        if line.startswith(("N", "+")):
            line = re.sub(r"\s+W=\S+", "", line)
            line = re.sub(r"\s+\$[XY]2?=\S+", "", line)
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("kitcells: PDK_ROOT is not set")
    target = Path(argv[1] if len(argv) > 1 else "build/kit")
    target.mkdir(parents=True, exist_ok=True)
    for flavour in FLAVOURS:
        source = Path(pdk) / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"
        if not source.is_file():
            sys.exit(f"kitcells: {source} is missing")
        (target / source.name).write_text(convert(source.read_text()))
    print(f"kitcells: {len(FLAVOURS)} netlists in {target}")


if __name__ == "__main__":
    main(sys.argv)
