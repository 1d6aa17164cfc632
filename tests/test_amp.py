# ----------------------------------------------------------------------------
# test_amp.py : gc_integrator_amp as drawn and netlisted
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gamutcells import cases
from gamutcells.blocks import assembly
from gamutcells.blocks.integrator import amp, sizing
from gamutcells.blocks import build as blocks
from gamutcells.checks import ring
from layout_trace import labels, trace

ROOT = Path(__file__).resolve().parent.parent



@pytest.fixture(scope="module")
def built(integrator_built):
    return integrator_built


# ------------------------------------------------------------------ ring
def test_ring_check_passes_on_g(built):
    out, written, _ = built
    done = subprocess.run([sys.executable, "-m", "gamutcells.checks.ring", str(written[amp.BLOCK.cell]), "G",
                           "--cell", amp.BLOCK.cell], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith("PASS G:") and "gc_guard_ring_m1" in done.stdout


def test_ring_check_finds_every_gate_finger_of_m1(built):
    out, written, _ = built
    (result,) = ring.check(written[amp.BLOCK.cell], ["G"], amp.BLOCK.cell, ["gc_guard_ring_m1"])
    assert result.passed and result.rings == ["gc_guard_ring_m1"]
    assert result.regions >= 10


# ------------------------------------------------------------------ ports read back
def test_amp_ports_are_its_labels(built):
    out, written, _ = built
    layout = db.Layout()
    layout.read(str(written[amp.BLOCK.cell]))
    top = layout.cell(amp.BLOCK.cell)
    found = labels(layout, top)
    assert sorted(text for text, _, _ in found) == sorted(amp.BLOCK.ports)


def test_amp_nets_join_the_part_ports(built):
    out, written, _ = built
    layout = db.Layout()
    layout.read(str(written[amp.BLOCK.cell]))
    top = layout.cell(amp.BLOCK.cell)
    probe = trace(layout, top)

    # each part's labels, placed
    placed = {}
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        placed[cell.name] = labels(layout, cell, instance.trans)
    parts = dict(amp.BLOCK.parts)
    assert sorted(placed) == sorted(parts.values())

    nets = {}
    for net, members in amp.BLOCK.nets.items():
        found = set()
        for member in members:
            part, port = member.split(".")
            points = [probe(spec, point) for text, spec, point in placed[parts[part]] if text == port]
            assert points, f"{member} has no label"
            found.add(next(point for point in points if point is not None))
        assert len(found) == 1, f"{net} is split into {len(found)} nets"
        nets[net] = found.pop()
    assert len(set(nets.values())) == len(nets)

    for text, spec, point in labels(layout, top):
        assert probe(spec, point) == nets[text]


def part_nets(built):
    """The traced net of every part port of the amplifier, keyed by "part.PORT"."""
    out, written, _ = built
    layout = db.Layout()
    layout.read(str(written[amp.BLOCK.cell]))
    top = layout.cell(amp.BLOCK.cell)
    probe = trace(layout, top)
    parts = {cell: name for name, cell in amp.BLOCK.parts}
    found = {}
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        for text, spec, point in labels(layout, cell, instance.trans):
            net = probe(spec, point)
            if net is not None:
                found.setdefault(f"{parts[cell.name]}.{text}", net)
    return found


def test_cascode_gate_is_on_the_vcasn_diode(built):
    nets = part_nets(built)
    gate = nets["cascode.CLK"]
    assert nets["vcasn.A"] == gate and nets["vcasn.CLK"] == gate and nets["pbias.OUT3"] == gate
    assert nets["vcasn.B"] == nets["m1.TAIL"]
    assert gate not in (nets["cascode.A"], nets["cascode.B"], nets["m1.TAIL"])


def test_cascode_lies_between_the_drain_of_m1_and_out(built):
    nets = part_nets(built)
    assert nets["cascode.B"] == nets["m1.OUTP"]
    assert nets["cascode.A"] == nets["pbias.OUT2"]
    assert nets["m1.OUTP"] != nets["pbias.OUT2"]


def test_switch_dummies_are_held_off_on_vss(built):
    nets = part_nets(built)
    vss = nets["m1.TAIL"]
    assert nets["cascode.CLKB"] == vss and nets["vcasn.CLKB"] == vss
    assert nets["cascode.BODY"] == vss and nets["vcasn.BODY"] == vss


def test_amp_is_two_rows_of_parts_without_overlap(built):
    out, written, _ = built
    layout = db.Layout()
    layout.read(str(written[amp.BLOCK.cell]))
    top = layout.cell(amp.BLOCK.cell)
    boxes = [instance.bbox() for instance in top.each_inst()]
    assert len(boxes) == len(amp.BLOCK.parts)
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            assert not first.overlaps(second)
    assert len({box.bottom for box in boxes}) == len(amp.BLOCK.rows)

    # the tracks lie over the parts, so the block is little more than its parts
    parts = sum(box.area() for box in boxes)
    assert top.bbox().area() <= 1.3 * parts


def test_amp_has_no_cell_named_twice(built):
    out, written, _ = built
    layout = db.Layout()
    layout.read(str(written[amp.BLOCK.cell]))
    names = [cell.name for cell in layout.each_cell()]
    assert len(names) == len(set(names))
    assert not [name for name in names if "$" in name]


# ------------------------------------------------------------------ netlists and case file
def test_amp_netlist_ports_in_order(built):
    out, _, _ = built
    text = (out / "netlist" / f"{amp.BLOCK.cell}.spice").read_text()
    assert text.startswith(f"* generated from xschem/{amp.BLOCK.cell}.sch by python3 -m gamutcells.blocks.build")
    assert re.search(r"(?m)^\.subckt gc_integrator_amp IREF G OUT PDAC NDAC VDD VSS$", text)
    assert re.findall(r"(?m)^x\S+ .* (gc_\w+)$", text) == ["gc_mirror_nbias", "gc_mirror_pbias", "gc_pair_m1",
                                                         "gc_switch_m1_cascode", "gc_switch_vcasn", "gc_mim_line_caps"]


def test_amp_netlist_puts_the_cascode_between_m1_and_out(built):
    out, _, _ = built
    text = (out / "netlist" / f"{amp.BLOCK.cell}.spice").read_text()
    lines = {line.split()[0]: line.split()[1:-1] for line in text.splitlines() if line.startswith("x")}
    assert lines["xm1"] == ["G", "VSS", "XD", "VSS", "VSS", "VSS"]
    assert lines["xcascode"] == ["OUT", "XD", "VCASN", "VSS", "VSS"]
    assert lines["xvcasn"] == ["VCASN", "VSS", "VCASN", "VSS", "VSS"]
    assert lines["xpbias"] == ["PIN", "NDAC", "OUT", "VCASN", "PVB", "VDD", "VDD"]


def _body(text):
    return [line for line in text.splitlines() if not line.startswith(("* generated", "** sch_path"))]


def test_committed_netlists_are_the_built_ones(built):
    out, _, netlists = built
    assert netlists
    for spice in netlists:
        committed = ROOT / "netlist" / spice.name
        assert committed.is_file(), f"{committed.name} is not committed"
        assert _body(committed.read_text()) == _body(spice.read_text()), f"{spice.name} differs"


def test_part_file_adds_the_guard_of_m1(built):
    out, _, _ = built
    found = {case.cell: case for case in cases.load(out / "integrator" / "parts.toml")}
    guard = found["gc_guard_m1"]
    assert guard.ring == "p" and guard.enclose == "gc_pair_m1"
    assert {"gc_mirror_nbias", "gc_mirror_pbias", "gc_pair_m1", "gc_switch_m1_cascode", "gc_switch_vcasn"} <= set(found)
    assert found["gc_switch_m1_cascode"].type == "n" and found["gc_switch_vcasn"].type == "n"
    assert found["gc_mirror_pbias"].output_units[2] == 2


# ------------------------------------------------------------------ faults
def test_unknown_port_of_a_part_fails(built, monkeypatch):
    out, _, _ = built
    part_cases = cases.load(out / "integrator" / "parts.toml")
    drawn = assembly.part_canvases(part_cases, out, [cell for _, cell in amp.BLOCK.parts])
    monkeypatch.setitem(amp.BLOCK.nets, "G", ["m1.GATE"])
    with pytest.raises(assembly.AssemblyError, match="has no port GATE"):
        amp.BLOCK.draw(drawn)


def test_missing_part_fails(built):
    out, _, _ = built
    part_cases = cases.load(out / "integrator" / "parts.toml")
    drawn = assembly.part_canvases(part_cases, out, ["gc_mirror_nbias", "gc_mirror_pbias"])
    with pytest.raises(assembly.AssemblyError, match="no drawn part"):
        amp.BLOCK.draw(drawn)


def test_sizing_fault_ends_the_build(tmp_path, monkeypatch, capsys):
    def refuse(*_):
        raise sizing.SizingError("gain", "no M1 keeps the gain")

    monkeypatch.setattr(sizing, "size", refuse)
    assert blocks.main(["integrator", "--out", str(tmp_path)]) == 1
    assert "integrator: gain: no M1 keeps the gain" in capsys.readouterr().err


def test_unknown_design_ends_the_build(tmp_path, capsys):
    assert blocks.main(["nodesign", "--out", str(tmp_path)]) == 1
    assert "no design ['nodesign']" in capsys.readouterr().err


def test_part_netlists_name_the_block_build(built):
    out, _, netlists = built
    parts = [spice for spice in netlists if spice.stem in {cell for _, cell in amp.BLOCK.parts}]
    assert parts
    for spice in parts:
        first = spice.read_text().split("\n", 1)[0]
        assert first.endswith(f"by python3 -m gamutcells.blocks.build --out {out.as_posix()} "
                              f"(make blocks), do not edit"), first
