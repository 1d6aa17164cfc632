# ======================================================================
# b1_attempts.py   loop bench on the whole schematic, fixes of B1
# ======================================================================
# Runs benches/loop.sp on variants of the committed schematic netlists at
# tt, slow and fast, one ngspice thread a run, in the kit's HSPICE mode
# (ngbehavior=hsa, as the sign-off runs it), from the project's root:
#     python3 doc/review/b1_attempts.py
# ONLY="A1,D2" runs some of them. D1 holds the bias lines ideal, D2 also makes
# every switch of the block ideal, and D3 is the drawn block without its line
# capacitors, with the preset of OUT alone. S1 to S3 run the drawn block at tt
# with RSTEB 0.1 ns early, 0.1 ns late and 0.5 ns late.
import os
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gamutcells.blocks.integrator.runs_transient import CORNERS as KIT_CORNERS
from gamutcells.blocks.integrator.runs_transient import LOOP_FIGURES, RunError, block_deck, simulate

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {name: KIT_CORNERS[name] for name in ("tt", "slow", "fast")}
WORKERS = int(os.environ.get("WORKERS", "6"))


# ---------------------------------------------------------------- netlist edits
def drop_fix(netlists):
    """The block as it stood before B1 was fixed: no line capacitors, no OUT preset."""
    edit(netlists, "gc_integrator_amp", lambda text: re.sub(r"(?m)^xlines .*\n", "", text))
    edit(netlists, "gc_integrator", lambda text: re.sub(r"(?m)^xpre_\w+ .*\n", "", text))


def line_caps(netlists, farads):
    edit(netlists, "gc_integrator_amp",
         lambda text: text.replace(".ends", f"cpvb PVB VDD {farads}\ncvcasn VCASN VSS {farads}\n.ends"))


def widen(netlists, cell, width):
    def change(text):
        text = re.sub(r"(?m)^(XM[NP] .* W=)[0-9.]+", lambda m: m.group(1) + f"{width:g}", text)
        return re.sub(r"(?m)^(XM[NP]D[AB] .* W=)[0-9.]+", lambda m: m.group(1) + f"{width / 2:g}", text)
    edit(netlists, cell, change)


def stronger_diodes(netlists):
    """Twice the current and width in the VCASN diode and in pbias's wide-swing bias device."""
    for cell in ("gc_mirror_pbias", "gc_mirror_nbias"):
        edit(netlists, cell, lambda text: re.sub(r"(?m)^(XM[CO]3 .*) m=2$", r"\1 m=4", text))
    edit(netlists, "gc_mirror_pbias", lambda text: re.sub(r"(?m)^(XMB .* W=)0\.42 ", r"\g<1>0.84 ", text))
    edit(netlists, "gc_switch_vcasn", lambda text: re.sub(
        r"(?m)^(XMS .* W=)([0-9.]+)", lambda m: m.group(1) + f"{2 * float(m.group(2)):g}", text))


def ideal_lines(netlists):
    edit(netlists, "gc_integrator_amp", lambda text: text.replace(
        ".ends", "cpvb PVB VDD 1u\ncvcasn VCASN VSS 1u\ncpin PIN VDD 1u\n.ends"))


def ideal_switches(netlists):
    """Every switch of the block an ideal conductance of 10 mS, closed while its gate is high."""
    def change(text):
        text = re.sub(r"(?m)^(x\w+ \S+ \S+ \S+ \S+ .*) gc_switch_g_out$", r"\1 ideal_n", text)
        return re.sub(r"(?m)^(x\w+ .*) gc_switch_\w+$", r"\1 ideal_tg", text)
    edit(netlists, "gc_integrator", change)
    (netlists / "ideal.spice").write_text(
        ".subckt ideal_tg A B CLK CLKB VDD VSS\nBsw A B I = V(A,B) * (V(CLK) > 1.5 ? 1e-2 : 1e-12)\n.ends\n"
        ".subckt ideal_n A B CLK CLKB BODY\nBsw A B I = V(A,B) * (V(CLK) > 1.5 ? 1e-2 : 1e-12)\n.ends\n")


def edit(netlists, cell, change):
    path = netlists / f"{cell}.spice"
    before = path.read_text()
    after = change(before)
    if after == before:
        sys.exit(f"b1_attempts: the edit of {cell} changed nothing")
    path.write_text(after)


ATTEMPTS = {
    "before":     lambda n: drop_fix(n),
    "A1":         lambda n: (drop_fix(n), line_caps(n, "2p")),
    "A2":         lambda n: (drop_fix(n), line_caps(n, "2p"), widen(n, "gc_switch_caux_plate", 12)),
    "A3":         lambda n: (drop_fix(n), stronger_diodes(n)),
    "A4":         lambda n: (drop_fix(n), line_caps(n, "5p"), widen(n, "gc_switch_caux_plate", 12)),
    "A5 (drawn)": lambda n: None,
    "D1":         lambda n: (drop_fix(n), ideal_lines(n)),
    "D2":         lambda n: (drop_fix(n), ideal_lines(n), ideal_switches(n)),
    "D3":         lambda n: edit(n, "gc_integrator_amp", lambda text: re.sub(r"(?m)^xlines .*\n", "", text)),
}
# RSTEB early (a lead) or late (a lag) against RSTE, in ns, on the drawn block
SKEWS = {"S1": 0.1, "S2": -0.1, "S3": -0.5}
ONLY = os.environ.get("ONLY", "").split(",") if os.environ.get("ONLY") else list(ATTEMPTS) + list(SKEWS)


# ---------------------------------------------------------------- runs
def skewed(bench, lead):
    """The bench with both edges of RSTEB moved lead ns earlier."""
    old = "Vrsteb2 rsteb_held GND pulse(0 {-vdd} {lead + (clrs + 1) * period + 1n}"
    if old not in bench:
        sys.exit("b1_attempts: the bench has no RSTEB pulse to move")
    return bench.replace(old, old.replace("+ 1n}", f"+ {1 - lead:g}n}}"))


def run(job):
    name, corner, netlists = job
    bench = (ROOT / "benches" / "loop.sp").read_text()
    if name in SKEWS:
        bench = skewed(bench, SKEWS[name])
    deck = block_deck(corner, sorted(netlists.glob("*.spice")), bench)
    with tempfile.TemporaryDirectory() as folder:
        try:
            return name, corner, simulate(folder, "loop", deck, LOOP_FIGURES, hsa=True)
        except RunError as error:
            return name, corner, str(error).split(": ", 1)[-1]


def main():
    with tempfile.TemporaryDirectory() as scratch:
        jobs = []
        for name, change in ATTEMPTS.items():
            if name not in ONLY:
                continue
            netlists = Path(scratch) / re.sub(r"\W", "_", name)
            shutil.copytree(ROOT / "netlist", netlists)
            change(netlists)
            jobs += [(name, corner, netlists) for corner in CORNERS]
        for name in SKEWS:
            if name in ONLY:
                netlists = Path(scratch) / name
                shutil.copytree(ROOT / "netlist", netlists)
                jobs.append((name, "tt", netlists))
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(run, jobs))
    print(f"{'attempt':12} {'corner':6} {'dc_gain':>8} {'loss_pct':>9} {'in_step_mv':>11} {'idd_ua':>7}")
    for name, corner, found in results:
        if isinstance(found, str):
            print(f"{name:12} {corner:6} no figure ({found})")
            continue
        print(f"{name:12} {corner:6} {found['dc_gain']:8.0f} {found['loss_pct']:9.2f} {found['in_step_mv']:11.3f} "
              f"{found['idd_ua']:7.2f}")


if __name__ == "__main__":
    main()
