# ----------------------------------------------------------------------------
# test_layout.py : mirror order, drawn ports, tap reach and guard rings
# ----------------------------------------------------------------------------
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


# ------------------------------------------------------------------ latch-up reach
def tap_reach(diffusion, taps):
    """The farthest any point of one diffusion polygon lies from the nearest tap, in nm."""
    if taps.is_empty():
        raise ValueError("no tap shapes to measure from")
    shape = db.Region(diffusion)
    low, high = 0, max(shape.bbox().width(), shape.bbox().height()) + taps.bbox().width() + taps.bbox().height()
    if not (shape - taps.sized(high)).is_empty():
        raise ValueError("diffusion lies beyond every tap")
    while high - low > 1:
        middle = (low + high) // 2
        if (shape - taps.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def diffusion_and_taps(path, cell):
    layout_ = read(path)
    top = layout_.cell(cell)
    diffusion = db.Region(top.begin_shapes_rec(layout_.layer(*tech.DIFF))).merged()
    taps = db.Region(top.begin_shapes_rec(layout_.layer(*tech.TAP))).merged()
    return diffusion, taps


@pytest.mark.parametrize("gap, inside", [(14995, True), (15000, True), (15005, False)])
def test_tap_reach_just_either_side_of_the_limit(gap, inside):
    taps = db.Region(db.Box(0, 0, 50000, 600))
    diffusion = db.Box(10000, 600 + gap - 4000, 12000, 600 + gap)
    reach = tap_reach(db.Polygon(diffusion), taps)
    assert reach == gap
    assert (reach <= tech.LATCHUP_UM * 1000) == inside


def test_tap_reach_takes_the_nearer_of_two_taps():
    below, above = db.Box(0, 0, 50000, 600), db.Box(0, 40000, 50000, 40600)
    for taps in (db.Region(below) + db.Region(above), db.Region(above) + db.Region(below)):
        assert tap_reach(db.Polygon(db.Box(0, 10000, 1000, 12000)), taps) == 11400


def test_tap_reach_without_taps_fails():
    with pytest.raises(ValueError, match="no tap shapes"):
        tap_reach(db.Polygon(db.Box(0, 0, 1000, 1000)), db.Region())


def test_every_mirror_diffusion_lies_within_the_latch_up_reach(built, case_list):
    limit = tech.LATCHUP_UM * 1000
    for case in case_list:
        if case.kind != "mirror":
            continue
        diffusion, taps = diffusion_and_taps(built[case.cell], case.cell)
        assert not diffusion.is_empty() and not taps.is_empty(), case.cell
        for polygon in diffusion.each():
            reach = tap_reach(polygon, taps)
            assert reach <= limit, (case.cell, polygon.bbox(), reach)


def test_wide_single_finger_unit_is_drawn_in_reach(built, case_list):
    wide = [case for case in case_list if case.kind == "mirror" and case.unit_w >= 40 and case.fingers == 1]
    assert wide
    for case in wide:
        unit, cascode, *_ = mirror.devices(case)
        assert unit.nf > 1 and cascode.nf > 1
        diffusion, taps = diffusion_and_taps(built[case.cell], case.cell)
        assert max(tap_reach(polygon, taps) for polygon in diffusion.each()) <= tech.LATCHUP_UM * 1000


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


@pytest.mark.parametrize("fingers", [1, 3, 0])
def test_finger_order_refuses_odd_counts(fingers):
    with pytest.raises(ValueError, match="even finger count"):
        pair.finger_order(fingers)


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
    main = next(inst for inst in top.each_inst() if inst.cell.name.endswith(f"_nf{2 * case.fingers}"))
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
    for case in case_list:
        if case.kind != "pair":
            continue
        order = drawn_finger_order(read(built[case.cell]), case)
        assert order == pair.finger_order(case.fingers, case.first)
        firsts.add(case.first)
    assert firsts == {"A", "B"}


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


# ------------------------------------------------------------------ MiM array
from gamutcells.primitives import mim  # noqa: E402


def group_centroid(grid, group):
    cells = [(row, column) for row, line in enumerate(grid) for column, name in enumerate(line) if name == group]
    return (sum(row for row, _ in cells) / len(cells), sum(column for _, column in cells) / len(cells)), len(cells)


@pytest.mark.parametrize("counts", [[2, 200], [200, 2], [1, 8], [8, 1], [2, 2], [4, 6]])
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


def test_mim_two_odd_groups_fail():
    with pytest.raises(ValueError, match="at most one group with an odd"):
        mim.centroid_grid([1, 3])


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
