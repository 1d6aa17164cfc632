# ----------------------------------------------------------------------------
# schematic.py : case schematics and their xschem netlists
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from gamutcells import cases as case_files
from gamutcells import tech

ROOT = Path(__file__).resolve().parent.parent
XSCHEM_DIR = ROOT / "xschem"
# the writer named in the first line of every case netlist
COMMAND = "python3 -m gamutcells.schematic tests/cases/primitives.toml build/netlist (make netlists)"

# Only these instance attributes take sizing names, and each must end up a number
# (cell ends up a cell name).
SIZED = ("W", "L", "nf", "mult", "MF", "spice_ignore", "cell")

NAMES = ("unit_w", "unit_l", "cascode_w", "cascode_l", "fingers", "unit_fingers", "cascode_fingers",
         "bias_fingers", "input_units", "out1_units", "out2_units", "out3_units", "out4_units",
         "bias_w", "bias_l", "bias_off", "enclose",
         "side_w", "pair_l",
         "switch_w", "switch_l", "dummy_w", "dummy_fingers", "dummy_a_off", "dummy_b_off",
         "units1", "units2")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INSTANCE = re.compile(r"(?ms)^C \{([^}]*)\} (\S+ \S+ \S+ \S+) \{((?:\\.|[^\\}])*)\}")
ATTRIBUTE = re.compile(r"(?<![\w@])(" + "|".join(SIZED) + r")=([^\s\\}]+)")

# An instance or wire tagged branch=N belongs to output branch N, and the copy
# keeps it only when the value named BRANCHES is at least N.
BRANCHES = "branches"
OBJECT = re.compile(r"(?ms)^(?:C \{[^}]*\} \S+ \S+ \S+ \S+|N \S+ \S+ \S+ \S+) \{((?:\\.|[^\\}])*)\}\n?")
BRANCH = re.compile(r"(?<![\w@])branch=(\S*)")


class SchematicError(RuntimeError):
    """A case schematic or netlist that cannot be written."""


# ------------------------------------------------------------------ values
def case_template(case, by_cell):
    """The template path of a case and the value of each of its sizing names."""
    from gamutcells import primitives

    if case.kind not in primitives.KINDS:
        raise SchematicError(f"{case.kind} {case.name}: no schematic for a {case.kind} case")
    try:
        template, values = primitives.KINDS[case.kind].schematic(case, by_cell)
    except case_files.CaseError as error:
        raise SchematicError(str(error)) from error
    return XSCHEM_DIR / template, values


def _text(value):
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


# ------------------------------------------------------------------ case copy
def write_case(template, values, out_sch):
    """Copy template to out_sch without unused branches, and with every sizing name replaced by its value."""
    template, out_sch = Path(template), Path(out_sch)
    if not template.is_file():
        raise SchematicError(f"schematic {template} does not exist")
    problems = []

    def attribute(instance, match):
        key, word = match.group(1), match.group(2)
        if NUMBER.fullmatch(word):
            return match.group(0)
        if word in values:
            if values[word] is None:
                problems.append(f"{word} ({key} of {instance}) has no value")
                return match.group(0)
            return f"{key}={_text(values[word])}"
        if word in NAMES:
            problems.append(f"{word} ({key} of {instance}) has no value")
        elif not (key == "cell" and word.startswith("gc_")):
            problems.append(f"{key}={word} of {instance} is not a sizing name, so it cannot be resolved")
        return match.group(0)

    def instance(match):
        properties = match.group(3)
        name = re.search(r"(?<![\w@])name=(\S+)", properties)
        label = name.group(1) if name else match.group(1)
        properties = ATTRIBUTE.sub(lambda found: attribute(label, found), properties)
        return f"C {{{match.group(1)}}} {match.group(2)} {{{properties}}}"

    text = INSTANCE.sub(instance, _drop_branches(template.read_text(), values, problems))
    if problems:
        raise SchematicError(f"{template.name} for {out_sch.stem}: " + "; ".join(problems))
    out_sch.parent.mkdir(parents=True, exist_ok=True)
    out_sch.write_text(text)
    return out_sch


def _drop_branches(text, values, problems):
    """The schematic text without the instances and wires of branches the case does not use."""
    used = values.get(BRANCHES)
    tags = []
    for found in OBJECT.finditer(text):
        tag = BRANCH.search(found.group(1))
        if tag:
            tags.append(tag.group(1))
    if not tags:
        return text
    garbled = sorted({tag for tag in tags if not tag.isdigit()})
    if garbled:
        problems.append(f"branch={garbled[0]} is not a branch number")
        return text
    drawn = max(int(tag) for tag in tags)
    if isinstance(used, bool) or not isinstance(used, int) or not 1 <= used <= drawn:
        problems.append(f"the schematic draws {drawn} branches, so {BRANCHES} must be a whole number "
                        f"from 1 to {drawn}, not {used!r}")
        return text

    def keep(match):
        tag = BRANCH.search(match.group(1))
        return match.group(0) if tag is None or int(tag.group(1)) <= used else ""

    return OBJECT.sub(keep, text)


