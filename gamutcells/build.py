# ----------------------------------------------------------------------------
# build.py : draw every cell of a case file into build/gds
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from gamutcells import cases as case_file
from gamutcells import magic
from gamutcells.primitives import KINDS


def draw(cases, out, only=None):
    """Draw the devices in Magic, then assemble and write each case; returns {cell: (gds path, canvas)}."""
    out = Path(out)
    if only:
        unknown = set(only) - {case.cell for case in cases}
        if unknown:
            raise case_file.CaseError(f"no case builds {sorted(unknown)}")
    devices = [device for case in cases for device in KINDS[case.kind].devices(case)]
    device_gds = magic.draw_devices(devices, out / "devices")

    (out / "gds").mkdir(parents=True, exist_ok=True)
    drawn = {}
    for case in cases:
        if only and case.cell not in only:
            continue
        canvas = KINDS[case.kind].build(case, device_gds)
        gds = out / "gds" / f"{case.cell}.gds"
        canvas.write(gds)
        drawn[case.cell] = (gds, canvas)
    return drawn


def build(path, out, only=None):
    """Every cell of a case file, drawn into out/gds; returns {cell: gds path}."""
    return {cell: gds for cell, (gds, _) in draw(case_file.load(path), out, only).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw every cell of a case file")
    parser.add_argument("cases")
    parser.add_argument("--out", default="build")
    parser.add_argument("--only", nargs="*")
    args = parser.parse_args(argv)
    try:
        written = build(args.cases, args.out, args.only)
    except (case_file.CaseError, ValueError, RuntimeError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    for cell, gds in written.items():
        print(f"{cell}: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
