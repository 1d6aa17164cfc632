# ----------------------------------------------------------------------------
# test_layout.py : mirror order, drawn ports, tap reach and guard rings
# ----------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from gamutcells import build as builder
from gamutcells import cases, layout, tech
from gamutcells.primitives import guard, mim, mirror


def mirror_ports(case):
    return {"IN", "VB", "RAIL", "BODY"} | {f"OUT{index}" for index in range(1, len(case.output_units) + 1)}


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


@pytest.mark.parametrize("counts", [
    {"IN": 1, "OUT1": 3, "OUT2": 1},
    {"OUT1": 3, "IN": 1, "OUT2": 1},
    {"IN": 3, "OUT1": 1},
    {"OUT1": 1, "IN": 3},
    {"IN": 1, "OUT1": 2, "OUT2": 2, "OUT3": 1, "OUT4": 5},
    {"IN": 5, "OUT1": 1, "OUT2": 3, "OUT3": 1},
])
def test_nearest_order_keeps_every_group_within_a_pitch(counts):
    order = mirror.nearest_order(counts)
    middle = (len(order) - 1) / 2
    assert len(order) == sum(counts.values())
    for group, count in counts.items():
        assert order.count(group) == count
        assert abs(centre_of(order, group) - middle) <= 1

    # the fewer units a group has, the nearer the middle its odd unit sits
    nearest = {group: min(abs(index - middle) for index, name in enumerate(order) if name == group)
               for group in counts}
    for small in counts:
        for large in counts:
            if counts[small] < counts[large] and counts[small] % 2 and counts[large] % 2:
                assert nearest[small] <= nearest[large], (small, large, order)


def test_nearest_order_of_one_odd_group_is_the_exact_order():
    counts = {"IN": 2, "OUT1": 3, "OUT2": 4}
    assert mirror.nearest_order(counts) == mirror.centroid_order(counts)


def mirror_case(**keys):
    values = dict(name="t", type="n", unit_w=2.0, unit_l=1.0, cascode_w=2.0, cascode_l=0.5,
                  input_units=1, output_units=[1])
    values.update(keys)
    return mirror.Case(**values).check()


@pytest.mark.parametrize("keys, mode", [
    (dict(input_units=2, output_units=[2, 3]), "exact"),
    (dict(input_units=4, output_units=[1]), "exact"),
    (dict(input_units=1, output_units=[1]), "split"),
    (dict(input_units=1, output_units=[3, 1], unit_w=0.84, cascode_w=0.84), "split"),
    (dict(input_units=1, output_units=[3, 1], unit_w=0.83, cascode_w=0.84), "near"),
    (dict(input_units=1, output_units=[3, 1], unit_w=0.84, cascode_w=0.83), "near"),
    (dict(input_units=1, output_units=[1], unit_w=1.68, fingers=2), "split"),
    (dict(input_units=1, output_units=[1], unit_w=1.67, fingers=2), "near"),
])
def test_placement_mode(keys, mode):
    case = mirror_case(**keys)
    assert mirror.placement(case) == mode
    counts = mirror.row_counts(case)
    assert sum(count % 2 for count in counts.values()) <= (1 if mode != "near" else len(counts))
    described = mirror.describe(case)
    assert described.endswith(".") and "\n" not in described
    assert ("exact" in described) == (mode != "near")
    assert ("split into two" in described) == (mode == "split")


def test_split_halves_both_devices_and_doubles_the_counts():
    case = mirror_case(unit_w=3.0, cascode_w=5.0, input_units=1, output_units=[3, 1])
    unit, cascode = mirror.devices(case)
    assert (unit.w, cascode.w) == (1.5, 2.5)
    assert mirror.row_counts(case) == {"IN": 2, "OUT1": 6, "OUT2": 2}
    values = mirror.schematic(case, {})[1]
    assert (values["unit_w"], values["cascode_w"], values["input_units"], values["out1_units"]) == (1.5, 2.5, 2, 6)