# ------------------------------------------------------------------ xschem
def _xschemrc():
    try:
        rcfile = tech.xschemrc()
    except RuntimeError as error:
        raise SchematicError(str(error)) from error
    if not rcfile.is_file():
        raise SchematicError(f"the PDK's xschemrc is not at {rcfile}; set PDK_ROOT")
    return rcfile


def _relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return os.path.relpath(path, ROOT)


def run_xschem(sch, out_dir, lvs=True):
    """Netlist sch into out_dir and return the netlist's path and text."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise SchematicError("xschem is not on PATH")
    sch, out_dir = Path(sch).resolve(), Path(out_dir).resolve()
    if not sch.is_file():
        raise SchematicError(f"schematic {sch} does not exist")

    # Without ~/.xschem some runs exit 1 and write nothing. The undo buffer is
    # kept in memory because runs started within one second share its folder.
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    spice = out_dir / f"{sch.stem}.spice"
    spice.unlink(missing_ok=True)
    settings = f"set lvs_netlist {int(lvs)}; set netlist_dir {{{out_dir}}}; set undo_type memory"
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(_xschemrc()), "--tcl", settings, str(sch)]

    # Symbols of the project resolve against the working folder.
    try:
        done = subprocess.run(command, cwd=XSCHEM_DIR, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired as error:
        raise SchematicError(f"xschem did not finish netlisting {sch.name}") from error
    log = (done.stdout + done.stderr).strip()
    absent = re.findall(r"(?m)^\*\s+(\S+) - +(\S+) +IS MISSING", spice.read_text() if spice.is_file() else "")
    if absent:
        raise SchematicError(f"xschem on {sch.name} found no symbol {absent[0][1]} (instance {absent[0][0]})")
    if done.returncode != 0:
        raise SchematicError(f"xschem exited {done.returncode} on {sch.name}:\n{log[-2000:]}")
    missing = re.findall(r"(?im)^.*(?:symbol .*not found|cannot open|can not open).*$", log)
    if missing:
        raise SchematicError(f"xschem on {sch.name}: " + "; ".join(missing[:3]))
    if not spice.is_file():
        raise SchematicError(f"xschem wrote no netlist for {sch.name}:\n{log[-2000:]}")

    # The schematic's absolute path differs between clones.
    text = re.sub(r"(?m)^\*\* sch_path: .*$", lambda _: f"** sch_path: {_relative(sch)}", spice.read_text())
    return spice, text


def netlist(sch, out_dir, template=None, description=None, command=COMMAND):
    """Write the LVS netlist of a case schematic and return its path."""
    spice, text = run_xschem(sch, out_dir, lvs=True)
    if description:
        text = f"* drawn: {description}\n{text}"
    if template is not None:
        text = f"* generated from {_relative(template)} by {command}, do not edit\n{text}"
    cell = Path(sch).stem
    if not re.search(rf"(?m)^\.subckt {re.escape(cell)}\s", text):
        raise SchematicError(f"xschem wrote no .subckt {cell} in {spice}")
    expressions = re.findall(r"(?m)^[xXmM]\S* .*['{].*$", text)
    if expressions:
        raise SchematicError(f"{spice} holds expressions, not plain numbers: {expressions[0]}")
    spice.write_text(text)
    return spice


def bench_parameters(text, case_file):
    """The .csparam lines that give a deck the ratios of each case cell it instantiates."""
    from gamutcells import primitives

    by_cell = {case.cell: case for case in case_files.load(case_file)}
    used = sorted(set(re.findall(r"(?mi)^x\S*\s.*\s(gc_\w+)\s*$", text)))
    if not used:
        raise SchematicError("the bench instantiates no gc_ cell, so no case gives its ratios")
    lines = []
    for cell in used:
        case = by_cell.get(cell)
        if case is None and cell.split("_")[1] not in primitives.KINDS:
            # a block cell such as gc_integrator_amp has no case and checks against no ratio
            continue
        if case is None:
            raise SchematicError(f"the bench instantiates {cell}, which no case of {case_file} builds")
        params = getattr(primitives.KINDS[case.kind], "bench_params", lambda _: {})(case)
        if params:
            lines.append(f"* ratios of {cell} from {_relative(case_file)}")
            lines += [f".csparam {name} = {_text(value)}" for name, value in params.items()]
    return lines


def bench_deck(sch, deck, case_file):
    """Write a testbench schematic as an ngspice deck headed by the command that wrote it.

    The ratios that the bench checks against are written from the case file
    as .csparam vectors, which the deck's control block reads by name.
    """
    deck = Path(deck)
    with tempfile.TemporaryDirectory() as folder:
        _, text = run_xschem(sch, folder, lvs=False)
    lines = text.splitlines()
    where = next((index + 1 for index, line in enumerate(lines) if line.startswith("** sch_path:")), 0)
    lines[where:where] = bench_parameters(text, case_file)
    command = (f"python3 -m gamutcells.schematic --bench {_relative(sch)} {_relative(deck)} "
               f"--cases {_relative(case_file)}")
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"* generated from {_relative(sch)} by {command}, do not edit\n" + "\n".join(lines) + "\n")
    return deck


# ------------------------------------------------------------------ cases
def write_netlists(cases, netlist_dir, copy_dir, command=COMMAND):
    """Write netlist_dir/<cell>.spice for every case, from copies in copy_dir; command heads each."""
    by_cell = {case.cell: case for case in cases}
    written = []
    wrappers = [case for case in cases if _wraps(case)]
    for case in cases:
        if case in wrappers:
            continue
        template, values = case_template(case, by_cell)
        copy = write_case(template, values, Path(copy_dir) / f"{case.cell}.sch")
        written.append(netlist(copy, netlist_dir, template, description_of(case), command))
    for case in wrappers:
        written.append(write_wrapper(case, netlist_dir, copy_dir, command))
    return written


def description_of(case):
    """The primitive's own sentence on how the case is drawn, if it has one."""
    from gamutcells import primitives

    describe = getattr(primitives.KINDS.get(case.kind), "describe", None)
    return describe(case) if describe else None


