# ----------------------------------------------------------------------------
# test_ring.py : guard-ring closure check
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gamutcells import tech
from gamutcells.checks import ring
from gamutcells.primitives import guard

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------ synthetic layouts in nm
RING_WIDTH = 600
HOLE       = db.Box(-1400, -1400, 3400, 3400)
DIFF       = db.Box(0, 0, 2000, 1000)
POLY       = db.Box(900, -300, 1100, 1800)


class Sketch:
    """A small top cell with transistor-like shapes and guard rings, written to GDS."""

    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(name)

    def box(self, spec, box):
        self.top.shapes(self.layout.layer(*spec)).insert(box)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layout.layer(*tech.LABELS[spec])).insert(db.Text(text, db.Trans(x, y)))

    def device(self, dx=0, dy=0, source="IN", gate=None):
        """Diffusion crossed by poly, the left source/drain on li1, the gate on li1 when named."""
        self.box(tech.DIFF, DIFF.moved(dx, dy))
        self.box(tech.POLY, POLY.moved(dx, dy))
        self.box(tech.LICON, db.Box(300, 400, 470, 570).moved(dx, dy))
        self.box(tech.LI1, db.Box(200, 300, 600, 700).moved(dx, dy))
        if source:
            self.label(tech.LI1, source, 400 + dx, 500 + dy)
        if gate:
            self.box(tech.LICON, db.Box(915, 1500, 1085, 1670).moved(dx, dy))
            self.box(tech.LI1, db.Box(850, 1450, 1150, 1720).moved(dx, dy))
            self.label(tech.LI1, gate, 1000 + dx, 1585 + dy)

    def ring_cell(self, name="gc_guard_ring_t", gap=0):
        """A tap band around HOLE, cut on its left side by a gap of the given width."""
        cell = self.layout.create_cell(name)
        band = db.Region(HOLE.enlarged(RING_WIDTH, RING_WIDTH)) - db.Region(HOLE)
        if gap:
            band -= db.Region(db.Box(HOLE.left - RING_WIDTH, 1000, HOLE.left, 1000 + gap))
        cell.shapes(self.layout.layer(*tech.TAP)).insert(band)
        return cell

    def place(self, cell, dx=0, dy=0):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def ringed(gap=0, name="gc_guard_ring_t"):
    sketch = Sketch()
    sketch.device(gate="G")
    sketch.place(sketch.ring_cell(name, gap))
    return sketch


def only(results):
    assert len(results) == 1
    return results[0]


# ------------------------------------------------------------------ closure
def test_closed_ring_passes(tmp_path):
    gds = ringed().write(tmp_path / "closed.gds")
    results = ring.check(gds, ["IN", "G"])
    assert [result.passed for result in results] == [True, True]
    assert results[0].rings == ["gc_guard_ring_t"]
    assert ring.main([str(gds), "IN", "G"]) == 0


def test_gap_of_one_dbu_fails(tmp_path):
    gds = ringed(gap=1).write(tmp_path / "gap.gds")
    result = only(ring.check(gds, ["IN"]))
    assert not result.passed
    assert "gc_guard_ring_t" in result.message and "is open" in result.message
    assert ring.main([str(gds), "IN"]) == 1


def test_closed_tap_in_another_cell_does_not_count(tmp_path):
    gds = ringed(name="gc_mirror_t").write(tmp_path / "tap_cell.gds")
    result = only(ring.check(gds, ["IN"]))
    assert not result.passed
    assert "no gc_guard_ring_* cell" in result.message


def test_ring_drawn_in_top_does_not_count(tmp_path):
    sketch = Sketch()
    sketch.device()
    band = db.Region(HOLE.enlarged(RING_WIDTH, RING_WIDTH)) - db.Region(HOLE)
    sketch.top.shapes(sketch.layout.layer(*tech.TAP)).insert(band)
    assert not only(ring.check(sketch.write(tmp_path / "top_tap.gds"), ["IN"])).passed


# ------------------------------------------------------------------ regions of the net
def test_diffusion_outside_ring_fails(tmp_path):
    sketch = ringed()
    sketch.box(tech.DIFF, db.Box(6000, 0, 7000, 1000))
    sketch.box(tech.LICON, db.Box(6400, 400, 6570, 570))
    sketch.box(tech.LI1, db.Box(200, 300, 6700, 700))
    result = only(ring.check(sketch.write(tmp_path / "outside.gds"), ["IN"]))
    assert not result.passed
    assert "1 of 2 substrate regions" in result.message
    assert "(6.000, 0.000; 7.000, 1.000)" in result.message


