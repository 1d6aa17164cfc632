# ----------------------------------------------------------------------------
# test_assembly.py : row assembly of primitive cells and its wiring
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from gamutcells import build as builder
from gamutcells import cases, tech
from gamutcells.blocks import assembly

PARTS_TOML = """kit = "sky130A"

[[mirror]]
name         = "a"
type         = "n"
unit_w       = 0.42
unit_l       = 0.5
cascode_w    = 0.42
cascode_l    = 0.5
input_units  = 1
output_units = [2, 2]

[[pair]]
name     = "b"
type     = "n"
finger_w = 1.0
l        = 0.5
"""

NETS  = {"X": ["a.OUT1", "b.TAIL"], "Y": ["a.OUT2"], "Z": ["b.OUTP"]}
PORTS = ["X", "Y", "Z"]

# metal and cut layers, lowest first, and the cut between each pair of metals
METALS = [tech.LI1, tech.MET1, tech.MET2, tech.MET3, tech.MET4]
CUTS   = [tech.MCON, tech.VIA1, tech.VIA2, tech.VIA3]


# ------------------------------------------------------------------ helpers
@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    out = tmp_path_factory.mktemp("assembly")
    path = out / "parts.toml"
    path.write_text(PARTS_TOML)
    found = cases.load(path)
    builder.build(path, out)
    drawn = assembly.part_canvases(found, out, ["gc_mirror_a", "gc_pair_b"])
    return [("a", drawn["gc_mirror_a"]), ("b", drawn["gc_pair_b"])]


@pytest.fixture(scope="module")
def block(parts, tmp_path_factory):
    made = assembly.Assembly("gc_test_block", parts, NETS, PORTS)
    canvas = made.draw()
    gds = tmp_path_factory.mktemp("block") / "gc_test_block.gds"
    canvas.write(gds)
    return made, gds