def test_wide_unit_is_split_below_its_rows_finger_limit():
    case = mirror_case(unit_w=40.0, cascode_w=40.0, input_units=2, output_units=[2, 2, 2, 2], wide_swing=True)
    unit, cascode, bias = mirror.devices(case)
    lower, upper = mirror.finger_limit(mirror.lower_nets(case)), mirror.finger_limit(mirror.upper_nets(case))
    assert upper < lower
    for device, limit in ((unit, lower), (cascode, upper), (bias, upper)):
        assert device.w / device.nf <= limit
        assert device.w / (device.nf - 1) > limit
    values = mirror.schematic(case, {})[1]
    assert (values["unit_fingers"], values["cascode_fingers"], values["bias_fingers"]) == (unit.nf, cascode.nf, bias.nf)


def test_narrow_unit_keeps_its_fingers():
    case = mirror_case(unit_w=4.0, cascode_w=4.0, fingers=2, input_units=2, output_units=[2])
    assert [device.nf for device in mirror.devices(case)] == [2, 2]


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
        assert set(labels(layout_, layout_.cell(case.cell))) == mirror_ports(case)


def test_mirror_cases_cover_every_branch_count_and_placement(case_list):
    mirrors = [case for case in case_list if case.kind == "mirror"]
    assert {len(case.output_units) for case in mirrors} >= {1, 2, 4}
    assert {mirror.placement(case) for case in mirrors} == {"exact", "split", "near"}
    assert any(case.unit_w >= 40 and case.fingers == 1 for case in mirrors)


# Ports of the non-mirror guards in full; a mirror's outputs vary, so its guards are checked by rule.
GUARD_PORTS = {
    "gc_guard_p_pair_nb":   {"INP", "INN", "OUTP", "OUTN", "TAIL", "RING"},
    "gc_guard_p_pair_p4":   {"INP", "INN", "OUTP", "OUTN", "TAIL", "BODY", "RING"},
    "gc_guard_n_pair_p4":   {"INP", "INN", "OUTP", "OUTN", "TAIL", "BODY", "RING"},
    "gc_guard_d_pair_nb":   {"INP", "INN", "OUTP", "OUTN", "TAIL", "BODY", "NWRING", "RING"},
    "gc_guard_p_switch_nb": {"A", "B", "CLK", "CLKB", "RING"},
    "gc_guard_n_switch_nb": {"A", "B", "CLK", "CLKB", "BODY", "RING"},
    "gc_guard_p_switch_tg": {"A", "B", "CLK", "CLKB", "VDD", "RING"},
    "gc_guard_d_switch_tg": {"A", "B", "CLK", "CLKB", "VSS", "NWRING", "RING"},
    "gc_guard_p_mim_1x8":   {"TOP1", "BOT1", "TOP2", "BOT2", "BODY", "RING"},
}


def top_labels(built, cell):
    layout_ = read(built[cell])
    return set(labels(layout_, layout_.cell(cell)))


def test_guard_ports_of_each_enclosed_kind(built, case_list):
    guards = {case.cell: case for case in case_list if case.kind == "guard"}
    assert set(GUARD_PORTS) <= set(guards)
    for cell, expected in GUARD_PORTS.items():
        assert top_labels(built, cell) == expected, cell


def test_mirror_guard_ports(built, case_list):
    for case in case_list:
        if case.kind != "guard" or case.enclosed.kind != "mirror":
            continue
        enclosed = top_labels(built, case.enclose)
        if case.deep_nwell:
            expected = enclosed | {"NWRING", "RING"}
        elif case.ring == "p":
            expected = enclosed - {"BODY"} | {"RING"}
        else:
            expected = enclosed | {"RING"}
        assert top_labels(built, case.cell) == expected, case.cell


def test_guard_labels_are_the_schematic_ports(built, case_list):
    for case in case_list:
        if case.kind == "guard":
            pins = sorted(top_labels(built, case.enclose))
            assert top_labels(built, case.cell) == set(guard.ports(case, pins)), case.cell