def test_channel_of_gate_on_net_counts(tmp_path):
    sketch = ringed()
    sketch.device(dx=6000, source=None, gate="G")
    sketch.box(tech.LI1, db.Box(850, 1450, 7150, 1720))
    result = only(ring.check(sketch.write(tmp_path / "gate.gds"), ["G"]))
    assert not result.passed
    assert "channel at (6.900, 0.000; 7.100, 1.000)" in result.message


@pytest.mark.parametrize("reach, passed", [(0, True), (1, False)])
def test_diffusion_at_hole_edge(tmp_path, reach, passed):
    sketch = ringed()
    sketch.box(tech.DIFF, db.Box(HOLE.left - reach, 0, 0, 1000))
    result = only(ring.check(sketch.write(tmp_path / "edge.gds"), ["IN"]))
    assert result.passed is passed


# The hole is an L, the upper right corner of the square hole being tap.
@pytest.mark.parametrize("right, passed", [(1900, True), (2500, False)])
def test_l_shaped_hole_is_followed_exactly(tmp_path, right, passed):
    sketch = Sketch()
    cell = sketch.layout.create_cell("gc_guard_ring_l")
    outer = db.Region(HOLE.enlarged(RING_WIDTH, RING_WIDTH))
    hole = db.Region(HOLE) - db.Region(db.Box(2000, 2000, HOLE.right, HOLE.top))
    cell.shapes(sketch.layout.layer(*tech.TAP)).insert(outer - hole)
    sketch.place(cell)
    sketch.box(tech.DIFF, db.Box(-1000, 2200, right, 2800))
    sketch.box(tech.LICON, db.Box(-900, 2400, -730, 2570))
    sketch.box(tech.LI1, db.Box(-960, 2340, -670, 2630))
    sketch.label(tech.LI1, "D", -815, 2485)
    assert only(ring.check(sketch.write(tmp_path / "l_hole.gds"), ["D"])).passed is passed


def test_tap_on_net_outside_ring_fails(tmp_path):
    sketch = ringed()
    sketch.box(tech.TAP, db.Box(6000, 0, 7000, 1000))
    sketch.box(tech.LICON, db.Box(6400, 400, 6570, 570))
    sketch.box(tech.LI1, db.Box(200, 300, 6700, 700))
    result = only(ring.check(sketch.write(tmp_path / "tap.gds"), ["IN"]))
    assert not result.passed
    assert "tap at (6.000, 0.000; 7.000, 1.000)" in result.message


# Decision: each substrate region must lie inside the hole of some closed guard ring, and the
# regions of one net may lie in different rings. Every junction is then guarded, and the metal
# between the rings may leave them. The result names the ring cells used.
def test_net_over_two_closed_rings_passes(tmp_path):
    sketch = Sketch()
    cell = sketch.ring_cell()
    sketch.device()
    sketch.device(dx=10000)
    sketch.box(tech.LI1, db.Box(200, 300, 10600, 700))
    sketch.place(cell)
    sketch.place(cell, 10000, 0)
    result = only(ring.check(sketch.write(tmp_path / "two.gds"), ["IN"]))
    assert result.passed
    assert result.regions == 2
    assert result.rings == ["gc_guard_ring_t"]


def test_net_over_two_rings_one_open_fails(tmp_path):
    sketch = Sketch()
    sketch.device()
    sketch.device(dx=10000)
    sketch.box(tech.LI1, db.Box(200, 300, 10600, 700))
    sketch.place(sketch.ring_cell())
    sketch.place(sketch.ring_cell("gc_guard_ring_u", gap=1), 10000, 0)
    result = only(ring.check(sketch.write(tmp_path / "two_open.gds"), ["IN"]))
    assert not result.passed
    assert "gc_guard_ring_u" in result.message and "(10.000, 0.000" in result.message


# Decision: every ring of a guard must be closed, even where a closed ring inside or around it
# still encloses the net, because a deep n-well guard needs both of its rings.
@pytest.mark.parametrize("outer_gap, inner_gap, passed", [(0, 0, True), (1, 0, False), (0, 1, False)])
def test_every_nested_ring_must_be_closed(tmp_path, outer_gap, inner_gap, passed):
    sketch = ringed(gap=inner_gap, name="gc_guard_ring_t_nwell")
    outer = sketch.layout.create_cell("gc_guard_ring_t")
    hole = HOLE.enlarged(2 * RING_WIDTH, 2 * RING_WIDTH)
    band = db.Region(hole.enlarged(RING_WIDTH, RING_WIDTH)) - db.Region(hole)
    if outer_gap:
        band -= db.Region(db.Box(hole.right, 0, hole.right + RING_WIDTH, outer_gap))
    outer.shapes(sketch.layout.layer(*tech.TAP)).insert(band)
    sketch.place(outer)
    result = only(ring.check(sketch.write(tmp_path / "nested.gds"), ["IN"]))
    assert result.passed is passed
    closed = [name for name, gap in (("gc_guard_ring_t_nwell", inner_gap), ("gc_guard_ring_t", outer_gap)) if not gap]
    assert result.rings == closed
    if not passed:
        assert "1 substrate region inside" in result.message and "is open" in result.message


