# ----------------------------------------------------------------------------
# test_dac.py : gc_integrator_dac as drawn, netlisted and counted
# ----------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from gamutcells import tech
from gamutcells.blocks.integrator import build as integrator
from gamutcells.blocks.integrator import dac, sizing

ROOT = Path(__file__).resolve().parent.parent

METALS = [tech.LI1, tech.MET1, tech.MET2, tech.MET3, tech.MET4]
CUTS   = [tech.MCON, tech.VIA1, tech.VIA2, tech.VIA3]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("integrator")
    written, netlists, _ = integrator.build(out)
    layout = db.Layout()
    layout.read(str(written[dac.CELL]))
    return out, written, netlists, layout, layout.cell(dac.CELL)


def trace(layout, top):
    """Metal nets from li1 to met4, and a probe of the net under a point."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [l2n.make_layer(layout.layer(*spec), f"m{index}") for index, spec in enumerate(METALS)]
    cuts = [l2n.make_layer(layout.layer(*spec), f"c{index}") for index, spec in enumerate(CUTS)]

    # a via3 on a MiM top plate lands on capm, not on the bottom plate's met3
    capm = l2n.make_layer(layout.layer(*tech.CAPM), "capm")
    cuts[-1] = cuts[-1] - capm
    l2n.register(cuts[-1], "c3_plain")
    for metal in metals:
        l2n.connect(metal)
    for index, cut in enumerate(cuts):
        l2n.connect(cut)
        l2n.connect(cut, metals[index])
        l2n.connect(cut, metals[index + 1])
    l2n.extract_netlist()

    # a net wholly inside one part is otherwise numbered within that part's own circuit
    l2n.netlist().flatten()

    def probe(spec, point):
        net = l2n.probe_net(metals[METALS.index(spec)], point)
        return None if net is None else net.cluster_id

    return probe


def labels(layout, cell, trans=db.Trans()):
    found = []
    for spec, label in tech.LABELS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, spec, trans * (shape.text.trans * db.Point())))
    return found


def part_nets(layout, top):
    """The net of every part port of the DAC, by part name and port."""
    probe = trace(layout, top)
    by_cell = {}
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        place = (instance.trans.disp.y, instance.trans.disp.x)
        by_cell.setdefault(cell.name, []).append((place, labels(layout, cell, instance.trans)))

    # parts of one cell are told apart by their place: rows bottom first, each left to right
    rows = {name: (index, row.index(name)) for index, row in enumerate(dac.ROWS) for name in row}
    cells = dict(dac.PARTS)
    found = {}
    for cell, placed in by_cell.items():
        names = sorted((name for name in cells if cells[name] == cell), key=rows.get)
        assert len(names) == len(placed), f"{cell} is placed {len(placed)} times for {names}"
        for name, (_, items) in zip(names, sorted(placed, key=lambda item: item[0])):
            for text, spec, point in items:
                net = probe(spec, point)
                if net is not None:
                    found[f"{name}.{text}"] = net
    return found, probe


# ------------------------------------------------------------------ ports and nets read back
def test_dac_ports_are_its_labels(built):
    *_, layout, top = built
    assert sorted(text for text, _, _ in labels(layout, top)) == sorted(dac.PORTS)


def test_dac_nets_join_their_part_ports_and_no_others(built):
    *_, layout, top = built
    found, probe = part_nets(layout, top)
    nets = {}
    for net, members in dac.NETS.items():
        ids = {found[member] for member in members}
        assert len(ids) == 1, f"{net} is split into {len(ids)} nets"
        nets[net] = ids.pop()
    assert len(set(nets.values())) == len(nets)
    for text, spec, point in labels(layout, top):
        assert probe(spec, point) == nets[text]


def test_c2p_reaches_only_the_top_plates_of_c2(built):
    *_, layout, top = built
    found, _ = part_nets(layout, top)
    c2p = found["c23.TOP1"]
    assert [member for member, net in found.items() if net == c2p] == ["c23.TOP1"]


def test_ramp_joins_c3_c2_the_reset_gate_and_both_steering_switches(built):
    *_, layout, top = built
    found, _ = part_nets(layout, top)
    ramp = {member for member, net in found.items() if net == found["c23.TOP2"]}
    assert ramp == {"c23.TOP2", "c23.BOT1", "ramp_reset.A", "source_ramp.B", "sink_ramp.B"}


def test_sink_filter_switch_stands_in_deep_nwell(built):
    *_, layout, top = built
    names = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    assert "gc_guard_filter_sink" in names and "gc_switch_filter_sink" not in names
    guard = layout.cell("gc_guard_filter_sink")
    assert not guard.bbox(layout.layer(*tech.DNWELL)).empty()


# ------------------------------------------------------------------ netlists
def test_committed_dac_netlist_is_the_built_one(built):
    out, _, netlists, *_ = built
    spice = next(path for path in netlists if path.name == f"{dac.CELL}.spice")
    committed = (ROOT / "netlist" / spice.name).read_text()
    assert committed.replace("--out build ", "") == spice.read_text().replace(f"--out {out.as_posix()} ", "")


def test_dac_netlist_ports_in_order(built):
    out, _, netlists, *_ = built
    text = (out / "netlist" / f"{dac.CELL}.spice").read_text()
    assert f".subckt {dac.CELL} {' '.join(dac.PORTS)}\n" in text


# ------------------------------------------------------------------ C3 count
def test_c3_file_is_read_back(tmp_path):
    path = integrator.write_c3(tmp_path / "c3.toml", 193, 1234.56, "test")
    assert sizing.c3_count(196, path) == (193, 1234.6)
    assert path.read_text().startswith("# generated by test")


def test_committed_c3_count_is_the_drawn_one():
    units, cp_ff = sizing.c3_count(0)
    assert units >= 1 and cp_ff > 0
    result = sizing.size(*_inputs())
    assert result.parts["c23"].keys["units"] == [2, units]


def _inputs():
    from gamutcells.blocks.integrator import design, devices
    return design.load(), devices.load(), design.limits()


def test_missing_c3_file_gives_the_nominal_count(tmp_path):
    assert sizing.c3_count(196, tmp_path / "none.toml") == (196, None)


@pytest.mark.parametrize("text", [
    "units = 196\ncp_ff = \n",
    "units = 196\n",
    "units = 196\ncp_ff = 12.0\nextra = 1\n",
    "units = 196.0\ncp_ff = 12.0\n",
    "units = 0\ncp_ff = 12.0\n",
    "units = true\ncp_ff = 12.0\n",
    "units = 196\ncp_ff = -1.0\n",
    "units = 196\ncp_ff = \"12\"\n",
])
def test_garbled_c3_file_fails(tmp_path, text):
    path = tmp_path / "c3.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.c3_count(196, path)


def test_c3_count_rounds_to_alpha():
    found = {"c2_ff": 100.0, "cp_ff": 1000.0, "unit_ff": 50.0}
    assert integrator.c3_units(found, 100.0) == 178
    assert integrator.c3_units({**found, "cp_ff": 1024.0}, 100.0) == 178
    assert integrator.c3_units({**found, "cp_ff": 1026.0}, 100.0) == 177


def test_c3_count_with_no_room_fails():
    with pytest.raises(integrator.BuildError):
        integrator.c3_units({"c2_ff": 100.0, "cp_ff": 10000.0, "unit_ff": 50.0}, 100.0)


def test_extracted_netlist_with_no_mim_fails():
    with pytest.raises(integrator.BuildError):
        integrator.mim_devices("X0 A B C D sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n")


def test_mim_device_with_no_size_fails():
    with pytest.raises(integrator.BuildError):
        integrator.mim_devices("X1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 l=4.81\n")


@pytest.mark.parametrize("cell", ["gc_integrator_amp", "gc_integrator_dac"])
def test_block_met4_keeps_its_spacing_within_a_net_too(cell):
    """Verticals of one net that stand closer than the rule are joined, as the rule counts them too."""
    import klayout.db as db

    from gamutcells import tech

    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is not built; run make integrator"
    drawn = db.Layout()
    drawn.read(str(path))
    top = drawn.cell(cell)
    met4 = db.Region(top.begin_shapes_rec(drawn.layer(*tech.MET4))).merged()
    assert met4.space_check(tech.MET4_SPACE).count() == 0