def test_guard_ring_kinds_are_all_built(case_list):
    guards = [case for case in case_list if case.kind == "guard"]
    kinds = {(case.enclosed.kind, case.ring, case.deep_nwell) for case in guards}
    assert {("pair", "p", False), ("pair", "n", False), ("pair", "p", True), ("switch", "p", False),
            ("switch", "n", False), ("switch", "p", True), ("mim", "p", False), ("mirror", "p", True)} <= kinds


def test_enclosed_tap_that_is_no_port_fails(case_list):
    case = next(case for case in case_list if case.cell == "gc_guard_p_switch_tg")
    with pytest.raises(cases.CaseError, match="p_switch_tg, key enclose: the substrate tap VSS"):
        guard.nets(case, ["A", "B", "CLK", "CLKB", "VDD"])


def test_enclosed_port_named_like_a_ring_fails(case_list):
    case = next(case for case in case_list if case.cell == "gc_guard_p_mim_1x8")
    with pytest.raises(cases.CaseError, match="has a port RING"):
        guard.nets(case, ["TOP1", "BOT1", "BODY", "RING"])


def test_kind_without_taps_cannot_be_enclosed(case_list, monkeypatch):
    case = next(case for case in case_list if case.cell == "gc_guard_p_mim_1x8")
    monkeypatch.delattr(mim, "taps")
    with pytest.raises(cases.CaseError, match="names no tap ports"):
        guard.nets(case, ["TOP1", "BOT1", "TOP2", "BOT2", "BODY"])


# nwell.8 asks 2 um between high-voltage n-wells; the tg's n-well ends 0.6 um inside its cell.
@pytest.mark.parametrize("spacing, passed", [(1.39, False), (1.4, True)])
def test_enclosed_well_near_the_deep_nwell_ring(tmp_path, spacing, passed):
    path = tmp_path / "cases.toml"
    path.write_text(f"""kit = "sky130A"
[[switch]]
name = "tg"
type = "tg"
w    = 2.0
l    = 0.5
[[guard]]
name       = "d"
enclose    = "gc_switch_tg"
deep_nwell = true
spacing    = {spacing}
""")
    if passed:
        assert "gc_guard_d" in builder.build(path, tmp_path / "build")
    else:
        with pytest.raises(cases.CaseError, match="guard d, key spacing: 1.39 um leaves 1.99 um .*nwell.8"):
            builder.build(path, tmp_path / "build")


def test_mirror_unit_count(built, case_list):
    for case in case_list:
        if case.kind != "mirror":
            continue
        layout_ = read(built[case.cell])
        top = layout_.cell(case.cell)
        units = sum(mirror.row_counts(case).values())
        expected = 2 * units + 4 * case.dummies + (1 if case.wide_swing else 0)
        assert sum(1 for _ in top.each_inst()) == expected


