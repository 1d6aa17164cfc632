# ----------------------------------------------------------------------------
# test_guard.py : guard spacing, its least value and its refusals
# ----------------------------------------------------------------------------
import subprocess
import sys

import klayout.db as db
import pytest

from gamutcells import build as builder
from gamutcells import cases, layout, tech
from gamutcells.primitives import guard

P_PAIR = """kit = "sky130A"
[[pair]]
name     = "p"
type     = "p"
finger_w = 2.0
l        = 1.0
fingers  = 4
first    = "B"
"""

N_SWITCH = """kit = "sky130A"
[[switch]]
name = "n"
type = "n"
w    = 2.0
l    = 0.5
"""


def guarded(tmp_path, cell, text, **keys):
    """A case file of one enclosed cell and its guard d, with keys as written."""
    lines = [f'name    = "d"', f'enclose = "{cell}"'] + [f"{key} = {value}" for key, value in keys.items()]
    path = tmp_path / "cases.toml"
    path.write_text(text + "[[guard]]\n" + "\n".join(lines) + "\n")
    return path


def guard_case(path):
    return next(case for case in cases.load(path) if case.kind == "guard")


# ------------------------------------------------------------------ least spacing
@pytest.mark.parametrize("text, cell, keys, least", [
    (P_PAIR,   "gc_pair_p", {"deep_nwell": "true"}, 1400),
    (P_PAIR,   "gc_pair_p", {"ring": '"n"'},        1730),
    (P_PAIR,   "gc_pair_p", {"ring": '"p"'},        500),
    (N_SWITCH, "gc_switch_n", {"deep_nwell": "true"}, 500),
    (N_SWITCH, "gc_switch_n", {"ring": '"n"'},        500),
])
def test_least_spacing_of_each_ring(tmp_path, text, cell, keys, least):
    case = guard_case(guarded(tmp_path, cell, text, **keys))
    assert guard.least_spacing(case) == least
    assert case.spacing is None and case.drawn_spacing == least / 1000


@pytest.mark.parametrize("order", [1, -1])
def test_least_spacing_takes_the_greatest_rule_in_either_order(tmp_path, monkeypatch, order):
    case = guard_case(guarded(tmp_path, "gc_pair_p", P_PAIR, deep_nwell="true"))
    rules = [("nwell", "nwell", 2000, "nwell.8"), ("nwell", "nwell", 2600, "wider")]
    monkeypatch.setattr(guard, "RULES", rules[::order])
    assert guard.least_spacing(case) == 2000


def test_least_spacing_rounds_up_to_the_grid(tmp_path, monkeypatch):
    case = guard_case(guarded(tmp_path, "gc_pair_p", P_PAIR, deep_nwell="true"))
    monkeypatch.setattr(guard, "RULES", [("nwell", "nwell", 2001, "nwell.8")])
    assert guard.least_spacing(case) == 1405


def test_mim_array_takes_the_guard_least(case_list):
    case = next(case for case in case_list if case.cell == "gc_guard_p_mim_1x8")
    assert guard.cell_edges(case) == {}
    assert guard.least_spacing(case) == guard.LEAST_SPACING


# ------------------------------------------------------------------ set spacing
@pytest.mark.parametrize("spacing, passed", [(0.495, False), (0.5, True)])
def test_spacing_under_the_guard_least_fails(tmp_path, spacing, passed):
    path = guarded(tmp_path, "gc_switch_n", N_SWITCH, spacing=spacing)
    if passed:
        assert guard_case(path).spacing == 0.5
    else:
        with pytest.raises(cases.CaseError, match="guard d, key spacing: 0.495 um is below the 0.5 um least"):
            cases.load(path)


def test_spacing_that_is_no_number_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="guard d, key spacing: must be a number, not 'wide'"):
        cases.load(guarded(tmp_path, "gc_switch_n", N_SWITCH, spacing='"wide"'))


def test_spacing_just_under_the_least_for_a_p_pair_fails(tmp_path):
    path = guarded(tmp_path, "gc_pair_p", P_PAIR, deep_nwell="true", spacing=1.395)
    with pytest.raises(cases.CaseError, match=r"guard d, key spacing: 1.395 um leaves 1.995 um between the n-well "
                                              r"of gc_pair_p and the ring's n-well, under the 2 um of nwell.8"):
        builder.build(path, tmp_path / "build")


def test_n_ring_just_under_the_least_for_a_p_pair_fails(tmp_path):
    path = guarded(tmp_path, "gc_pair_p", P_PAIR, ring='"n"', spacing=1.725)
    with pytest.raises(cases.CaseError, match=r"guard d, key spacing: 1.725 um leaves 1.995 um .* nwell.8"):
        builder.build(path, tmp_path / "build")


def test_description_states_the_spacing_drawn(tmp_path):
    default = guard_case(guarded(tmp_path, "gc_pair_p", P_PAIR, deep_nwell="true"))
    assert guard.describe(default).endswith("inside a p+ ring (RING) 1.4 um from it.")
    wide = guard_case(guarded(tmp_path, "gc_pair_p", P_PAIR, deep_nwell="true", spacing=2.25))
    assert guard.describe(wide).endswith("inside a p+ ring (RING) 2.25 um from it.")


