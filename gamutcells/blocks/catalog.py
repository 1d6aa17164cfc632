# ----------------------------------------------------------------------------
# catalog.py : every block design and its sign-off lists
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from gamutcells import cases
from gamutcells.blocks import record
from gamutcells.blocks.integrator import amp, block, dac, design, devices, sizing

ROOT = record.ROOT
COMMAND = "python3 -m gamutcells.blocks.catalog (make record)"
PRIMITIVES = "tests/cases/primitives.toml"


def integrator_parts():
    return sizing.size(design.load(), devices.load(), design.limits()).parts


# ------------------------------------------------------------------ designs
INTEGRATOR = record.Design("integrator", (amp.BLOCK, dac.BLOCK, block.BLOCK), integrator_parts)

DESIGNS = {entry.name: entry for entry in (INTEGRATOR,)}
BLOCKS = {entry.cell: entry for design_ in DESIGNS.values() for entry in design_.blocks}


# ------------------------------------------------------------------ sign-off lists
def primitives_text(case_file=PRIMITIVES, command=COMMAND):
    """The cells of the primitives' case file, as an included sign-off file."""
    cells = [case.cell for case in cases.load(ROOT / case_file)]
    return "\n".join([f"# generated from {case_file} by {command}, do not edit", "",
                      "[library]", "cells = [", record.cell_list(cells), "]"]) + "\n"


def texts():
    """Every generated sign-off list, by path under the project's root."""
    found = {"signoff/primitives.record.toml": primitives_text()}
    for entry in DESIGNS.values():
        found[entry.record] = record.signoff_text(entry, entry.check(entry.parts()), COMMAND)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamutcells.blocks.catalog",
                                     description="write the sign-off lists of cells, benches and views")
    parser.add_argument("--root", default=str(ROOT), help="the project folder the lists are written into")
    args = parser.parse_args(argv)
    try:
        found = texts()
    except Exception as error:
        # a crash must read as a failed list, never as a traceback alone
        print(f"catalog: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, text in found.items():
        path = Path(args.root) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