# ------------------------------------------------------------------ drawn mirror rows
def drawn_rows(path, case):
    """Group of every drawn unit slot, read from the nets its stripes reach.

    A cascode slot belongs to the labelled net (IN or an output) its drains
    reach; a bottom slot to the group whose cascode sources share its drain net.
    Returns {"lower": [(x, group)], "upper": [(x, group)]}, left to right.
    """
    layout_ = read(path)
    top = layout_.cell(case.cell)
    slots = []
    for inst in top.each_inst():
        stripes = [shape.box for shape in inst.cell.shapes(layout_.layer(*tech.MET1)).each()
                   if shape.is_box() and shape.box.height() > shape.box.width()]
        points = [(inst.trans * box).center() for box in stripes]
        slots.append(("upper" if inst.trans.is_mirror() else "lower", inst.bbox().center().x, points))
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout_, top, []))
    metals = {}
    for name, spec in (("met1", tech.MET1), ("via1", tech.VIA1), ("met2", tech.MET2),
                       ("via2", tech.VIA2), ("met3", tech.MET3)):
        metals[name] = l2n.make_layer(layout_.layer(*spec), name)
    for lower, via, upper in (("met1", "via1", "met2"), ("met2", "via2", "met3")):
        l2n.connect(metals[lower])
        l2n.connect(metals[lower], metals[via])
        l2n.connect(metals[via], metals[upper])
    l2n.connect(metals["met3"])
    for spec in (tech.MET2, tech.MET3):
        text = l2n.make_text_layer(layout_.layer(*tech.LABELS[spec]), f"label{spec[0]}")
        l2n.connect(metals["met2" if spec == tech.MET2 else "met3"], text)
    l2n.extract_netlist()

    def nets(points):
        found = set()
        for point in points:
            net = l2n.probe_net(metals["met1"], point)
            assert net is not None, f"no met1 net at {point} of {case.cell}"
            found.add(net.expanded_name())
        return found

    ports = mirror_ports(case) - {"VB", "RAIL", "BODY"}
    rows = {"lower": [], "upper": []}
    inner = {}
    for row, x, points in slots:
        if row == "upper":
            reached = nets(points)
            named = reached & ports
            if not named:
                continue
            assert len(named) == 1, f"{case.cell}: a cascode at x={x} reaches {named}"
            (group,) = named
            for net in reached - named:
                inner[net] = group
            rows["upper"].append((x, group))
    for row, x, points in slots:
        if row == "lower":
            reached = nets(points) - {"RAIL"}
            if reached:
                assert len(reached) == 1, f"{case.cell}: a unit at x={x} reaches {reached}"
                rows["lower"].append((x, inner[reached.pop()]))
    return {row: sorted(found) for row, found in rows.items()}


def test_drawn_mirror_rows_follow_the_placement(built, case_list):
    for case in case_list:
        if case.kind != "mirror":
            continue
        rows = drawn_rows(built[case.cell], case)
        exact = "exact" in mirror.describe(case)
        for row, found in rows.items():
            order = [group for _, group in found]
            assert order == mirror.row_order(case), (case.cell, row)
            xs = [x for x, _ in found]
            pitch = min(right - left for left, right in zip(xs, xs[1:])) if len(xs) > 1 else 0
            centre = (xs[0] + xs[-1]) / 2
            for group in mirror.groups(case):
                places = [x for x, name in found if name == group]
                off = abs(sum(places) / len(places) - centre)
                assert off <= pitch + 1, (case.cell, row, group, off, pitch)
                if exact:
                    assert off <= tech.GRID, (case.cell, row, group, off)


def test_wide_single_finger_unit_is_drawn_in_reach(built, case_list):
    wide = [case for case in case_list if case.kind == "mirror" and case.unit_w >= 40 and case.fingers == 1]
    assert wide
    for case in wide:
        unit, cascode, *_ = mirror.devices(case)
        assert unit.nf > 1 and cascode.nf > 1
        drawn = read(built[case.cell])
        assert layout.tap_reach(drawn.cell(case.cell), drawn) <= tech.LATCHUP_UM


def ring_region(layout_, name):
    cell = layout_.cell(name)
    assert cell is not None, f"no ring cell {name}"
    return db.Region(cell.begin_shapes_rec(layout_.layer(*tech.TAP)))


def test_guard_ring_is_one_closed_polygon(built, case_list):
    for case in case_list:
        if case.kind != "guard":
            continue
        layout_ = read(built[case.cell])
        assert case.ring_cells[-1] == case.ring_cell
        assert len(case.ring_cells) == (2 if case.deep_nwell else 1)
        for name in case.ring_cells:
            assert guard.closed_ring(ring_region(layout_, name)), name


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


# ------------------------------------------------------------------ pair and switch
from gamutcells.primitives import pair, switch  # noqa: E402


@pytest.mark.parametrize("first, expected", [
    ("A", ["A", "B", "B", "A", "A", "B", "B", "A"]),
    ("B", ["B", "A", "A", "B", "B", "A", "A", "B"]),
])
def test_finger_order_is_abba(first, expected):
    assert pair.finger_order(4, first) == expected


