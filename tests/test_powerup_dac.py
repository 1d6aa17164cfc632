# ----------------------------------------------------------------------------
# test_powerup_dac.py : power-up and filter rest of the drawn DAC netlists
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from gamutcells.blocks.integrator import runs_transient

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
TOPS    = ["gc_integrator_dac", "gc_integrator_amp"]
BAND    = 1.0
HOT     = ["slow", "fast_hot"]

# devices of the kit come from its library, not from netlist/
KIT_CELLS = "sky130_fd_pr__"

SUBCKT = re.compile(r"^\.subckt (\S+).*?^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)


# ------------------------------------------------------------------ decks
def subcircuits(folder=NETLIST):
    found = {}
    for path in sorted(folder.glob("*.spice")):
        for match in SUBCKT.finditer(path.read_text()):
            found[match.group(1)] = match.group(0)
    return found


def cells(tops=TOPS, found=None):
    """The top cells and every cell below them, each once, lowest first."""
    found = subcircuits() if found is None else found
    ordered, seen = [], set()

    def add(name):
        if name in seen:
            return
        if name not in found:
            raise KeyError(f"no netlist of {name} in {NETLIST}")
        seen.add(name)
        for line in found[name].splitlines():
            if line[:1].lower() != "x":
                continue
            cell = [word for word in line.split() if "=" not in word][-1]
            if not cell.startswith(KIT_CELLS):
                add(cell)
        ordered.append(found[name])

    for top in tops:
        add(top)
    return "\n".join(ordered)


def bench_deck(bench, corner, netlists):
    """The committed bench after the corner's header, its vdd and the cells."""
    vdd = runs_transient.CORNERS[corner].vdd
    title, *rest = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    lines = runs_transient.header(f"{bench} bench on the DAC netlists", corner, options=".option reltol=1e-4")
    return "\n".join([title, *lines, f".param vdd={vdd:g}", netlists, *rest, ""])


def run_all(tmp_path, bench, corners, names):
    netlists = cells()

    def job(corner):
        folder = tmp_path / f"{bench}_{corner}"
        return runs_transient.simulate(folder, bench, bench_deck(bench, corner, netlists), names)

    return runs_transient.each_corner(job, corners)


# ------------------------------------------------------------------ deck
def test_cells_hold_every_part_once():
    text = cells()
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert len(names) == len(set(names))
    assert names[-1] == TOPS[-1] and TOPS[0] in names
    assert names.index("gc_mim_filters") < names.index("gc_integrator_dac")
    assert "gc_switch_filter_sink" in names and "gc_mim_filters" in names


def test_missing_part_netlist_fails():
    found = subcircuits()
    del found["gc_mim_filters"]
    with pytest.raises(KeyError, match="gc_mim_filters"):
        cells(found=found)


# ------------------------------------------------------------------ figures
@pytest.fixture(scope="module")
def powerup(tmp_path_factory):
    return run_all(tmp_path_factory.mktemp("powerup"), "powerup", list(runs_transient.CORNERS),
                   ["idac_error_pct", "idac_step_pct", "idac_settle_us"])


@pytest.mark.parametrize("corner", list(runs_transient.CORNERS))
def test_idac_within_band_after_the_least_clear(powerup, corner):
    found = powerup[corner]
    assert found["idac_error_pct"] < BAND, found
    assert found["idac_settle_us"] > 0, found


@pytest.mark.parametrize("corner", HOT)
def test_filter_nodes_rest_on_their_lines_when_hot(tmp_path, corner):
    found = run_all(tmp_path, "filter_rest", [corner], ["rest_error_pct", "filter_offset_mv"])[corner]
    assert found["rest_error_pct"] < BAND, found


# ------------------------------------------------------------------ edge rule
def edged_deck(bench_text, fall, rise):
    """The power-up deck with CLR falling over fall and CLRB rising over rise, in seconds."""
    lines = bench_text.splitlines()
    clr = next(index for index, line in enumerate(lines) if line.startswith("Vclr "))
    clrb = next(index for index, line in enumerate(lines) if line.startswith("Vclrb "))
    lines[clr] = f"Vclr CLR GND dc 0 pwl(0 0 10u {{vdd}} {fall[0]:g} {{vdd}} {fall[1]:g} 0)"
    lines[clrb] = f"Vclrb CLRB GND dc {{vdd}} pwl(0 0 {rise[0]:g} 0 {rise[1]:g} {{vdd}})"
    return "\n".join(lines)


# CLRB must rise within 1 ns after CLR falls, both edges within 10 ns
@pytest.mark.parametrize("corner, fall, rise, least", [
    ("fast",      (41.25e-6, 41.26e-6),   (41.25e-6, 41.26e-6),   0.0),
    ("fast",      (41.25e-6, 41.26e-6),   (41.251e-6, 41.261e-6), 0.0),
    ("fast",      (41.25e-6, 41.251e-6),  (41.251e-6, 41.252e-6), 0.0),
    ("slow_cold", (41.25e-6, 41.251e-6),  (41.251e-6, 41.252e-6), 0.0),
    ("fast",      (41.251e-6, 41.252e-6), (41.25e-6, 41.251e-6),  BAND),
    ("fast",      (41.255e-6, 41.265e-6), (41.25e-6, 41.26e-6),   BAND),
    ("fast",      (41.25e-6, 41.75e-6),   (41.25e-6, 41.75e-6),   BAND),
])
def test_clear_edges_outside_the_rule_step_idac(tmp_path, corner, fall, rise, least):
    deck = bench_deck("powerup", corner, cells())
    found = runs_transient.simulate(tmp_path, "powerup", edged_deck(deck, fall, rise), ["idac_step_pct"])
    if least:
        assert abs(found["idac_step_pct"]) > least, found
    else:
        assert abs(found["idac_step_pct"]) < BAND, found


def test_edged_deck_moves_both_clear_lines():
    deck = bench_deck("powerup", "tt", "")
    moved = edged_deck(deck, (1e-6, 2e-6), (3e-6, 4e-6))
    assert "Vclr CLR GND dc 0 pwl(0 0 10u {vdd} 1e-06 {vdd} 2e-06 0)" in moved
    assert "Vclrb CLRB GND dc {vdd} pwl(0 0 3e-06 0 4e-06 {vdd})" in moved
    with pytest.raises(StopIteration):
        edged_deck("* no clear lines", (1e-6, 2e-6), (3e-6, 4e-6))
