# ----------------------------------------------------------------------------
# test_schematic.py : case schematics and their LVS netlists
# ----------------------------------------------------------------------------
import re

import pytest

from gamutcells import cases, schematic
from gamutcells.primitives import pair as pair_module

CASES = """
kit = "sky130A"

[[mirror]]
name         = "tn"
type         = "n"
unit_w       = 2.0
unit_l       = 2.0
cascode_w    = 4.0
cascode_l    = 1.0
fingers      = 2
input_units  = 2
output_units = [2, 3]

[[mirror]]
name         = "tw"
type         = "n"
unit_w       = 2.0
unit_l       = 2.0
cascode_w    = 4.0
cascode_l    = 2.0
input_units  = 2
output_units = [2, 2]
wide_swing   = true
bias_w       = 1.0
bias_l       = 8.0

[[mirror]]
name         = "tp"
type         = "p"
unit_w       = 0.42
unit_l       = 0.5
cascode_w    = 0.42
cascode_l    = 0.5
output_units = [1, 1]
wide_swing   = true

[[mirror]]
name         = "t1"
type         = "n"
unit_w       = 2.0
unit_l       = 1.0
cascode_w    = 3.0
cascode_l    = 0.5
input_units  = 1
output_units = [1]

[[mirror]]
name         = "t4"
type         = "p"
unit_w       = 1.0
unit_l       = 0.5
cascode_w    = 1.0
cascode_l    = 1.0
input_units  = 2
output_units = [2, 4, 6, 8]

[[mirror]]
name         = "tx"
type         = "n"
unit_w       = 60.0
unit_l       = 1.0
cascode_w    = 30.0
cascode_l    = 0.5
input_units  = 2
output_units = [2, 2]

[[pair]]
name     = "tn"
type     = "n"
finger_w = 2.0
l        = 1.0
fingers  = 4

[[pair]]
name     = "tp"
type     = "p"
finger_w = 0.42
l        = 0.5
fingers  = 2
first    = "B"

[[pair]]
name     = "t1"
type     = "n"
finger_w = 0.42
l        = 0.5
fingers  = 1

[[pair]]
name     = "t1s"
type     = "p"
finger_w = 2.0
l        = 0.5
fingers  = 1

[[pair]]
name     = "t3"
type     = "n"
finger_w = 0.6
l        = 1.0
fingers  = 3

[[pair]]
name     = "tw"
type     = "n"
finger_w = 50.0
l        = 1.0
fingers  = 1

[[switch]]
name    = "tn"
type    = "n"
w       = 2.0
l       = 0.5
fingers = 2

[[switch]]
name  = "ta"
type  = "p"
w     = 2.0
l     = 0.5
dummy = "A"

[[switch]]
name    = "tb"
type    = "n"
w       = 3.0
l       = 1.0
fingers = 3
dummy   = "B"

[[switch]]
name  = "tg"
type  = "tg"
w     = 2.0
l     = 0.5

[[mim]]
name   = "t2x200"
unit_w = 4.81
unit_l = 4.81
units  = [2, 200]

[[mim]]
name   = "t1x8"
unit_w = 5.0
unit_l = 3.0
units  = [1, 8]

[[mim]]
name   = "t3x11"
unit_w = 4.81
unit_l = 4.81
units  = [3, 11]

[[mim]]
name   = "t1x1"
unit_w = 4.81
unit_l = 4.81
units  = [1, 1]

[[guard]]
name    = "tn"
enclose = "gc_mirror_tn"
ring    = "p"

[[guard]]
name       = "tnd"
enclose    = "gc_mirror_tn"
ring       = "p"
deep_nwell = true

[[guard]]
name    = "tpn"
enclose = "gc_pair_tn"
ring    = "p"

[[guard]]
name    = "tnp"
enclose = "gc_pair_tp"
ring    = "n"

[[guard]]
name       = "tdp"
enclose    = "gc_pair_tp"
deep_nwell = true

[[guard]]
name    = "tgp"
enclose = "gc_switch_tg"
ring    = "p"

[[guard]]
name       = "tgd"
enclose    = "gc_switch_tg"
deep_nwell = true

[[guard]]
name    = "tm"
enclose = "gc_mim_t1x8"
ring    = "n"
"""

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM  = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def case_list(tmp_path_factory):
    path = tmp_path_factory.mktemp("cases") / "cases.toml"
    path.write_text(CASES)
    return cases.load(path)