@pytest.mark.parametrize("fingers, first, expected", [
    (1, "A", ["A", "B"]),
    (1, "B", ["B", "A"]),
    (3, "A", ["A", "B", "B", "A", "A", "B"]),
    (5, "B", ["B", "A", "A", "B", "B", "A", "A", "B", "B", "A"]),
])
def test_odd_finger_order_adds_one_ab_half(fingers, first, expected):
    order = pair.finger_order(fingers, first)
    assert order == expected
    # the sides pair up, so every inner drain stripe is shared by one side
    stripes = pair.stripe_order(order)
    assert stripes[1::2] == ["TAIL"] * fingers
    a, b = (centre_of(order, side) for side in ("A", "B"))
    assert abs(a - b) == pytest.approx(1 / fingers)


@pytest.mark.parametrize("fingers", [0, -1])
def test_finger_order_refuses_no_fingers(fingers):
    with pytest.raises(ValueError, match="at least one finger"):
        pair.finger_order(fingers)


@pytest.mark.parametrize("finger_w, fingers, drawn, width", [
    (0.42, 1, 1, 0.42),
    (0.835, 1, 1, 0.835),
    (0.84, 1, 2, 0.42),
    (2.0, 1, 2, 1.0),
    (2.0, 3, 6, 1.0),
    (0.6, 3, 3, 0.6),
    (8.0, 4, 4, 8.0),
    (20.0, 2, 2, 20.0),
    (20.01, 2, 4, 10.005),
    (30.0, 2, 4, 15.0),
    (30.0, 1, 2, 15.0),
    (50.0, 1, 4, 12.5),
    (47.0, 1, 4, 11.75),
    (45.0, 2, 6, 15.0),
])
def test_drawn_fingers(finger_w, fingers, drawn, width):
    case = pair.Case("t", "n", finger_w, 0.5, fingers).check()
    assert pair.drawn_fingers(case) == (drawn, pytest.approx(width))
    assert width <= pair.MAX_FINGER_W
    assert drawn * width == pytest.approx(fingers * finger_w)


def test_finger_with_no_split_on_the_grid_fails():
    # 20.005 um is a prime count of 5 nm steps, so no split keeps the sub-fingers on the grid
    with pytest.raises(cases.CaseError, match="no split of the 20.005 um finger"):
        pair.Case("t", "n", 20.005, 0.5, 2).check()


def test_pair_describe_names_the_placement():
    single = pair.Case("t", "n", 0.42, 0.5, 1).check()
    assert "one finger pitch apart" in pair.describe(single)
    assert "(A B B A A B)" in pair.describe(pair.Case("t", "n", 0.6, 0.5, 3).check())
    split = pair.describe(pair.Case("t", "n", 2.0, 0.5, 1).check())
    assert "2 fingers of 1 um" in split and "ABBA" in split


def test_stripes_share_drains_and_the_tail():
    assert pair.stripe_order(["A", "B", "B", "A"]) == ["OUTP", "TAIL", "OUTN", "TAIL", "OUTP"]
    assert pair.stripe_order(["B", "A", "A", "B"]) == ["OUTN", "TAIL", "OUTP", "TAIL", "OUTN"]


def label_points(layout_, cell, text):
    points = []
    for purpose in tech.LABELS.values():
        for shape in cell.shapes(layout_.layer(*purpose)).each():
            if shape.text.string == text:
                points.append((shape.text.x, shape.text.y))
    return points


def drawn_finger_order(layout_, case):
    """The side of each finger of the drawn pair, read from the via that joins its gate to a track."""
    top = layout_.cell(case.cell)
    tracks = {label_points(layout_, top, net)[0][1]: side for side, (net, _) in pair.SIDES.items()}
    main = next(inst for inst in top.each_inst() if inst.cell.name == pair.devices(case)[0].name)
    pads = sorted((main.trans * shape.box).center().x
                  for shape in main.cell.shapes(layout_.layer(*tech.MET1)).each()
                  if shape.box.width() >= shape.box.height())
    vias = [shape.box.center() for shape in top.shapes(layout_.layer(*tech.VIA1)).each()]
    order = []
    for x in pads:
        sides = [tracks[point.y] for point in vias if point.x == x and point.y in tracks]
        assert len(sides) == 1, f"finger at x={x} reaches {len(sides)} input tracks"
        order.append(sides[0])
    return order