# ------------------------------------------------------------------ rules on drawn shapes
def drawn_guard(boxes, enclosed=tech.NWELL, ring=tech.NWELL):
    """A guard case and canvases: an enclosed cell of boxes, and a deep n-well ring's layer 2 um out."""
    case = guard.Case(name="t", enclose="gc_inner", deep_nwell=True, spacing=1.4)
    canvas = layout.Canvas(case.cell)
    inner = layout.Canvas("gc_inner")
    for box in boxes:
        inner.box(enclosed, *box)
    for name in case.ring_cells:
        canvas.child(name)
    ring_cell = canvas.layout.cell(f"{case.ring_cell}_nwell")
    hole = db.Box(-2000, -2000, 12000, 12000)
    ring_cell.shapes(canvas.layer(ring)).insert(db.Region(hole.enlarged(2000, 2000)) - db.Region(hole))
    return case, canvas, inner


@pytest.mark.parametrize("order", [1, -1])
def test_rule_check_names_the_nearest_gap_in_either_order(order):
    boxes = [(-50, 6000, 9000, 9000), (-100, 3000, 400, 4000)]
    case, canvas, inner = drawn_guard(boxes[::order])
    with pytest.raises(cases.CaseError, match="guard t, key spacing: 1.4 um leaves 1.9 um between the n-well"):
        guard._check_rules(case, canvas, inner)


def test_rule_check_passes_a_gap_of_exactly_the_rule():
    case, canvas, inner = drawn_guard([(0, 0, 10000, 10000)])
    guard._check_rules(case, canvas, inner)


def test_rule_check_refuses_touching_wells():
    case, canvas, inner = drawn_guard([(-2000, 0, 10000, 10000)])
    with pytest.raises(cases.CaseError, match="leaves no gap between the n-well"):
        guard._check_rules(case, canvas, inner)


@pytest.mark.parametrize("left, passed", [(-2005, False), (-2000, True)])
def test_rule_check_refuses_implants_that_overlap(left, passed):
    case, canvas, inner = drawn_guard([(left, 0, 10000, 10000)], enclosed=tech.PSDM, ring=tech.NSDM)
    if passed:
        guard._check_rules(case, canvas, inner)
    else:
        with pytest.raises(cases.CaseError, match="lays the ring's n\\+ implant over the p\\+ implant of gc_inner"):
            guard._check_rules(case, canvas, inner)


def edge_distances(path, cell):
    """Least distance in nm from the drawn cell's edge to each rule layer it has."""
    layout_ = db.Layout()
    layout_.read(str(path))
    top = layout_.cell(cell)
    edge = top.bbox()
    found = {}
    for name, region in guard._shapes(layout_, [top]).items():
        if not region.is_empty():
            box = region.bbox()
            found[name] = min(box.left - edge.left, edge.right - box.right, box.bottom - edge.bottom,
                              edge.top - box.top)
    return found


def test_cell_edges_hold_for_every_enclosed_cell(built, case_list):
    for case in case_list:
        if case.kind != "guard":
            continue
        drawn = edge_distances(built[case.enclose], case.enclose)
        assumed = guard.cell_edges(case)
        assert set(drawn) <= set(assumed), case.enclose
        for name, distance in drawn.items():
            assert distance >= assumed[name], (case.enclose, name)
        if "nwell" in drawn:
            assert drawn["nwell"] == assumed["nwell"], case.enclose


# ------------------------------------------------------------------ sign-off
SIGNOFF = """kind = "analog"
kit  = "sky130"
[library]
layout    = "build/gds/{{cell}}.gds"
schematic = "build/netlist/{{cell}}.spice"
cells     = ["{enclosed}", "{cell}"]
"""


def test_deep_nwell_guard_of_a_p_pair_at_its_least_spacing_is_clean(tmp_path):
    path = guarded(tmp_path, "gc_pair_p", P_PAIR, deep_nwell="true")
    assert "gc_guard_d" in builder.build(path, tmp_path / "build")
    netlists = subprocess.run([sys.executable, "-m", "gamutcells.schematic", str(path), str(tmp_path / "build" / "netlist")],
                              capture_output=True, text=True, timeout=300)
    assert netlists.returncode == 0, netlists.stderr
    spice = (tmp_path / "build" / "netlist" / "gc_guard_d.spice").read_text()
    assert "inside a p+ ring (RING) 1.4 um from it." in spice

    config = tmp_path / "guard.toml"
    config.write_text(SIGNOFF.format(enclosed="gc_pair_p", cell="gc_guard_d"))
    done = subprocess.run(["signoff", "run", config.name, "--only", "drc,lvs"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "PASS  drc          2 of 2 items passed" in output, output
    assert "PASS  lvs          2 of 2 items passed" in output, output