@pytest.fixture(scope="module")
def netlists(case_list, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return {path.stem: path.read_text() for path in schematic.build_netlists(case_list, build)}


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def values_of(case, by_cell=None):
    return schematic.case_template(case, by_cell or {})[1]


def template_of(case, by_cell=None):
    return schematic.case_template(case, by_cell or {})[0]


# ------------------------------------------------------------------ mirror
def test_known_case_devices_and_sizes(netlists):
    text = netlists["gc_mirror_tn"]
    assert re.search(r"(?m)^\.subckt gc_mirror_tn IN OUT1 OUT2 VB RAIL BODY$", text)
    assert devices(text) == [
        f"XMCI IN VB XIN BODY {NFET} L=1 W=4 nf=2 m=2",
        f"XMIN XIN IN RAIL BODY {NFET} L=2 W=2 nf=2 m=2",
        f"XMC1 OUT1 VB X1 BODY {NFET} L=1 W=4 nf=2 m=2",
        f"XMO1 X1 IN RAIL BODY {NFET} L=2 W=2 nf=2 m=2",
        f"XMC2 OUT2 VB X2 BODY {NFET} L=1 W=4 nf=2 m=3",
        f"XMO2 X2 IN RAIL BODY {NFET} L=2 W=2 nf=2 m=3",
    ]


def test_p_mirror_uses_the_pfet(netlists):
    lines = devices(netlists["gc_mirror_tp"])
    assert lines[1] == f"XMIN XIN IN RAIL BODY {PFET} L=0.5 W=0.42 nf=1 m=1"
    assert all(PFET in line for line in lines)


def test_netlists_hold_plain_numbers(netlists):
    for text in netlists.values():
        assert not re.search(r"\b(ad|as|pd|ps)=", text)
        assert "'" not in text and "{" not in text


def test_sch_path_is_relative(netlists, tmp_path):
    for text in netlists.values():
        assert not re.search(r"(?m)^\*\* sch_path: /", text)
    copy = schematic.ROOT / "build" / "schematic" / "gc_mirror_tn.sch"
    assert schematic._relative(copy) == "build/schematic/gc_mirror_tn.sch"


# ------------------------------------------------------------------ branches
def test_one_branch_split_into_half_width_units(netlists):
    text = netlists["gc_mirror_t1"]
    assert re.search(r"(?m)^\.subckt gc_mirror_t1 IN OUT1 VB RAIL BODY$", text)
    assert devices(text) == [
        f"XMCI IN VB XIN BODY {NFET} L=0.5 W=1.5 nf=1 m=2",
        f"XMIN XIN IN RAIL BODY {NFET} L=1 W=1 nf=1 m=2",
        f"XMC1 OUT1 VB X1 BODY {NFET} L=0.5 W=1.5 nf=1 m=2",
        f"XMO1 X1 IN RAIL BODY {NFET} L=1 W=1 nf=1 m=2",
    ]
    assert "OUT2" not in text and "X2" not in text


def test_four_branches(netlists):
    text = netlists["gc_mirror_t4"]
    assert re.search(r"(?m)^\.subckt gc_mirror_t4 IN OUT1 OUT2 OUT3 OUT4 VB RAIL BODY$", text)
    assert devices(text) == [
        f"XMCI IN VB XIN BODY {PFET} L=1 W=1 nf=1 m=2",
        f"XMIN XIN IN RAIL BODY {PFET} L=0.5 W=1 nf=1 m=2",
        f"XMC1 OUT1 VB X1 BODY {PFET} L=1 W=1 nf=1 m=2",
        f"XMO1 X1 IN RAIL BODY {PFET} L=0.5 W=1 nf=1 m=2",
        f"XMC2 OUT2 VB X2 BODY {PFET} L=1 W=1 nf=1 m=4",
        f"XMO2 X2 IN RAIL BODY {PFET} L=0.5 W=1 nf=1 m=4",
        f"XMC3 OUT3 VB X3 BODY {PFET} L=1 W=1 nf=1 m=6",
        f"XMO3 X3 IN RAIL BODY {PFET} L=0.5 W=1 nf=1 m=6",
        f"XMC4 OUT4 VB X4 BODY {PFET} L=1 W=1 nf=1 m=8",
        f"XMO4 X4 IN RAIL BODY {PFET} L=0.5 W=1 nf=1 m=8",
    ]


def test_wide_units_carry_their_split_finger_counts(netlists, case_list):
    from gamutcells.primitives import mirror

    case = next(case for case in case_list if case.cell == "gc_mirror_tx")
    unit, cascode = mirror.devices(case)
    assert unit.nf > 1 and cascode.nf > 1
    lines = devices(netlists["gc_mirror_tx"])
    assert f"XMIN XIN IN RAIL BODY {NFET} L=1 W=60 nf={unit.nf} m=2" in lines
    assert f"XMCI IN VB XIN BODY {NFET} L=0.5 W=30 nf={cascode.nf} m=2" in lines


@pytest.mark.parametrize("branches", [1, 2, 3, 4])
def test_copy_keeps_only_the_branches_in_use(case_list, tmp_path, branches):
    case = next(case for case in case_list if case.cell == "gc_mirror_t4")
    values = values_of(case)
    values["branches"] = branches
    text = schematic.write_case(template_of(case), values, tmp_path / "copy.sch").read_text()
    kept = {int(number) for number in re.findall(r"branch=(\d+)", text)}
    assert kept == set(range(1, branches + 1))
    assert ("lab=OUT4" in text) == (branches == 4)


@pytest.mark.parametrize("value, message", [
    (None, "draws 4 branches, so branches must be a whole number from 1 to 4, not None"),
    (0, "not 0"),
    (5, "not 5"),
    ("2", "not '2'"),
])
def test_bad_branch_count_fails(case_list, tmp_path, value, message):
    case = next(case for case in case_list if case.cell == "gc_mirror_t4")
    values = values_of(case)
    if value is None:
        del values["branches"]
    else:
        values["branches"] = value
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.write_case(template_of(case), values, tmp_path / "copy.sch")
    assert not (tmp_path / "copy.sch").exists()


def test_garbled_branch_tag_fails(case_list, tmp_path):
    case = next(case for case in case_list if case.cell == "gc_mirror_t4")
    template = tmp_path / "gc_mirror_p.sch"
    template.write_text(template_of(case).read_text().replace("branch=3}", "branch=three}", 1))
    with pytest.raises(schematic.SchematicError, match="branch=three is not a branch number"):
        schematic.write_case(template, values_of(case), tmp_path / "copy.sch")


def test_template_without_branches_needs_no_count(case_list, tmp_path):
    pair = next(case for case in case_list if case.cell == "gc_pair_tn")
    values = values_of(pair)
    assert "branches" not in values
    original = template_of(pair).read_text()
    copy = schematic.write_case(template_of(pair), values, tmp_path / "gc_pair_tn.sch").read_text()
    assert copy.count("\nC {") == original.count("\nC {")


# ------------------------------------------------------------------ bias device
def test_bias_device_only_with_wide_swing(netlists):
    assert not any(line.startswith("XMB ") for line in devices(netlists["gc_mirror_tn"]))
    assert f"XMB VB VB RAIL BODY {NFET} L=8 W=1 nf=1 m=1" in devices(netlists["gc_mirror_tw"])
    assert f"XMB VB VB RAIL BODY {PFET} L=2 W=0.42 nf=1 m=1" in devices(netlists["gc_mirror_tp"])


def test_bias_values_follow_wide_swing(case_list):
    by_name = {case.cell: case for case in case_list}
    assert values_of(by_name["gc_mirror_tn"])["bias_off"] == 1
    assert values_of(by_name["gc_mirror_tw"])["bias_off"] == 0


# ------------------------------------------------------------------ guards
def subckt(text, cell):
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text).group(1).split()


