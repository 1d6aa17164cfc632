# ----------------------------------------------------------------------------
# test_block.py : gc_integrator's schematic, read back from its netlist
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from gamutcells.blocks.integrator import block, design, devices, sizing

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / f"{block.BLOCK.cell}.spice"
BLOCKS  = set(block.BLOCK.blocks)


@pytest.fixture(scope="module")
def instances():
    """(name, nets, cell) of every instance of the committed block netlist."""
    text = NETLIST.read_text()
    body = re.search(rf"(?ms)^\.subckt {block.BLOCK.cell} .*?^\.ends", text)
    assert body, f"{NETLIST} holds no .subckt {block.BLOCK.cell}"
    found = []
    for line in body.group(0).splitlines():
        if line.lower().startswith("x"):
            name, *nets, cell = line.split()
            found.append((name, nets, cell))
    return found


@pytest.fixture(scope="module")
def result():
    return sizing.size(design.load(), devices.load(), design.limits())


def switch_ports(nets):
    """A, B, CLK, CLKB and the wells (one for an n switch, two for a gate) of a switch instance."""
    a, b, clk, clkb, *wells = nets
    return a, b, clk, clkb, wells


# ------------------------------------------------------------------ ports and parts
def test_ports_in_order_with_their_directions():
    text = NETLIST.read_text()
    assert text.startswith(f"* generated from xschem/{block.BLOCK.cell}.sch by python3 -m gamutcells.blocks.build")
    assert re.search(rf"(?m)^\.subckt {block.BLOCK.cell} {' '.join(block.BLOCK.ports)}$", text)
    info = dict(item.split(":") for item in re.search(r"(?m)^\*\.PININFO (.*)$", text).group(1).split())
    assert [name for name, kind in info.items() if kind == "O"] == ["OUT", "RAMP"]
    assert {name for name, kind in info.items() if kind == "B"} == {"VDD", "VSS"}


def test_every_instance_is_a_part_of_the_sizing(instances, result):
    cells = {f"gc_{part.kind}_{name}" for name, part in result.parts.items()}
    for name, _, cell in instances:
        assert cell in cells | BLOCKS, f"{name} instantiates {cell}, which the sizing does not draw"
    assert {cell for _, _, cell in instances} >= BLOCKS


def test_switch_counts_follow_the_sizing(instances, result):
    used = {}
    for _, _, cell in instances:
        used[cell] = used.get(cell, 0) + 1
    for name in ("g_out", "c2_plate", "caux_plate", "c1_switch", "clr_switch", "preset", "preset_vcm"):
        assert used.get(f"gc_switch_{name}", 0) == result.parts[name].count, name


# ------------------------------------------------------------------ IN and its guard
def test_switches_on_in_have_their_wells_on_vcm(instances):
    by_name = {name: (nets, cell) for name, nets, cell in instances}
    assert set(block.IN_SWITCHES) <= set(by_name)
    for name, part in block.IN_SWITCHES.items():
        nets, cell = by_name[name]
        a, b, _, _, wells = switch_ports(nets)
        assert cell == f"gc_switch_{part}"
        assert wells == ["VCM", "VCM"], name
        assert {a, b} & set(block.IN_NETS), f"{name} touches no node that joins IN"


def test_no_other_switch_has_a_diffusion_only_on_in_nets(instances):
    # a switch whose both sides sit at IN or VCM is guarded; one with a side on OUT or C1B is not,
    # because that side moves by the whole swing against a well on VCM
    quiet = set(block.IN_NETS) | {"VCM"}
    for name, nets, cell in instances:
        if not cell.startswith("gc_switch_"):
            continue
        a, b, _, _, wells = switch_ports(nets)
        if {a, b} <= quiet:
            assert name in block.IN_SWITCHES, f"{name} joins {a} and {b} outside IN's guard"
        else:
            assert "VCM" not in wells, f"{name} has a side on {a if a not in quiet else b} and a well on VCM"


def test_each_guarded_switch_has_a_deep_nwell_guard_case():
    guarded = {guard["enclose"]: guard for guard in block.BLOCK.guards}
    for part in set(block.IN_SWITCHES.values()):
        guard = guarded.get(f"gc_switch_{part}")
        assert guard is not None, part
        assert guard["deep_nwell"] and guard["ring"] == "p"


# ------------------------------------------------------------------ phases
def test_out_is_preset_to_vcm_only_between_the_phases(instances):
    by_name = {name: (nets, cell) for name, nets, cell in instances}
    out_side, out_cell = by_name["xpre_rst"]
    vcm_side, vcm_cell = by_name["xpre_vcm"]
    assert (out_cell, vcm_cell) == ("gc_switch_preset", "gc_switch_preset_vcm")
    assert switch_ports(out_side)[:4] == ("OUT", "PRE", "RST", "RSTB")

    # the PMOS conducts with its gate CLKB low, so it is closed while RSTE is low
    assert switch_ports(vcm_side)[:4] == ("PRE", "VCM", "RSTEB", "RSTE")
    assert [nets for nets, cell in by_name.values() if "PRE" in nets] == [out_side, vcm_side]


def test_c1_is_opened_at_both_plates_and_cleared_by_clr(instances):
    by_name = {name: nets for name, nets, _ in instances}
    assert switch_ports(by_name["xc1_in"])[:4] == ("IN", "C1A", "RSTB", "RST")
    assert switch_ports(by_name["xc1_out"])[:4] == ("OUT", "C1B", "RSTB", "RST")
    assert switch_ports(by_name["xclr_c1"])[:4] == ("C1A", "C1B", "CLR", "CLRB")
    assert switch_ports(by_name["xclr_in"])[:4] == ("IN", "VCM", "CLR", "CLRB")
    assert switch_ports(by_name["xg_out"])[:4] == ("G", "OUT", "RSTE", "RSTEB")
    assert by_name["xc1aux"] == ["C1A", "C1B", "G", "AUXP", "VSS"]
