# ----------------------------------------------------------------------------
# build.py : C3's unit count against the extracted DAC (make c3)
# ----------------------------------------------------------------------------
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from gamutcells import characterise
from gamutcells.blocks import build as blocks
from gamutcells.blocks import catalog
from gamutcells.blocks.integrator import dac, design, devices, sizing
from gamutcells.spice import models, simulate

C3_COMMAND = "python3 -m gamutcells.blocks.integrator.build --out {out} --c3 {path} (make c3)"
DESIGN = catalog.INTEGRATOR


class BuildError(RuntimeError):
    """A step of the integrator build that did not give what it must."""


# ------------------------------------------------------------------ C3 against the extracted Cp
RAMP_VOLTS   = 1.65
FREQUENCY    = 1e6
C3_ROUNDS    = 6
MIM_DEVICE   = re.compile(r"(?mi)^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$")


def extract_config(out):
    """A sign-off configuration that extracts the DAC as this build drew it."""
    path = Path(out) / "integrator" / "c3.toml"
    cells = dac.BLOCK.part_cells() + [dac.BLOCK.cell]
    listed = ", ".join(json.dumps(cell) for cell in cells)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# written by {C3_COMMAND.format(out=out, path='...')}\n"
                    f'include = "signoff/integrator.limits.toml"\n[library]\n'
                    f'layout    = "{Path(out).as_posix()}/gds/{{cell}}.gds"\n'
                    f'schematic = "{Path(out).as_posix()}/netlist/{{cell}}.spice"\n'
                    f"cells     = [{listed}]\n")
    return path


def mim_devices(text):
    """(plus, minus, w, l) of every MiM device of an extracted netlist."""
    found = []
    for plus, minus, rest in MIM_DEVICE.findall(text):
        keys = dict(re.findall(r"(\w+)=(\S+)", rest.lower()))
        try:
            found.append((plus, minus, float(keys["w"]), float(keys["l"])))
        except (KeyError, ValueError) as error:
            raise BuildError(f"a MiM device of the extracted DAC has no plain w and l: {rest}") from error
    if not found:
        raise BuildError("the extracted DAC holds no MiM device")
    return found


def ramp_deck(extracted, ports, d_high, header):
    """RAMP driven at FREQUENCY with every other port held at its integration level."""
    levels = {"D": 3.3 if d_high else 0.0, "DB": 0.0 if d_high else 3.3, "CLR": 0.0, "CLRB": 3.3,
              "RSTE": 0.0, "RSTEB": 3.3, "VDUMP": RAMP_VOLTS, "VCM": RAMP_VOLTS, "C2P": RAMP_VOLTS,
              "VDD": 3.3, "VSS": 0.0}
    expected = set(levels) | {"PDAC", "NDAC", "RAMP"}
    if set(ports) != expected:
        raise BuildError(f"the extracted DAC has ports {ports}, not {sorted(expected)}")
    lines = [f"* {dac.BLOCK.cell}: capacitance on RAMP at tt, D {'high' if d_high else 'low'}", header,
             f".include {Path(extracted).resolve()}", f"xdut {' '.join(ports)} {dac.BLOCK.cell}"]
    lines += [f"V{port.lower()} {port} 0 {volts}" for port, volts in levels.items()]
    # the amplifier's bias mirrors sink and source the DAC diodes' 3 uA
    lines += ["Ipdac PDAC 0 3u", "Indac VDD NDAC 3u", f"Vramp RAMP 0 dc {RAMP_VOLTS} ac 1",
              ".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"let ramp_ff = abs(imag(i(vramp))) / (2 * pi * {FREQUENCY}) * 1e15",
              f"let c2p_ff = abs(imag(i(vc2p))) / (2 * pi * {FREQUENCY}) * 1e15",
              "print ramp_ff c2p_ff", ".endc", ".end", ""]
    return "\n".join(lines)


def unit_deck(w, l, header):
    return "\n".join([f"* one MiM unit of {w} x {l} um at tt", header,
                      f"X1 TOP 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}", f"Vtop TOP 0 dc {RAMP_VOLTS} ac 1",
                      ".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                      f"let unit_ff = abs(imag(i(vtop))) / (2 * pi * {FREQUENCY}) * 1e15",
                      "print unit_ff", ".endc", ".end", ""])