def instance(text):
    return re.search(r"(?m)^x1 (.*)$", text).group(1).split()


def test_p_ring_takes_the_mirror_body(netlists):
    pins = subckt(netlists["gc_mirror_tn"], "gc_mirror_tn")
    text = netlists["gc_guard_tn"]
    assert subckt(text, "gc_guard_tn") == [pin for pin in pins if pin != "BODY"] + ["RING"]
    assert instance(text) == [("RING" if pin == "BODY" else pin) for pin in pins] + ["gc_mirror_tn"]
    assert devices(text) == []


def test_deep_nwell_keeps_the_isolated_mirror_body(netlists):
    pins = subckt(netlists["gc_mirror_tn"], "gc_mirror_tn")
    text = netlists["gc_guard_tnd"]
    assert subckt(text, "gc_guard_tnd") == pins + ["NWRING", "RING"]
    assert instance(text) == pins + ["gc_mirror_tn"]


# ring kind and enclosed case: the guard's ports and the enclosed cell's pins as wired
@pytest.mark.parametrize("cell, ports, wired", [
    ("gc_guard_tpn", "INP INN OUTP OUTN TAIL RING", "INP INN OUTP OUTN TAIL RING gc_pair_tn"),
    ("gc_guard_tnp", "INP INN OUTP OUTN TAIL BODY RING", "INP INN OUTP OUTN TAIL BODY gc_pair_tp"),
    ("gc_guard_tdp", "INP INN OUTP OUTN TAIL NWRING RING", "INP INN OUTP OUTN TAIL NWRING gc_pair_tp"),
    ("gc_guard_tgp", "A B CLK CLKB VDD RING", "A B CLK CLKB VDD RING gc_switch_tg"),
    ("gc_guard_tgd", "A B CLK CLKB VSS NWRING RING", "A B CLK CLKB NWRING VSS gc_switch_tg"),
    ("gc_guard_tm", "TOP1 BOT1 TOP2 BOT2 BODY RING", "TOP1 BOT1 TOP2 BOT2 BODY gc_mim_t1x8"),
])
def test_guard_wrapper_of_each_ring_kind(netlists, cell, ports, wired):
    text = netlists[cell]
    assert subckt(text, cell) == ports.split()
    assert instance(text) == wired.split()
    assert devices(text) == []
    assert text.startswith("* generated from gamutcells/primitives/guard.py by ")


