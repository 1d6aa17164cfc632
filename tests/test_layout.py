# ----------------------------------------------------------------------------
# test_layout.py : mirror order, drawn ports and guard rings
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from gamutcells import layout, tech
from gamutcells.primitives import guard, mirror

PORTS = {"mirror": {"IN", "OUT1", "OUT2", "VB", "RAIL", "BODY"}}


def centre_of(order, group):
    places = [index for index, name in enumerate(order) if name == group]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts", [
    {"IN": 2, "OUT1": 4, "OUT2": 4},
    {"OUT2": 4, "OUT1": 4, "IN": 2},
    {"IN": 1, "OUT1": 2, "OUT2": 2},
    {"OUT1": 2, "IN": 3, "OUT2": 6},
])
def test_centroid_order_centres_every_group(counts):
    order = mirror.centroid_order(counts)
    middle = (len(order) - 1) / 2
    assert len(order) == sum(counts.values())
    for group, count in counts.items():
        assert order.count(group) == count
        assert centre_of(order, group) == pytest.approx(middle)


def test_centroid_order_refuses_two_odd_groups():
    with pytest.raises(ValueError, match="at most one group with an odd"):
        mirror.centroid_order({"IN": 1, "OUT1": 1, "OUT2": 2})


def read(path):
    layout_ = db.Layout()
    layout_.read(str(path))
    return layout_


def labels(layout_, cell):
    found = {}
    for metal, purpose in tech.LABELS.items():
        for shape in cell.shapes(layout_.layer(*purpose)).each():
            found.setdefault(shape.text.string, []).append(metal)
    return found


def test_every_mirror_port_is_labelled_on_metal(built, case_list):
    for case in case_list:
        if case.kind != "mirror":
            continue
        layout_ = read(built[case.cell])
        assert set(labels(layout_, layout_.cell(case.cell))) == PORTS["mirror"]


def test_guard_ports(built, case_list):
    for case in case_list:
        if case.kind != "guard":
            continue
        layout_ = read(built[case.cell])
        names = set(labels(layout_, layout_.cell(case.cell)))
        expected = {"IN", "OUT1", "OUT2", "VB", "RAIL", "RING"}
        if case.deep_nwell:
            expected |= {"BODY", "NWRING"}
        assert names == expected


def test_mirror_unit_count(built, case_list):
    for case in case_list:
        if case.kind != "mirror":
            continue
        layout_ = read(built[case.cell])
        top = layout_.cell(case.cell)
        units = case.input_units + sum(case.output_units)
        expected = 2 * units + 4 * case.dummies + (1 if case.wide_swing else 0)
        assert sum(1 for _ in top.each_inst()) == expected


def ring_region(layout_, name):
    cell = layout_.cell(name)
    assert cell is not None, f"no ring cell {name}"
    return db.Region(cell.begin_shapes_rec(layout_.layer(*tech.TAP)))


def test_guard_ring_is_one_closed_polygon(built, case_list):
    for case in case_list:
        if case.kind != "guard":
            continue
        layout_ = read(built[case.cell])
        assert guard.closed_ring(ring_region(layout_, case.ring_cell))


def test_ring_with_gap_is_open(built, case_list):
    case = next(case for case in case_list if case.kind == "guard")
    region = ring_region(read(built[case.cell]), case.ring_cell)
    bbox = region.bbox()
    gap = db.Region(db.Box(bbox.center().x, bbox.bottom - 10, bbox.center().x + 1, bbox.bottom + 2000))
    assert not guard.closed_ring(region - gap)


def test_filled_square_is_not_a_ring():
    assert not guard.closed_ring(db.Region(db.Box(0, 0, 1000, 1000)))


def test_two_rings_are_not_one():
    first = db.Region(db.Box(0, 0, 1000, 1000)) - db.Region(db.Box(100, 100, 900, 900))
    second = first.moved(5000, 0)
    assert guard.closed_ring(first)
    assert not guard.closed_ring(first + second)


def test_label_off_metal_fails():
    canvas = layout.Canvas("t")
    canvas.box(tech.MET1, 0, 0, 1000, 1000)
    with pytest.raises(ValueError, match="lies on no"):
        canvas.label(tech.MET2, "A", 500, 500)