def test_ring_that_must_be_placed_but_is_not_fails(tmp_path):
    gds = ringed().write(tmp_path / "closed.gds")
    assert only(ring.check(gds, ["IN"], rings=["gc_guard_ring_t"])).passed
    result = only(ring.check(gds, ["IN"], rings=["gc_guard_ring_t", "gc_guard_ring_t_nwell"]))
    assert not result.passed
    assert "gc_guard_ring_t_nwell is not placed under top" in result.message


# ------------------------------------------------------------------ capacitor plates
def plate(sketch, dx, name):
    """A MiM top plate on capm with its via3 and met4, and a bottom plate on met3 around it."""
    sketch.box(tech.MET3, db.Box(-200, -200, 1200, 1200).moved(dx, 0))
    sketch.box(tech.CAPM, db.Box(0, 0, 1000, 1000).moved(dx, 0))
    sketch.box(tech.VIA3, db.Box(400, 400, 600, 600).moved(dx, 0))
    sketch.box(tech.MET4, db.Box(300, 300, 700, 700).moved(dx, 0))
    sketch.label(tech.MET4, f"TOP{name}", 500 + dx, 500)
    sketch.label(tech.MET3, f"BOT{name}", -100 + dx, -100)


@pytest.mark.parametrize("dx, passed", [(0, True), (6000, False)])
def test_capacitor_plates_count_as_substrate_regions(tmp_path, dx, passed):
    sketch = ringed()
    plate(sketch, dx, "1")
    results = ring.check(sketch.write(tmp_path / "plate.gds"), ["TOP1", "BOT1"])
    assert [result.passed for result in results] == [passed, passed]
    if not passed:
        assert "capacitor plate at (6.000, 0.000; 7.000, 1.000)" in results[0].message


def test_capacitor_alone_can_be_checked(tmp_path):
    sketch = Sketch()
    plate(sketch, 0, "1")
    sketch.place(sketch.ring_cell())
    assert only(ring.check(sketch.write(tmp_path / "mim.gds"), ["BOT1"])).passed


# ------------------------------------------------------------------ nets that cannot be checked
def test_empty_net_fails(tmp_path):
    sketch = ringed()
    sketch.box(tech.MET1, db.Box(0, 2000, 1000, 2300))
    sketch.label(tech.MET1, "E", 500, 2150)
    result = only(ring.check(sketch.write(tmp_path / "empty.gds"), ["E"]))
    assert not result.passed
    assert "no substrate region" in result.message and "capacitor plate" in result.message


def test_unknown_net_fails(tmp_path):
    gds = ringed().write(tmp_path / "closed.gds")
    result = only(ring.check(gds, ["NOPE"]))
    assert not result.passed
    assert "unknown net" in result.message
    assert ring.main([str(gds), "IN", "NOPE"]) == 1


def test_label_on_drawn_layer_fails(tmp_path):
    sketch = ringed()
    sketch.top.shapes(sketch.layout.layer(*tech.MET1)).insert(db.Text("X", db.Trans(400, 500)))
    result = only(ring.check(sketch.write(tmp_path / "drawn_label.gds"), ["X"]))
    assert not result.passed
    assert "68/20" in result.message


def test_label_on_no_metal_fails(tmp_path):
    sketch = ringed()
    sketch.label(tech.MET2, "F", 400, 500)
    result = only(ring.check(sketch.write(tmp_path / "bare_label.gds"), ["F"]))
    assert not result.passed
    assert "lies on no met2 shape" in result.message


# ------------------------------------------------------------------ files that cannot be read
def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(ring.RingError, match="does not exist"):
        ring.check(tmp_path / "absent.gds", ["IN"])
    assert ring.main([str(tmp_path / "absent.gds"), "IN"]) == 2
    assert "does not exist" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(ring.RingError, match="cannot be read"):
        ring.check(gds, ["IN"])


def test_unreadable_diffusion_layer_fails(tmp_path):
    sketch = Sketch()
    sketch.box((65, 0), DIFF)
    sketch.box(tech.LI1, db.Box(200, 300, 600, 700))
    sketch.label(tech.LI1, "IN", 400, 500)
    sketch.place(sketch.ring_cell())
    with pytest.raises(ring.RingError, match="diff 65/20 cannot be read"):
        ring.check(sketch.write(tmp_path / "no_diff.gds"), ["IN"])