def test_guard_pin_directions_follow_the_enclosed_cell(netlists):
    info = re.search(r"(?m)^\*\.PININFO (.*)$", netlists["gc_guard_tgd"]).group(1)
    assert info == "A:B B:B CLK:I CLKB:I VSS:B NWRING:B RING:B"


def test_generated_guard_files_say_so(case_list, tmp_path):
    schematic.build_netlists(case_list, tmp_path)
    for name in ("gc_guard_tgd.sch", "gc_guard_tgd_enclosed.sym"):
        text = (tmp_path / "schematic" / name).read_text()
        assert "generated by gamutcells/primitives/guard.py" in text.splitlines()[4]
    assert not list(schematic.XSCHEM_DIR.glob("gc_guard_*"))


def test_guard_has_no_template_to_copy(case_list):
    by_cell = {case.cell: case for case in case_list}
    with pytest.raises(schematic.SchematicError, match="guard tn, key enclose: a guard has no template"):
        template_of(by_cell["gc_guard_tn"], by_cell)


def test_guard_of_an_unnetlisted_cell_fails(case_list, tmp_path):
    guard = next(case for case in case_list if case.cell == "gc_guard_tm")
    with pytest.raises(schematic.SchematicError, match="no netlist .*gc_mim_t1x8.spice"):
        schematic.write_netlists([guard], tmp_path / "netlist", tmp_path / "schematic")


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "holds no .subckt gc_mim_t1x8 line"),
    (".subckt gc_mim_t1x8\n.ends\n", "has no pins"),
    (".subckt gc_mim_t1x8 A B\n*.PININFO A:B B:X\n.ends\n", "PININFO B:X is no direction"),
])
def test_garbled_enclosed_netlist_fails(tmp_path, text, message):
    spice = tmp_path / "gc_mim_t1x8.spice"
    spice.write_text(text)
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.subckt_pins(spice, "gc_mim_t1x8")


def test_enclosed_pins_in_netlist_order(netlists, tmp_path):
    spice = tmp_path / "gc_switch_tg.spice"
    spice.write_text(netlists["gc_switch_tg"])
    assert schematic.subckt_pins(spice, "gc_switch_tg") == [
        ("A", "B"), ("B", "B"), ("CLK", "I"), ("CLKB", "I"), ("VDD", "B"), ("VSS", "B")]