# ------------------------------------------------------------------ wrappers
def _wraps(case):
    from gamutcells import primitives

    return hasattr(primitives.KINDS.get(case.kind), "wrapper")


def subckt_pins(spice, cell):
    """(name, direction) of every pin of cell's .subckt line, directions from its PININFO."""
    spice = Path(spice)
    if not spice.is_file():
        raise SchematicError(f"no netlist {spice} of {cell}")
    text = spice.read_text()
    line = re.search(rf"(?m)^\.subckt {re.escape(cell)}((?:[ \t]+\S+)*)[ \t]*$", text)
    if line is None:
        raise SchematicError(f"{spice} holds no .subckt {cell} line")
    names = [name for name in line.group(1).split() if "=" not in name]
    info = re.search(r"(?m)^\*\.PININFO (.*)$", text)
    kinds = dict(item.rsplit(":", 1) for item in info.group(1).split()) if info else {}
    unknown = [f"{name}:{kind}" for name, kind in kinds.items() if kind not in ("I", "O", "B")]
    if unknown:
        raise SchematicError(f"{spice}: PININFO {unknown[0]} is no direction I, O or B")
    if not names:
        raise SchematicError(f"{spice}: .subckt {cell} has no pins")
    return [(name, kinds.get(name, "B")) for name in names]


def write_wrapper(case, netlist_dir, copy_dir, command=COMMAND):
    """Netlist a case that wraps another cell, from the pins of that cell's netlist."""
    from gamutcells import primitives

    module = primitives.KINDS[case.kind]
    pins = subckt_pins(Path(netlist_dir) / f"{case.enclose}.spice", case.enclose)
    try:
        sch = module.wrapper(case, pins, copy_dir)
    except case_files.CaseError as error:
        raise SchematicError(str(error)) from error
    return netlist(sch, netlist_dir, module.__file__, description_of(case), command)


def build_netlists(cases, build_dir):
    """Write build_dir/netlist/<cell>.spice for every case."""
    return write_netlists(cases, Path(build_dir) / "netlist", Path(build_dir) / "schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gamutcells.schematic",
                                     description="Write the LVS netlists of the size cases, or a bench deck.")
    parser.add_argument("casefile", nargs="?", help="case file, for example tests/cases/primitives.toml")
    parser.add_argument("outdir", nargs="?", help="folder of the netlists, for example build/netlist")
    parser.add_argument("--bench", nargs=2, metavar=("TESTBENCH", "DECK"),
                        help="write the ngspice deck of a testbench schematic instead")
    parser.add_argument("--cases", help="with --bench, the case file that gives the bench cell's ratios")
    args = parser.parse_args(argv)

    try:
        if args.bench:
            if not args.cases:
                parser.error("--bench needs --cases, the case file of the bench's cell")
            print(bench_deck(*args.bench, args.cases))
        elif args.casefile and args.outdir:
            outdir = Path(args.outdir)
            for path in write_netlists(case_files.load(args.casefile), outdir, outdir.parent / "schematic"):
                print(path)
        else:
            parser.error("give CASEFILE and OUTDIR, or --bench TESTBENCH DECK")
    except (SchematicError, case_files.CaseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
