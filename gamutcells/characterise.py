# ----------------------------------------------------------------------------
# characterise.py : systematic ratio of every mirror and MiM case at tt
# ----------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

from gamutcells import cases as case_files
from gamutcells.spice import RunError, models, simulate

VDD            = 3.3
IIN_PER_UNIT   = 0.5e-6
IBIAS          = 1e-6
CASCODE_OFFSET = 0.3
FREQUENCY      = 1e6
TIMEOUT_S      = 300


class CharacteriseError(RuntimeError):
    """A case that could not be extracted or read back."""


# ------------------------------------------------------------------ decks
def ports_of(netlist, cell):
    match = re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist)
    if match is None:
        raise CharacteriseError(f"the netlist holds no .subckt {cell}")
    return match.group(1).split()


def mirror_deck(case, ports, header):
    """Input current of IIN_PER_UNIT a unit, every output held at VDD/2, VB biased as the case asks."""
    outputs = [port for port in ports if re.fullmatch(r"OUT\d+", port)]
    if len(outputs) != len(case.output_units):
        raise CharacteriseError(f"{case.cell} has ports {outputs} for {len(case.output_units)} output branches")
    rail = "0" if case.type == "n" else "VDD"
    iin = IIN_PER_UNIT * case.input_units
    nodes = {"IN": "IN", "VB": "VB", "RAIL": rail, "BODY": rail, **{port: port for port in outputs}}
    lines = [f"* {case.cell}: output over input current at tt", header,
             f"Vdd VDD 0 {VDD}",
             f"xdut {' '.join(nodes[port] for port in ports)} {case.cell}"]
    # The current enters IN of an n mirror from VDD and leaves IN of a p mirror to ground.
    if case.type == "n":
        lines += [f"Iin VDD sense {iin}", "Vin sense IN 0"]
    else:
        lines += [f"Iin sense 0 {iin}", "Vin IN sense 0"]
    if case.wide_swing:
        lines.append(f"Ib VDD VB {IBIAS}" if case.type == "n" else f"Ib VB 0 {IBIAS}")
    else:
        sign = "+" if case.type == "n" else "-"
        lines.append(f"Bvb VB 0 V = v(IN) {sign} {CASCODE_OFFSET}")
    for port in outputs:
        lines.append(f"V{port.lower()} {port} 0 {VDD / 2}")
    sense = [f"-i(v{port.lower()})" if case.type == "n" else f"i(v{port.lower()})" for port in outputs]
    lines += [".control", "op", "let iin = i(vin)"]
    for index, (port, current) in enumerate(zip(outputs, sense)):
        ratio = case.output_units[index] / case.input_units
        lines.append(f"let error{index + 1} = ({current} / (iin * {ratio!r}) - 1) * 100")
    lines += ["let in_v = v(in)", "let vb_v = v(vb)", "print iin in_v vb_v"]
    lines += [f"print error{index + 1}" for index in range(len(outputs))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mim_deck(case, ports, header):
    """Each group's capacitance at FREQUENCY with the other plates at AC ground."""
    if ports[:5] != ["TOP1", "BOT1", "TOP2", "BOT2", "BODY"]:
        raise CharacteriseError(f"{case.cell} has ports {ports}, not TOP1 BOT1 TOP2 BOT2 BODY")
    lines = [f"* {case.cell}: group capacitances at tt", header,
             f"xdut TOP1 BOT1 TOP2 BOT2 0 {case.cell}",
             f"Vtop1 TOP1 0 {VDD / 2}", f"Vbot1 BOT1 0 dc {VDD / 2} ac 1",
             f"Vtop2 TOP2 0 {VDD / 2}", f"Vbot2 BOT2 0 dc {VDD / 2} ac 0",
             ".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
             f"let c1_ff = abs(i(vtop1)) / (2 * pi * {FREQUENCY}) * 1e15",
             "set group1 = $curplot",
             "alter @vbot1[acmag] = 0", "alter @vbot2[acmag] = 1",
             f"ac lin 1 {FREQUENCY} {FREQUENCY}",
             "let c1_ff = {$group1}.c1_ff",
             f"let c2_ff = abs(i(vtop2)) / (2 * pi * {FREQUENCY}) * 1e15",
             f"let error1 = ((c2_ff / c1_ff) / {case.units[1] / case.units[0]!r} - 1) * 100",
             "print c1_ff c2_ff", "print error1", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------ runs
def errors_of(found, count):
    """The signed error of each branch, in order; a missing branch fails."""
    missing = [f"error{index + 1}" for index in range(count) if f"error{index + 1}" not in found]
    if missing:
        raise CharacteriseError(f"the run printed no {', '.join(missing)}")
    return [found[f"error{index + 1}"] for index in range(count)]


def worst(errors):
    """The error of greatest magnitude, with its sign."""
    if not errors:
        raise CharacteriseError("no error to judge")
    return max(errors, key=abs)


def characterise(case_file, netlist_dir, out, config):
    """Extract each mirror and MiM case with signoff, simulate it at tt, and return one row a case."""
    chosen = [case for case in case_files.load(case_file) if case.kind in ("mirror", "mim")]
    if not chosen:
        raise CharacteriseError(f"{case_file} holds no mirror or MiM case")
    done = subprocess.run(["signoff", "extract", str(config), *(case.cell for case in chosen)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise CharacteriseError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-1000:]}")
    header = models("tt")
    rows = []
    for case in chosen:
        extracted = Path(netlist_dir) / f"{case.cell}.spice"
        if not extracted.is_file():
            raise CharacteriseError(f"signoff extract wrote no {extracted}")
        text = extracted.read_text()
        ports = ports_of(text, case.cell)
        include = f"{header}\n.include {extracted.resolve()}"
        if case.kind == "mirror":
            deck = mirror_deck(case, ports, include)
            ratio = ", ".join(str(count) for count in case.output_units)
            drawn = f"{case.input_units} : {ratio}"
        else:
            deck = mim_deck(case, ports, include)
            drawn = f"{case.units[0]} : {case.units[1]}"
        found = simulate(deck, Path(out) / case.cell, timeout=TIMEOUT_S)
        errors = errors_of(found, len(case.output_units) if case.kind == "mirror" else 1)
        rows.append((case.cell, drawn, errors, worst(errors)))
    return rows


def table(rows, named):
    lines = [f".. generated by {named}, do not edit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 24 20 40 16", "",
             "   * - cell", "     - drawn ratio", "     - error of each branch (%)", "     - worst (%)"]
    for cell, drawn, errors, largest in rows:
        lines += [f"   * - {cell}", f"     - {drawn}",
                  f"     - {', '.join(f'{error:+.3f}' for error in errors)}", f"     - {largest:+.3f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamutcells.characterise",
                                     description="systematic ratio of every mirror and MiM case at tt, extracted")
    parser.add_argument("cases")
    parser.add_argument("--config", default="signoff/primitives.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/characterise")
    args = parser.parse_args(argv)
    try:
        rows = characterise(args.cases, args.extracted, args.out, args.config)
    except (CharacteriseError, RunError, case_files.CaseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    text = table(rows, f"make characterise at commit {commit or 'unknown'}")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "ratios.rst").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