# ------------------------------------------------------------------ pairs
def test_known_pair_devices_and_sizes(netlists):
    text = netlists["gc_pair_tn"]
    assert re.search(r"(?m)^\.subckt gc_pair_tn INP INN OUTP OUTN TAIL BODY$", text)
    assert devices(text) == [
        f"XMA OUTP INP TAIL BODY {NFET} L=1 W=8 nf=4 m=1",
        f"XMB OUTN INN TAIL BODY {NFET} L=1 W=8 nf=4 m=1",
    ]


def test_p_pair_leaves_out_the_end_dummies(netlists):
    assert devices(netlists["gc_pair_tp"]) == [
        f"XMA OUTP INP TAIL BODY {PFET} L=0.5 W=0.84 nf=2 m=1",
        f"XMB OUTN INN TAIL BODY {PFET} L=0.5 W=0.84 nf=2 m=1",
    ]


@pytest.mark.parametrize("cell, kind, w, nf", [
    ("gc_pair_t1", NFET, "0.42", 1),
    ("gc_pair_t1s", PFET, "2", 2),
    ("gc_pair_t3", NFET, "1.8", 3),
    ("gc_pair_tw", NFET, "50", 4),
])
def test_pair_netlist_counts_the_drawn_fingers(netlists, case_list, cell, kind, w, nf):
    case = next(case for case in case_list if case.cell == cell)
    lines = devices(netlists[cell])
    assert [line.split()[6:9] for line in lines] == [[f"L={case.l:g}", f"W={w}", f"nf={nf}"]] * 2
    assert all(kind in line for line in lines)
    assert pair_module.drawn_fingers(case)[0] == nf


# ------------------------------------------------------------------ switches
def test_known_switch_devices_and_sizes(netlists):
    text = netlists["gc_switch_tn"]
    assert re.search(r"(?m)^\.subckt gc_switch_tn A B CLK CLKB BODY$", text)
    assert devices(text) == [
        f"XMDA A CLKB A BODY {NFET} L=0.5 W=1 nf=1 m=1",
        f"XMS A CLK B BODY {NFET} L=0.5 W=2 nf=2 m=1",
        f"XMDB B CLKB B BODY {NFET} L=0.5 W=1 nf=1 m=1",
    ]


def test_dummy_only_on_the_side_asked_for(netlists):
    assert devices(netlists["gc_switch_ta"]) == [
        f"XMDA A CLK A BODY {PFET} L=0.5 W=1 nf=1 m=1",
        f"XMS A CLKB B BODY {PFET} L=0.5 W=2 nf=1 m=1",
    ]
    # An odd finger count keeps every finger at half width.
    assert devices(netlists["gc_switch_tb"]) == [
        f"XMS A CLK B BODY {NFET} L=1 W=3 nf=3 m=1",
        f"XMDB B CLKB B BODY {NFET} L=1 W=1.5 nf=3 m=1",
    ]


def test_transmission_gate_bodies_and_gates(netlists):
    text = netlists["gc_switch_tg"]
    assert re.search(r"(?m)^\.subckt gc_switch_tg A B CLK CLKB VDD VSS$", text)
    assert devices(text) == [
        f"XMNDA A CLKB A VSS {NFET} L=0.5 W=1 nf=1 m=1",
        f"XMN A CLK B VSS {NFET} L=0.5 W=2 nf=1 m=1",
        f"XMNDB B CLKB B VSS {NFET} L=0.5 W=1 nf=1 m=1",
        f"XMPDA A CLK A VDD {PFET} L=0.5 W=1 nf=1 m=1",
        f"XMP A CLKB B VDD {PFET} L=0.5 W=2 nf=1 m=1",
        f"XMPDB B CLK B VDD {PFET} L=0.5 W=1 nf=1 m=1",
    ]


# ------------------------------------------------------------------ MiM arrays
def test_known_mim_devices_and_sizes(netlists):
    text = netlists["gc_mim_t2x200"]
    assert re.search(r"(?m)^\.subckt gc_mim_t2x200 TOP1 BOT1 TOP2 BOT2 BODY$", text)
    assert devices(text) == [
        f"XC1 TOP1 BOT1 {MIM} W=4.81 L=4.81 m=2",
        f"XC2 TOP2 BOT2 {MIM} W=4.81 L=4.81 m=200",
    ]


def test_mim_body_carries_no_device(netlists):
    text = netlists["gc_mim_t1x8"]
    assert devices(text) == [
        f"XC1 TOP1 BOT1 {MIM} W=5 L=3 m=1",
        f"XC2 TOP2 BOT2 {MIM} W=5 L=3 m=8",
    ]
    assert not any("BODY" in line for line in devices(text))


