# ----------------------------------------------------------------------------
# spice.py : ngspice runs on the kit's corners
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gamutcells import tech

WORKERS   = 2
TIMEOUT_S = 600

# In HSPICE mode the kit reads W with nf as BSIM does and as the sign-off runs it.
HSPICE_MODE = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# A figure is a whole line, name = value, where ngspice may follow a measured
# value with its own at=, from=, to= or trig= fields.
FIGURE  = re.compile(r"^([A-Za-z_][\w.()\[\]@#-]*)\s*=\s*(\S+)(?:\s+\w+=\s*\S+)*\s*$")
SECTION = re.compile(r"^section\s+(\w+)\s*$")
# A line that begins with error is a fault unless it is a figure such as error1.
FAULT   = re.compile(r"^[ \t]*error(?!\w*\s*=)|error:|failed|singular|too small|could not|no such|not available"
                     r"|no convergence|unknown subckt", re.MULTILINE | re.IGNORECASE)


class RunError(RuntimeError):
    """A deck that could not be simulated or read back; never a pass."""


# ------------------------------------------------------------------ corners
# Note that the kit's sf section gives the thick-oxide devices a faster nfet and
# a slower pfet than tt, against the library's own header, and fs the reverse.
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    celsius: float
    capacitors: str = "nominal"


CORNERS = {corner.name: corner for corner in (
    #      name         process  vdd  temp  MiM and resistors
    Corner("tt",        "tt",    3.3,   27),
    Corner("slow",      "ss",    3.0,   85, "high"),
    Corner("fast",      "ff",    3.6,  -40, "low"),
    Corner("slow_cold", "ss",    3.0,  -40, "high"),
    Corner("fast_hot",  "ff",    3.0,   85, "low"),
    Corner("sf",        "sf",    3.3,   27),
    Corner("fs",        "fs",    3.3,   27),
)}
PASSIVES = {"nominal": "typ", "high": "high", "low": "low"}

# cap_mim_m3_1 area capacitance at cap high and low against 2.0 fF/um2 nominal
MIM_SCALES = {"nominal": 1.0, "high": 2.23 / 2.0, "low": 1.78 / 2.0}


def mim_scale(corner):
    """Area capacitance of the corner over nominal, for a MiM drawn as an ideal capacitor."""
    if corner.capacitors not in MIM_SCALES:
        raise RunError(f"no MiM scale for capacitors {corner.capacitors} at corner {corner.name}")
    return MIM_SCALES[corner.capacitors]


# ------------------------------------------------------------------ models
def library():
    """The kit's combined model library; a missing PDK_ROOT, kit or file fails."""
    try:
        kit = tech.pdk_root()
    except RuntimeError as error:
        raise RunError(str(error)) from error
    path = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RunError(f"no model library at {path}")
    return path


def models(process):
    return f".lib {library()} {process}"


def kit_models(corner):
    """The kit's model section of the corner with its resistor and MiM corner, as whole paths."""
    process, capacitors = CORNERS[corner].process, CORNERS[corner].capacitors
    folder = library().parent

    def section(path, name):
        found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
        if found is None:
            raise RunError(f"{path} has no section {name}")
        for line in found[1].split("\n"):
            words = line.split()
            if line.startswith(".include"):
                yield f".include {path.parent / words[1].strip(chr(34))}"
            elif line.startswith(".lib "):
                yield from section(path.parent / words[1], words[2])
            else:
                yield line

    text = "\n".join(section(folder / "sky130.lib.spice", process))
    passive = PASSIVES[capacitors]
    if passive != "typ":
        if "cap_nom" not in text:
            raise RunError(f"section {process} of the kit names no MiM corner to replace")
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return text


# ------------------------------------------------------------------ logs
def judge(log, where="in the log"):
    """A log that reports a fault fails, naming the first line that does."""
    fault = FAULT.search(log)
    if fault:
        line = log[log.rfind("\n", 0, fault.start()) + 1:].split("\n", 1)[0].strip()
        raise RunError(f"ngspice reported a fault {where}: {line}")


def figures(log, names=None, where="in the log"):
    """The printed figures of a log, keyed section:name after a `section` line.

    Without names every figure is read. With names only those are read, and
    each of them must be printed.
    """
    judge(log, where)
    found, section = {}, ""
    for line in log.splitlines():
        marker = SECTION.match(line.strip())
        if marker:
            section = marker.group(1)
            continue
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        key = f"{section}:{name}" if section else name
        if names is not None and key not in names:
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise RunError(f"{key} = {text} is not a number {where}") from error
        if not math.isfinite(value):
            raise RunError(f"{key} = {text} is not finite {where}")
        if key in found:
            raise RunError(f"{key} is printed twice {where}")
        found[key] = value
    if names is not None:
        missing = [name for name in names if name not in found]
        if missing:
            raise RunError(f"the run {where} printed no {', '.join(missing)}")
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"the run printed no {', '.join(missing)}")
    return [found[name] for name in names]


# ------------------------------------------------------------------ runs
def run(deck, folder, name="deck", hsa=False, timeout=TIMEOUT_S, where=None):
    """Run one deck in its own folder on one thread; returns the judged log."""
    folder = Path(folder)
    where = where or f"on {folder / name}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + (HSPICE_MODE if hsa else ""))
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError as error:
        raise RunError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise RunError(f"ngspice did not finish {where} in {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RunError(f"ngspice failed {where} (exit {done.returncode}), see {folder / name}.log")
    judge(log, where)
    return log


def simulate(deck, folder, name="deck", names=None, hsa=False, timeout=TIMEOUT_S):
    """Run one deck and return its printed figures, only the named ones if names are given."""
    where = f"on {Path(folder) / name}.sp"
    return figures(run(deck, folder, name, hsa, timeout, where), names, where)


def each(job, items, workers=WORKERS):
    """job(item) for every item on a fixed count of threads; the results in order."""
    if workers < 1:
        raise RunError(f"{workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, items))