def test_drawn_pairs_follow_abba_in_both_orders(built, case_list):
    firsts = set()
    counts = set()
    for case in case_list:
        if case.kind != "pair":
            continue
        order = drawn_finger_order(read(built[case.cell]), case)
        assert order == pair.finger_order(pair.drawn_fingers(case)[0], case.first)
        firsts.add(case.first)
        counts.add(case.fingers)
    assert firsts == {"A", "B"}
    assert {1, 2, 3} <= counts


@pytest.mark.parametrize("cell, expected", [
    ("gc_pair_n1a", ["A", "B"]),
    ("gc_pair_p3", ["B", "A", "A", "B", "B", "A"]),
    ("gc_pair_n1s", ["A", "B", "B", "A"]),
    ("gc_pair_n3", ["A", "B", "B", "A"] * 3),
    ("gc_pair_n1", ["A", "B", "B", "A"]),
])
def test_drawn_finger_order_of_odd_and_even_counts(built, case_list, cell, expected):
    case = next(case for case in case_list if case.cell == cell)
    assert drawn_finger_order(read(built[cell]), case) == expected


def test_switch_dummies_on_the_sides_asked(built, case_list):
    for case in case_list:
        if case.kind != "switch":
            continue
        layout_ = read(built[case.cell])
        names = [inst.cell.name for inst in layout_.cell(case.cell).each_inst()]
        rows = 2 if case.type == "tg" else 1
        dummies = {"A": 1, "B": 1, "both": 2}[case.dummy]
        assert len(names) == rows * (1 + dummies)
        main = switch.Device(switch.kinds(case)[0], case.w, case.l, switch.fingers_of(case))
        half = switch.dummy_device(main.kind, case.w, case.l, switch.fingers_of(case))
        assert names.count(half.name) == dummies
        assert half.w == pytest.approx(case.w / 2)


def test_switch_ports(built, case_list):
    for case in case_list:
        if case.kind != "switch":
            continue
        layout_ = read(built[case.cell])
        expected = {"A", "B", "CLK", "CLKB"} | ({"VDD", "VSS"} if case.type == "tg" else {"BODY"})
        assert set(labels(layout_, layout_.cell(case.cell))) == expected


def test_pair_ports(built, case_list):
    for case in case_list:
        if case.kind == "pair":
            layout_ = read(built[case.cell])
            assert set(labels(layout_, layout_.cell(case.cell))) == {"INP", "INN", "OUTP", "OUTN", "TAIL", "BODY"}


# ------------------------------------------------------------------ latch-up reach
def test_every_diffusion_lies_within_reach_of_a_tap(built, case_list):
    reaches = {}
    for case in case_list:
        drawn = read(built[case.cell])
        reaches[case.cell] = layout.tap_reach(drawn.cell(case.cell), drawn)
    assert max(reaches.values()) > 10
    for cell, reach in reaches.items():
        assert reach <= tech.LATCHUP_UM, f"{cell}: diffusion {reach:.2f} um from its nearest tap contact"


def test_wide_pair_finger_is_split(built, case_list):
    widest = max((case for case in case_list if case.kind == "pair"), key=lambda case: case.finger_w)
    assert widest.finger_w >= 30
    drawn = read(built[widest.cell])
    assert layout.tap_reach(drawn.cell(widest.cell), drawn) <= tech.LATCHUP_UM


# ------------------------------------------------------------------ MiM array
from gamutcells.primitives import mim  # noqa: E402


def group_centroid(grid, group):
    cells = [(row, column) for row, line in enumerate(grid) for column, name in enumerate(line) if name == group]
    return (sum(row for row, _ in cells) / len(cells), sum(column for _, column in cells) / len(cells)), len(cells)


@pytest.mark.parametrize("counts", [[2, 200], [200, 2], [1, 8], [8, 1], [2, 2], [4, 6],
                                    [3, 11], [11, 3], [1, 11], [11, 1], [1, 3], [3, 3], [5, 7], [101, 99]])
