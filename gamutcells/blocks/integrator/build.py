# ----------------------------------------------------------------------------
# build.py : parts, netlists, amplifier and DAC of gc_integrator
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

from gamutcells import build as builder
from gamutcells import cases, schematic
from gamutcells.blocks import assembly
from gamutcells.blocks.integrator import amp, dac, design, devices, report, sizing

COMMAND = "python3 -m gamutcells.blocks.integrator.build --out {out} (make integrator)"
AMP_SCHEMATIC = schematic.XSCHEM_DIR / f"{amp.CELL}.sch"
DAC_SCHEMATIC = schematic.XSCHEM_DIR / f"{dac.CELL}.sch"

# schematic.netlist heads every case netlist with the primitives' command line
PRIMITIVES_COMMAND = "by python3 -m gamutcells.schematic tests/cases/primitives.toml build/netlist (make netlists)"


class BuildError(RuntimeError):
    """A step of the integrator build that did not give what it must."""


# ------------------------------------------------------------------ parts
def table(kind, keys):
    return ["", f"[[{kind}]]"] + [f"{key:10} = {json.dumps(value)}" for key, value in keys.items()]


def part_file(result, path, command):
    """The case file of every part of the block, the guards of M1 and of the sink filter switch,
    and the DAC's gate-select gates."""
    text = report.part_cases(result.parts)
    head, rest = text.split("\n", 1)
    if not head.startswith("# parts of gc_integrator"):
        raise BuildError(f"report.part_cases began with {head!r}, not the parts comment")
    model = result.parts.get(dac.SELECT["from"])
    if model is None or model.kind != "switch":
        raise BuildError(f"the sizing gives no switch {dac.SELECT['from']} to size the DAC's gate-select gates")
    extra = (table("guard", amp.GUARD) + table("guard", dac.GUARD)
             + table("switch", {"name": dac.SELECT["name"], **model.keys}))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# parts of gc_integrator, the guards of M1 and the sink filter switch and the DAC's "
                    f"gate-select gates, written by {command}\n" + rest + "\n".join(extra) + "\n")
    return path


# ------------------------------------------------------------------ netlists
def retitle(path, command):
    """Name this build, not the primitives', as the writer of a part netlist."""
    text = path.read_text()
    if PRIMITIVES_COMMAND not in text.split("\n", 1)[0]:
        raise BuildError(f"{path} does not begin with the generated line that names its command")
    path.write_text(text.replace(PRIMITIVES_COMMAND, f"by {command}", 1))
    return path


def block_netlist(sch, netlist_dir, command):
    spice = schematic.netlist(sch, netlist_dir)
    header = f"* generated from xschem/{sch.name} by {command}, do not edit\n"
    spice.write_text(header + spice.read_text())
    return spice


def amp_netlist(netlist_dir, command):
    return block_netlist(AMP_SCHEMATIC, netlist_dir, command)


# ------------------------------------------------------------------ build
def build(out):
    out = Path(out)
    command = COMMAND.format(out=out.as_posix())
    result = sizing.size(design.load(), devices.load(), design.limits())

    path = part_file(result, out / "integrator" / "parts.toml", command)
    part_cases = cases.load(path)
    written = builder.build(path, out)

    netlist_dir = out / "netlist"
    netlists = [retitle(spice, command)
                for spice in schematic.write_netlists(part_cases, netlist_dir, out / "schematic")]

    canvases = {}
    for module, sch in ((amp, AMP_SCHEMATIC), (dac, DAC_SCHEMATIC)):
        cells = sorted({cell for _, cell in module.PARTS})
        canvas = module.build(assembly.part_canvases(part_cases, out, cells))
        gds = out / "gds" / f"{module.CELL}.gds"
        canvas.write(gds)
        written[module.CELL] = gds
        netlists.append(block_netlist(sch, netlist_dir, command))
        canvases[module.CELL] = canvas
    return written, netlists, canvases


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamutcells.blocks.integrator.build",
                                     description="draw and netlist every part of gc_integrator and its amplifier")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        written, netlists, canvases = build(args.out)
    except (sizing.SizingError, cases.CaseError, design.LimitError, devices.DeviceTableError,
            schematic.SchematicError, BuildError, ValueError, RuntimeError, OSError) as error:
        print(f"integrator: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        # a crash must read as a failed build, never as a traceback alone
        print(f"integrator: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for cell, gds in written.items():
        print(f"{cell}: {gds}")
    for spice in netlists:
        print(spice)
    for cell, canvas in canvases.items():
        box = canvas.bbox()
        print(f"{cell}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