@pytest.mark.parametrize("cell, units", [("gc_mim_t3x11", (3, 11)), ("gc_mim_t1x1", (1, 1))])
def test_odd_mim_groups_netlist(netlists, cell, units):
    assert devices(netlists[cell]) == [
        f"XC1 TOP1 BOT1 {MIM} W=4.81 L=4.81 m={units[0]}",
        f"XC2 TOP2 BOT2 {MIM} W=4.81 L=4.81 m={units[1]}",
    ]


def test_missing_mim_value_fails(case_list, tmp_path):
    array = next(case for case in case_list if case.cell == "gc_mim_t2x200")
    values = values_of(array)
    del values["units2"]
    with pytest.raises(schematic.SchematicError, match="units2 .* has no value"):
        schematic.write_case(template_of(array, {}), values, tmp_path / "gc_mim_t2x200.sch")
    assert not (tmp_path / "gc_mim_t2x200.sch").exists()


def test_every_case_gets_a_netlist(case_list, netlists):
    assert sorted(netlists) == sorted(case.cell for case in case_list)


def test_case_without_a_template_fails(case_list, tmp_path):
    class Divider:
        kind = "resistor"
        name = "t1"
        cell = "gc_resistor_t1"

    with pytest.raises(schematic.SchematicError, match="no schematic for a resistor case"):
        schematic.write_netlists([*case_list, Divider()], tmp_path / "netlist", tmp_path / "schematic")


# ------------------------------------------------------------------ tokens
def test_unresolved_token_fails(case_list, tmp_path):
    template = tmp_path / "gc_mirror_n.sch"
    text = (schematic.XSCHEM_DIR / "gc_mirror_n.sch").read_text()
    template.write_text(text.replace("W=unit_w", "W=unit_width", 1))
    values = values_of(case_list[0])
    with pytest.raises(schematic.SchematicError, match="W=unit_width .* cannot be resolved"):
        schematic.write_case(template, values, tmp_path / "gc_mirror_tn.sch")
    assert not (tmp_path / "gc_mirror_tn.sch").exists()


def test_unresolved_pair_token_fails(case_list, tmp_path):
    pair = next(case for case in case_list if case.cell == "gc_pair_tn")
    template = tmp_path / "gc_pair_n.sch"
    template.write_text((schematic.XSCHEM_DIR / "gc_pair_n.sch").read_text().replace("W=side_w", "W=side_width", 1))
    with pytest.raises(schematic.SchematicError, match="W=side_width .* cannot be resolved"):
        schematic.write_case(template, values_of(pair), tmp_path / "gc_pair_tn.sch")


def test_unresolved_switch_token_fails(case_list, tmp_path):
    switch = next(case for case in case_list if case.cell == "gc_switch_tn")
    template = tmp_path / "gc_switch_n.sch"
    text = (schematic.XSCHEM_DIR / "gc_switch_n.sch").read_text()
    template.write_text(text.replace("spice_ignore=dummy_a_off", "spice_ignore=dummy_left_off", 1))
    with pytest.raises(schematic.SchematicError, match="spice_ignore=dummy_left_off .* cannot be resolved"):
        schematic.write_case(template, values_of(switch), tmp_path / "gc_switch_tn.sch")


def test_missing_value_fails(case_list, tmp_path):
    values = values_of(case_list[0])
    del values["unit_l"]
    with pytest.raises(schematic.SchematicError, match="unit_l .* has no value"):
        schematic.write_case(schematic.XSCHEM_DIR / "gc_mirror_n.sch", values, tmp_path / "gc_mirror_tn.sch")


def test_copy_holds_no_sizing_name(case_list, tmp_path):
    by_cell = {case.cell: case for case in case_list}
    for case in case_list:
        if case.kind == "guard":
            continue
        copy = schematic.write_case(template_of(case, by_cell), values_of(case),
                                    tmp_path / f"{case.cell}.sch")
        text = copy.read_text()
        for name in schematic.NAMES:
            assert not re.search(rf"=\s*{name}\b", text), (case.cell, name)


def test_xschemrc_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(schematic.SchematicError, match="PDK_ROOT is not set"):
        schematic._xschemrc()