def trace(gds, cell):
    """Metal nets of a GDS, li1 to met4, with a probe of the net under a point of a metal."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [l2n.make_layer(layout.layer(*spec), f"m{index}") for index, spec in enumerate(METALS)]
    cuts = [l2n.make_layer(layout.layer(*spec), f"c{index}") for index, spec in enumerate(CUTS)]
    for metal in metals:
        l2n.connect(metal)
    for index, cut in enumerate(cuts):
        l2n.connect(cut)
        l2n.connect(cut, metals[index])
        l2n.connect(cut, metals[index + 1])
    l2n.extract_netlist()

    def probe(spec, point):
        net = l2n.probe_net(metals[METALS.index(spec)], point)
        assert net is not None, f"no {spec} shape under {point}"
        return net.cluster_id

    return layout, top, probe


def port_net(made, probe, member):
    part, port = member.split(".")
    placed = made.parts[part]
    spec, x, y = placed.canvas.ports[port]
    return probe(spec, placed.transform * db.Point(x, y))


def top_labels(layout, top):
    found = {}
    for spec, label in tech.LABELS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (spec, shape.text.trans * db.Point())
    return found


# ------------------------------------------------------------------ wiring read back
def test_joined_ports_are_one_net(block):
    made, gds = block
    layout, top, probe = trace(gds, "gc_test_block")
    assert port_net(made, probe, "a.OUT1") == port_net(made, probe, "b.TAIL")


def test_unjoined_ports_are_apart(block):
    made, gds = block
    layout, top, probe = trace(gds, "gc_test_block")
    nets = [port_net(made, probe, member) for member in ("a.OUT1", "a.OUT2", "b.OUTP")]
    assert len(set(nets)) == 3


def test_block_ports_are_labelled_on_their_nets(block):
    made, gds = block
    layout, top, probe = trace(gds, "gc_test_block")
    labels = top_labels(layout, top)
    assert sorted(labels) == sorted(PORTS)
    for net, members in NETS.items():
        spec, point = labels[net]
        assert probe(spec, point) == port_net(made, probe, members[0])


def test_parts_do_not_overlap(block):
    made, _ = block
    boxes = [part.transform * part.canvas.bbox() for part in made.parts.values()]
    assert boxes[0].right + assembly.CELL_GAP <= boxes[1].left


# ------------------------------------------------------------------ rows
@pytest.fixture(scope="module")
def stacked(parts, tmp_path_factory):
    made = assembly.Assembly("gc_test_rows", parts, NETS, PORTS, rows=[["b"], ["a"]])
    canvas = made.draw()
    gds = tmp_path_factory.mktemp("rows") / "gc_test_rows.gds"
    canvas.write(gds)
    return made, gds


def test_rows_are_placed_bottom_first(stacked):
    made, _ = stacked
    lower = made.parts["b"].transform * made.parts["b"].canvas.bbox()
    upper = made.parts["a"].transform * made.parts["a"].canvas.bbox()
    assert lower.top + assembly.ROW_GAP == upper.bottom
    assert lower.left == upper.left


def test_rows_join_their_nets(stacked):
    made, gds = stacked
    layout, top, probe = trace(gds, "gc_test_rows")
    assert port_net(made, probe, "a.OUT1") == port_net(made, probe, "b.TAIL")
    nets = [port_net(made, probe, member) for member in ("a.OUT1", "a.OUT2", "b.OUTP")]
    assert len(set(nets)) == 3
    labels = top_labels(layout, top)
    for net, members in NETS.items():
        spec, point = labels[net]
        assert probe(spec, point) == port_net(made, probe, members[0])


def test_tracks_keep_clear_of_part_met3(stacked):
    made, _ = stacked
    half = assembly.TRACK_WIDTH // 2
    for net, (left, right, y) in made.tracks.items():
        track = db.Region(db.Box(left, y - half, right, y + half))
        near = made.parts_met3.sized(assembly.CLEARANCE[tech.MET3] - 1)
        assert (track & near).is_empty(), f"track {net} comes near the met3 of a part"


def test_tracks_of_two_nets_keep_their_spacing(stacked):
    made, _ = stacked
    half = assembly.TRACK_WIDTH // 2
    boxes = {net: db.Region(db.Box(left, y - half, right, y + half)) for net, (left, right, y) in made.tracks.items()}
    nets = list(boxes)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            assert (boxes[first].sized(assembly.CLEARANCE[tech.MET3] - 1) & boxes[second]).is_empty()


def test_verticals_reach_their_tracks(stacked):
    made, _ = stacked
    for stack in made.stacks:
        _, _, y = made.tracks[stack.net]
        assert stack.bottom <= y - assembly.TRACK_WIDTH // 2 and y + assembly.TRACK_WIDTH // 2 <= stack.top
        assert stack.top - stack.bottom >= assembly.VERTICAL_MIN_LEN


# ------------------------------------------------------------------ faults
def test_part_left_out_of_the_rows_fails(parts):
    with pytest.raises(assembly.AssemblyError, match="must hold every part"):
        assembly.Assembly("gc_test_block", parts, NETS, PORTS, rows=[["a"]])


def test_part_in_two_rows_fails(parts):
    with pytest.raises(assembly.AssemblyError, match="must hold every part"):
        assembly.Assembly("gc_test_block", parts, NETS, PORTS, rows=[["a", "b"], ["b"]])


def test_empty_row_fails(parts):
    with pytest.raises(assembly.AssemblyError, match="no row may be empty"):
        assembly.Assembly("gc_test_block", parts, NETS, PORTS, rows=[["a", "b"], []])


def test_track_with_no_clear_height_fails(parts, monkeypatch):
    made = assembly.Assembly("gc_test_block", parts, NETS, PORTS)
    made._place()
    made._metal()
    for net, member in sorted(((net, member) for net, items in NETS.items() for member in items),
                              key=made._freedom):
        made._stack(net, member)
    # met3 over the whole block and past it leaves no height for any track
    made.parts_met3 = db.Region(made.canvas.bbox().enlarged(10000, 10000))
    with pytest.raises(assembly.AssemblyError, match="finds no height"):
        made._tracks()


def test_unknown_port_fails(parts):
    with pytest.raises(assembly.AssemblyError, match="has no port NOPE"):
        assembly.Assembly("gc_test_block", parts, {"X": ["a.NOPE", "b.TAIL"]}, ["X"])


def test_unknown_part_fails(parts):
    with pytest.raises(assembly.AssemblyError, match="names no part"):
        assembly.Assembly("gc_test_block", parts, {"X": ["c.IN", "b.TAIL"]}, ["X"])


def test_port_on_two_nets_fails(parts):
    with pytest.raises(assembly.AssemblyError, match="is on nets X and W"):
        assembly.Assembly("gc_test_block", parts, {"X": ["a.IN", "b.TAIL"], "W": ["a.IN", "b.INP"]}, ["X"])


def test_block_port_that_is_no_net_fails(parts):
    with pytest.raises(assembly.AssemblyError, match="block port Q is no net"):
        assembly.Assembly("gc_test_block", parts, NETS, PORTS + ["Q"])


def test_lone_inner_port_fails(parts):
    with pytest.raises(assembly.AssemblyError, match="joins only a.IN"):
        assembly.Assembly("gc_test_block", parts, {"X": ["a.OUT1", "b.TAIL"], "W": ["a.IN"]}, ["X"])


# ------------------------------------------------------------------ verticals
def _pair(x_apart):
    made = assembly.Assembly.__new__(assembly.Assembly)
    made.canvas = type("Named", (), {"name": "gc_test_block"})()
    made.stacks = [assembly.Stack("X", "a.OUT1", tech.MET2, 0, 0, 10000),
                   assembly.Stack("Y", "a.OUT2", tech.MET2, x_apart, 0, 10000)]
    return made


def test_verticals_at_their_pitch_pass():
    _pair(assembly.VERTICAL_WIDTH + assembly.VERTICAL_SPACE)._check_verticals()


def test_verticals_just_inside_their_pitch_fail():
    with pytest.raises(assembly.AssemblyError, match="X and Y touch"):
        _pair(assembly.VERTICAL_WIDTH + assembly.VERTICAL_SPACE - 5)._check_verticals()


def test_verticals_of_one_net_may_touch():
    made = _pair(100)
    made.stacks[1].net = "X"
    made._check_verticals()


def test_drawn_verticals_keep_their_pitch(block):
    made, _ = block
    xs = sorted(stack.x for stack in made.stacks)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= assembly.VERTICAL_WIDTH + assembly.VERTICAL_SPACE