def ramp_capacitances(extracted, folder):
    """C2 (every capacitance from RAMP to C2P), C3 (its MiM units), Cp (the rest on RAMP) and C3's unit, in fF.

    Cp is the mean of its two values with D high and low, since either steering switch joins its own
    branch to RAMP through the integration phase.
    """
    text = Path(extracted).read_text()
    ports = characterise.ports_of(text, dac.BLOCK.cell)
    devices = mim_devices(text)
    c3 = [(w, l) for plus, minus, w, l in devices if {plus, minus} == {"RAMP", "VSS"}]
    if not c3 or len(set(c3)) != 1:
        raise BuildError(f"C3 must be MiM units of one size from RAMP to VSS, not {sorted(set(c3))}")
    header = models("tt")
    unit = simulate(unit_deck(*c3[0], header), Path(folder) / "unit", timeout=characterise.TIMEOUT_S)
    if "unit_ff" not in unit:
        raise BuildError(f"the MiM unit run printed no unit_ff in {folder}/unit")
    c3_ff = len(c3) * unit["unit_ff"]
    runs = {}
    for d_high in (True, False):
        found = simulate(ramp_deck(extracted, ports, d_high, header), Path(folder) / ("d_high" if d_high else "d_low"),
                         timeout=characterise.TIMEOUT_S)
        if "ramp_ff" not in found or "c2p_ff" not in found:
            raise BuildError(f"the RAMP run printed no ramp_ff or c2p_ff in {folder}")
        runs[d_high] = found
    c2_ff = sum(run["c2p_ff"] for run in runs.values()) / 2
    cp = {d_high: run["ramp_ff"] - run["c2p_ff"] - c3_ff for d_high, run in runs.items()}
    return {"c2_ff": c2_ff, "c3_ff": c3_ff, "cp_ff": (cp[True] + cp[False]) / 2, "cp_d_high_ff": cp[True],
            "cp_d_low_ff": cp[False], "unit_ff": unit["unit_ff"], "c3_units": len(c3)}


def c3_units(found, alpha):
    """The even C3 unit count that brings (C2 + C3 + Cp) / C2 nearest alpha.

    An even count keeps the array in side-by-side pairs, its denser layout, at the
    cost of up to one unit of rounding (about 0.4 of alpha with C2 of two units).
    """
    units = 2 * round((alpha * found["c2_ff"] - found["c2_ff"] - found["cp_ff"]) / found["unit_ff"] / 2)
    if units < 1:
        raise BuildError(f"C2 {found['c2_ff']:.1f} fF and Cp {found['cp_ff']:.1f} fF leave no C3 for alpha {alpha:g}")
    return units


def write_c3(path, units, found, parts, command):
    """The count file of this design: C3's units, the extracted figures they were set against and the DAC's digest."""
    path = Path(path)
    count = sizing.Count(units, found["cp_ff"], found["c2_ff"], found["unit_ff"], sizing.dac_digest(parts), {})
    path.write_text(sizing.count_text(count, design.load(), command))
    return path


def first_parts(path):
    """The parts sized on the count file at path, or on the nominal count where it is not this design's."""
    inputs = design.load(), devices.load(), design.limits()
    try:
        return sizing.size(*inputs, count_file=path).parts
    except sizing.SizingError as error:
        if error.row != "alpha":
            raise
        print(f"integrator: {error}; counting from the nominal C3", file=sys.stderr)
        return sizing.size(*inputs, count_file=None).parts


def set_c3(out, path):
    """Draw, extract and count C3 again until the count stays the same; returns each round's figures."""
    out = Path(out)
    command = C3_COMMAND.format(out=out.as_posix(), path=Path(path).as_posix())
    alpha = design.load().alpha
    cell = dac.BLOCK.cell
    rounds = []
    parts = first_parts(path)
    for index in range(C3_ROUNDS):
        parts, _, _, _ = blocks.build(DESIGN, out, parts)
        drawn = parts["c23"].keys["units"][1]
        done = subprocess.run(["signoff", "extract", "--to", str(out / "extracted"), str(extract_config(out)), cell],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise BuildError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-1000:]}")
        extracted = out / "extracted" / f"{cell}.spice"
        if not extracted.is_file():
            raise BuildError(f"signoff extract wrote no {extracted}")
        found = ramp_capacitances(extracted, out / "c3" / f"round{index + 1}")
        if found["c3_units"] != drawn:
            raise BuildError(f"the extracted DAC has {found['c3_units']} C3 units where the sizing drew {drawn}")
        units = c3_units(found, alpha)
        found["alpha"] = (found["c2_ff"] + found["c3_ff"] + found["cp_ff"]) / found["c2_ff"]
        found["next"] = units
        rounds.append(found)
        write_c3(path, units, found, parts, command)
        if units == drawn:
            return rounds
        parts = sizing.size(design.load(), devices.load(), design.limits(), count_file=path).parts
    raise BuildError(f"C3's count did not settle in {C3_ROUNDS} rounds: {[found['next'] for found in rounds]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamutcells.blocks.integrator.build",
                                     description="set C3's unit count against the Cp extracted from the drawn DAC")
    parser.add_argument("--out", default="build")
    parser.add_argument("--c3", metavar="TOML", required=True, help="the count file to write")
    args = parser.parse_args(argv)
    try:
        rounds = set_c3(args.out, args.c3)
    except Exception as error:
        # a crash must read as a failed count, never as a traceback alone
        print(f"integrator: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for index, found in enumerate(rounds):
        print(f"round {index + 1}: C2 {found['c2_ff']:.2f} fF, C3 {found['c3_units']} units "
              f"{found['c3_ff']:.1f} fF, Cp {found['cp_ff']:.2f} fF (D high {found['cp_d_high_ff']:.2f}, "
              f"D low {found['cp_d_low_ff']:.2f}), alpha {found['alpha']:.3f}, next count {found['next']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