def test_mim_groups_share_the_centre(counts):
    grid = mim.centroid_grid(counts)
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    for group, count in enumerate(counts):
        where, found = group_centroid(grid, group)
        assert found == count
        assert where == pytest.approx(centre)


@pytest.mark.parametrize("counts, small", [([2, 200], 0), ([200, 2], 1)])
def test_mim_small_group_sits_innermost(counts, small):
    grid = mim.centroid_grid(counts)
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    distance = {}
    for row, line in enumerate(grid):
        for column, group in enumerate(line):
            if group is not None:
                reach = (row - centre[0]) ** 2 + (column - centre[1]) ** 2
                distance[group] = min(distance.get(group, reach), reach)
    assert distance[small] <= distance[1 - small]


def test_mim_odd_group_takes_the_centre():
    grid = mim.centroid_grid([1, 8])
    assert len(grid) == 3 and len(grid[0]) == 3
    assert grid[1][1] == 0


@pytest.mark.parametrize("counts, centre, triple", [([3, 11], None, 0), ([11, 3], None, 1), ([1, 11], 0, 1)])
def test_mim_two_odd_groups_take_a_triple(counts, centre, triple):
    grid = mim.centroid_grid(counts)
    middle = ((len(grid) - 1) // 2, (len(grid[0]) - 1) // 2)
    assert grid[middle[0]][middle[1]] == centre
    for row, column in mim.TRIPLE:
        assert grid[middle[0] + row][middle[1] + column] == triple
    assert sum(row for row, _ in mim.TRIPLE) == sum(column for _, column in mim.TRIPLE) == 0


@pytest.mark.parametrize("beside", [1, -1])
def test_mim_two_single_units_sit_side_by_side(beside):
    grid = mim.centroid_grid([1, 1], beside)
    assert grid == [[None, 0, 1][::beside]]
    offsets = mim.centroid_offsets(grid, [0, 1])
    assert offsets == {0: (0, 0), 1: (0, beside)}
    assert "1 unit pitch off" in mim.describe(mim.Case("t", 4.81, 4.81, [1, 1]))


@pytest.mark.parametrize("counts", [[0, 2], [2, 0], [0, 0]])
def test_mim_empty_group_fails(counts):
    with pytest.raises(ValueError, match="at least one unit"):
        mim.centroid_grid(counts)


@pytest.mark.parametrize("counts", [[2, 200], [1, 8], [3, 11], [11, 3], [1, 11]])
def test_mim_describe_claims_exact_centroids(counts):
    text = mim.describe(mim.Case("t", 4.81, 4.81, counts))
    assert text.endswith("so both centroids are exactly at the centre of the cell grid.")
    assert text.count(".") == 1


def test_mim_ring_of_dummies():
    padded = mim.with_ring(mim.centroid_grid([1, 8]), 1)
    assert len(padded) == 5 and len(padded[0]) == 5
    edge = padded[0] + padded[-1] + [line[0] for line in padded] + [line[-1] for line in padded]
    assert set(edge) == {mim.DUMMY}


def test_mim_ports(built, case_list):
    for case in case_list:
        if case.kind == "mim":
            layout_ = read(built[case.cell])
            assert set(labels(layout_, layout_.cell(case.cell))) == {"TOP1", "BOT1", "TOP2", "BOT2", "BODY"}


def mim_units(layout_, cell):
    """Each placed unit as (x, y, capacitor centre, top-plate net, bottom-plate net).

    A plate's net is read from the stub over it, the via at the stub's end,
    the track through that via and the labelled riser the track reaches. A
    dummy's bottom contact has no stub but a met4 bridge to its top plate.
    """
    top = layout_.cell(cell)

    def boxes(spec):
        return [shape.box for shape in top.shapes(layout_.layer(*spec)).each() if shape.is_box()]

    met3, met4 = boxes(tech.MET3), boxes(tech.MET4)
    vias = [box.center() for box in boxes(tech.VIA3)]
    risers = {}
    for shape in top.shapes(layout_.layer(*tech.LABELS[tech.MET4])).each():
        (riser,) = [box for box in met4 if box.contains(shape.text.position())]
        risers[shape.text.string] = riser

    def net_of(plate):
        (stub,) = [box for box in met4 if box.overlaps(plate) and any(box.contains(point) for point in vias)]
        (via,) = {point for point in vias if stub.contains(point)}
        (track,) = [box for box in met3 if box.contains(via)]
        (net,) = {net for net, riser in risers.items() for point in vias
                  if track.contains(point) and riser.contains(point)}
        return net

    units = []
    for inst in top.each_inst():
        plates = sorted((shape.box for shape in inst.cell.shapes(layout_.layer(*tech.MET4)).each()),
                        key=lambda box: box.left)
        assert len(plates) == 2, f"{inst.cell.name} is not a MiM unit"
        capacitor = (inst.trans * inst.cell.bbox(layout_.layer(*tech.CAPM))).center()
        top_plate, bottom_contact = (inst.trans * plate for plate in plates)
        top_net = net_of(top_plate)
        if any(box.overlaps(top_plate) and box.overlaps(bottom_contact) for box in met4):
            bottom_net = top_net
        else:
            bottom_net = net_of(bottom_contact)
        units.append((inst.trans.disp.x, inst.trans.disp.y, capacitor, top_net, bottom_net))
    return units


def test_drawn_mim_groups_are_centred(built, case_list):
    orders = set()
    for case in case_list:
        if case.kind != "mim":
            continue
        units = mim_units(read(built[case.cell]), case.cell)
        xs = sorted({x for x, *_ in units})
        ys = sorted({y for _, y, *_ in units})
        centres = [point for *_, point, _, _ in units]
        middle = ((min(p.x for p in centres) + max(p.x for p in centres)) / 2,
                  (min(p.y for p in centres) + max(p.y for p in centres)) / 2)
        pitch_x = xs[1] - xs[0]
        pitch_y = min(high - low for low, high in zip(ys, ys[1:]))
        text = mim.describe(case)
        off = {int(number) - 1 for number in re.findall(r"the centroid of group (\d) lies", text)}
        assert ("exactly" in text) == (not off)
        for group, count in enumerate(case.units):
            mine = [(x, y, point) for x, y, point, top_net, bottom_net in units if top_net == f"TOP{group + 1}"]
            assert all(bottom_net == f"BOT{group + 1}" for _, _, _, top_net, bottom_net in units
                       if top_net == f"TOP{group + 1}")
            assert len(mine) == count, case.cell
            row = sum(ys.index(y) for _, y, _ in mine) / count - (len(ys) - 1) / 2
            column = sum(xs.index(x) for x, _, _ in mine) / count - (len(xs) - 1) / 2
            if group not in off:
                assert (row, column) == (0, 0), (case.cell, group)
            else:
                assert 0 < max(abs(row), abs(column)) <= 1, (case.cell, group)
            assert abs(sum(point.x for *_, point in mine) / count - middle[0]) <= pitch_x, (case.cell, group)
            assert abs(sum(point.y for *_, point in mine) / count - middle[1]) <= pitch_y, (case.cell, group)
        dummies = [unit for unit in units if unit[3] == mim.DUMMY]
        assert all(unit[4] == mim.DUMMY for unit in dummies)
        assert len(units) == len(dummies) + sum(case.units)
        if case.units[0] != case.units[1] and all(count % 2 for count in case.units):
            orders.add(tuple(case.units))
    assert {(3, 11), (11, 3)} <= orders


# ------------------------------------------------------------------ finger splitting
@pytest.mark.parametrize("w, fingers, limit, step, expected", [
    (50.0, 1, 5.0, 1, 10),
    (50.01, 1, 5.0, 1, 11),
    (51.0, 1, 5.0, 2, 12),
    (2.0, 1, 5.0, 1, 1),
    (2.0, 3, 5.0, 1, 3),
    (5.0, 1, 5.0, 2, 2),
])
def test_split_fingers(w, fingers, limit, step, expected):
    assert layout.split_fingers(w, fingers, limit, step) == expected