def test_unknown_cell_and_no_nets_fail(tmp_path):
    gds = ringed().write(tmp_path / "closed.gds")
    with pytest.raises(ring.RingError, match="holds no cell gc_absent"):
        ring.check(gds, ["IN"], cell="gc_absent")
    with pytest.raises(ring.RingError, match="no net"):
        ring.check(gds, [])


# ------------------------------------------------------------------ built cells
def test_primitive_with_tap_strips_fails(built):
    result = only(ring.check(built["gc_mirror_nb"], ["IN"]))
    assert not result.passed
    assert "no gc_guard_ring_* cell" in result.message


def test_every_guard_case_passes_its_sensitive_nets(built, case_list):
    guards = [case for case in case_list if case.kind == "guard"]
    assert guards
    for case in guards:
        assert case.sensitive, f"{case.cell} names no sensitive net"
        for result in ring.check(built[case.cell], case.sensitive, cell=case.cell):
            assert result.passed, f"{case.cell}: {result.line()}"
            assert case.ring_cell in result.rings or f"{case.ring_cell}_nwell" in result.rings


def test_real_ring_cut_by_one_dbu_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built["gc_guard_pnb"]))
    cell = layout.cell("gc_guard_ring_pnb")
    tap = cell.shapes(layout.layer(*tech.TAP))
    band = db.Region(tap)
    assert len(list(band.merged().each())) == 1
    box = band.bbox()
    cut = db.Box(box.left, box.center().y, box.left + guard.RING_WIDTH, box.center().y + 1)
    tap.clear()
    tap.insert(band - db.Region(cut))
    gds = tmp_path / "gc_guard_pnb_cut.gds"
    layout.write(str(gds))

    result = only(ring.check(gds, ["IN"]))
    assert not result.passed
    assert "gc_guard_ring_pnb" in result.message and "is open" in result.message
    assert only(ring.check(built["gc_guard_pnb"], ["IN"])).passed


def cut_ring(gds, ring_cell, out):
    """A copy of gds whose ring_cell has a gap of one dbu through its left side."""
    layout = db.Layout()
    layout.read(str(gds))
    tap = layout.cell(ring_cell).shapes(layout.layer(*tech.TAP))
    band = db.Region(tap)
    box = band.bbox()
    tap.clear()
    tap.insert(band - db.Region(db.Box(box.left, box.center().y, box.left + guard.RING_WIDTH, box.center().y + 1)))
    layout.write(str(out))
    return out


@pytest.mark.parametrize("opened", ["gc_guard_ring_d_pair_nb", "gc_guard_ring_d_pair_nb_nwell", None])
def test_deep_nwell_guard_fails_on_either_open_ring(built, case_list, tmp_path, opened):
    case = next(case for case in case_list if case.cell == "gc_guard_d_pair_nb")
    gds = built[case.cell]
    if opened:
        gds = cut_ring(gds, opened, tmp_path / "cut.gds")
    results = ring.check(gds, case.sensitive, case.cell, case.ring_cells)
    assert [result.passed for result in results] == [opened is None] * 2
    if opened:
        assert f"{opened} at (0.000, 0.000) um is open" in results[0].message


def test_every_guard_case_passes_with_its_rings(built):
    gds_dir = Path(next(iter(built.values()))).parent
    results = ring.check_cases(ROOT / "tests" / "cases" / "primitives.toml", gds_dir)
    assert results and all(result.passed for result in results), [result.line() for result in results]


def test_outer_ring_opened_by_the_fault_patch_fails(tmp_path):
    shutil.copytree(ROOT / "gamutcells", tmp_path / "gamutcells")
    shutil.copytree(ROOT / "tests" / "cases", tmp_path / "tests" / "cases")
    patch = ROOT / "tests" / "faults" / "ring_outer_open.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    cells = ["gc_guard_d_pair_nb", "gc_guard_p_pair_nb"]
    subprocess.run([sys.executable, "-m", "gamutcells.build", "tests/cases/primitives.toml", "--out", "build",
                    "--only", *cells], cwd=tmp_path, check=True, capture_output=True)

    def run(cell, net):
        return subprocess.run([sys.executable, "-m", "gamutcells.checks.ring", f"build/gds/{cell}.gds", net],
                              cwd=tmp_path, capture_output=True, text=True)

    opened = run("gc_guard_d_pair_nb", "INP")
    assert opened.returncode == 1
    assert "FAIL INP" in opened.stdout and "gc_guard_ring_d_pair_nb at" in opened.stdout
    assert "inside gc_guard_ring_d_pair_nb_nwell" in opened.stdout
    assert run("gc_guard_p_pair_nb", "INP").returncode == 0
