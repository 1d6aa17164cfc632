# ----------------------------------------------------------------------------
# test_cases.py : case file reading and parameter checks
# ----------------------------------------------------------------------------
import pytest

from gamutcells import cases

MIRROR = """
[[mirror]]
name         = "t1"
type         = "n"
unit_w       = 1.0
unit_l       = 1.0
cascode_w    = 1.0
cascode_l    = 1.0
input_units  = 2
output_units = [2, 2]
"""


def write(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def test_case_file_loads(case_list):
    names = [case.cell for case in case_list]
    assert "gc_mirror_nb" in names
    assert any(case.kind == "guard" for case in case_list)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="does not exist"):
        cases.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="cannot be read"):
        cases.load(write(tmp_path, 'kit = "sky130A"\n[[mirror]\nname = '))


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="nokit"):
        cases.load(write(tmp_path, 'kit = "nokit"\n' + MIRROR))


def test_missing_kit_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="names kit None"):
        cases.load(write(tmp_path, MIRROR))


def test_good_mirror_loads(tmp_path):
    (case,) = cases.load(write(tmp_path, 'kit = "sky130A"\n' + MIRROR))
    assert case.cell == "gc_mirror_t1"


@pytest.mark.parametrize("change, message", [
    (("unit_w       = 1.0", "unit_w       = 0.41"), "finger width"),
    (("unit_l       = 1.0", "unit_l       = 0.49"), "below the 0.5 um minimum"),
    (('type         = "n"', 'type         = "q"'), "key type: must be n or p"),
    (("output_units = [2, 2]", "output_units = [2, 2, 2, 2, 2]"), "1 to 4 output branches"),
    (("output_units = [2, 2]", "output_units = []"), "1 to 4 output branches"),
    (("output_units = [2, 2]", "output_units = [2, 0, 2]"), "key output_units: every count must be at least 1"),
    (("input_units  = 2", "input_units  = 0"), "key input_units: must be at least 1"),
    (("name         = \"t1\"", "name         = \"t1\"\nwidth = 3"), "key width: unknown key"),
])
def test_bad_mirror_fails(tmp_path, change, message):
    text = 'kit = "sky130A"\n' + MIRROR.replace(*change)
    with pytest.raises(cases.CaseError, match=message):
        cases.load(write(tmp_path, text))


@pytest.mark.parametrize("units, outputs", [
    ("1", "[1]"), ("1", "[3, 1]"), ("1", "[1, 3]"), ("4", "[1]"), ("3", "[1, 2, 3, 4]"),
])
def test_mirror_takes_any_count_and_one_to_four_branches(tmp_path, units, outputs):
    text = MIRROR.replace("input_units  = 2", f"input_units  = {units}")
    text = text.replace("output_units = [2, 2]", f"output_units = {outputs}")
    (case,) = cases.load(write(tmp_path, 'kit = "sky130A"\n' + text))
    assert case.input_units == int(units)
    assert case.branches == len(case.output_units)


@pytest.mark.parametrize("outputs", ["[]", "[1, 1, 1, 1, 1]"])
def test_zero_or_five_branches_name_file_case_and_key(tmp_path, outputs):
    path = write(tmp_path, 'kit = "sky130A"\n' + MIRROR.replace("output_units = [2, 2]", f"output_units = {outputs}"))
    with pytest.raises(cases.CaseError) as caught:
        cases.load(path)
    assert f"{path}, mirror t1, key output_units: the mirror takes 1 to 4 output branches" in str(caught.value)


def test_width_just_at_minimum_loads(tmp_path):
    text = 'kit = "sky130A"\n' + MIRROR.replace("unit_w       = 1.0", "unit_w       = 0.42")
    (case,) = cases.load(write(tmp_path, text))
    assert case.unit_w == 0.42


def test_guard_of_unknown_cell_fails(tmp_path):
    text = 'kit = "sky130A"\n' + MIRROR + '\n[[guard]]\nname = "g"\nenclose = "gc_mirror_absent"\n'
    with pytest.raises(cases.CaseError, match="key enclose: gc_mirror_absent, which no case builds"):
        cases.load(write(tmp_path, text))


def test_guard_bad_ring_fails(tmp_path):
    text = 'kit = "sky130A"\n' + MIRROR + '\n[[guard]]\nname = "g"\nenclose = "gc_mirror_t1"\nring = "x"\n'
    with pytest.raises(cases.CaseError, match="key ring: must be p"):
        cases.load(write(tmp_path, text))


def test_cell_named_twice_fails(tmp_path):
    text = 'kit = "sky130A"\n' + MIRROR + MIRROR
    with pytest.raises(cases.CaseError, match="named twice"):
        cases.load(write(tmp_path, text))


PAIR = """
[[pair]]
name     = "t2"
type     = "n"
finger_w = 1.0
l        = 1.0
fingers  = 2
"""

SWITCH = """
[[switch]]
name  = "t3"
type  = "n"
w     = 2.0
l     = 0.5
dummy = "both"
"""


@pytest.mark.parametrize("change, message", [
    (("fingers  = 2", "fingers  = 0"), "key fingers: at least one finger a side"),
    (("finger_w = 1.0", "finger_w = 1.002"), "off the 0.005 um grid"),
    (("finger_w = 1.0", "finger_w = 20.005"), "no split of the 20.005 um finger"),
    (("finger_w = 1.0", "finger_w = 0.4"), "finger width"),
    (('type     = "n"', 'type     = "tg"'), "key type: must be n or p"),
])
def test_bad_pair_fails(tmp_path, change, message):
    with pytest.raises(cases.CaseError, match=message):
        cases.load(write(tmp_path, 'kit = "sky130A"\n' + PAIR.replace(*change)))


@pytest.mark.parametrize("fingers, finger_w", [(1, "0.42"), (1, "2.0"), (3, "0.6"), (3, "1.0"), (1, "50.0")])
def test_any_pair_finger_count_loads(tmp_path, fingers, finger_w):
    text = PAIR.replace("fingers  = 2", f"fingers  = {fingers}").replace("finger_w = 1.0", f"finger_w = {finger_w}")
    (case,) = cases.load(write(tmp_path, 'kit = "sky130A"\n' + text))
    assert case.fingers == fingers


@pytest.mark.parametrize("change, message", [
    (('dummy = "both"', 'dummy = "C"'), "key dummy: the dummy side must be A, B or both"),
    (("w     = 2.0", "w     = 0.41"), "finger width"),
    (("w     = 2.0", "w     = 0.8"), "half-size dummy finger"),
    (('type  = "n"', 'type  = "x"'), "key type: must be n, p or tg"),
])
def test_bad_switch_fails(tmp_path, change, message):
    with pytest.raises(cases.CaseError, match=message):
        cases.load(write(tmp_path, 'kit = "sky130A"\n' + SWITCH.replace(*change)))


def test_switch_just_wide_enough_for_its_dummy_loads(tmp_path):
    (case,) = cases.load(write(tmp_path, 'kit = "sky130A"\n' + SWITCH.replace("w     = 2.0", "w     = 0.84")))
    assert case.w == 0.84


MIM = """
[[mim]]
name   = "t4"
unit_w = 4.81
unit_l = 4.81
units  = [2, 200]
"""


@pytest.mark.parametrize("change, message", [
    (("unit_w = 4.81", "unit_w = 1.99"), "outside 2.0 to 30.0 um"),
    (("unit_l = 4.81", "unit_l = 30.01"), "outside 2.0 to 30.0 um"),
    (("units  = [2, 200]", "units  = [2, 200, 2]"), "two groups"),
    (("units  = [2, 200]", "units  = [0, 2]"), "key units: every count must be at least 1"),
    (("units  = [2, 200]", "units  = [3, 0]"), "key units: every count must be at least 1"),
    (("units  = [2, 200]", "units  = [1]"), "two groups"),
])
def test_bad_mim_fails(tmp_path, change, message):
    with pytest.raises(cases.CaseError, match=message):
        cases.load(write(tmp_path, 'kit = "sky130A"\n' + MIM.replace(*change)))


@pytest.mark.parametrize("units", [[1, 1], [1, 3], [3, 11], [11, 3], [1, 2]])
def test_any_two_mim_counts_load(tmp_path, units):
    (case,) = cases.load(write(tmp_path, 'kit = "sky130A"\n' + MIM.replace("[2, 200]", str(units))))
    assert case.units == units


# ------------------------------------------------------------------ faults named by file, case and key
@pytest.mark.parametrize("change, key, message", [
    (("unit_w       = 1.0", 'unit_w       = "wide"'), "unit_w", "must be a number, not 'wide'"),
    (("unit_w       = 1.0", "unit_w       = true"), "unit_w", "must be a number, not True"),
    (("input_units  = 2", "input_units  = 2.5"), "input_units", "must be a whole number, not 2.5"),
    (("input_units  = 2", "input_units  = true"), "input_units", "must be a whole number, not True"),
    (("output_units = [2, 2]", 'output_units = [2, "2"]'), "output_units", "must be a list of whole numbers"),
    (("output_units = [2, 2]", "output_units = 2"), "output_units", "must be a list of whole numbers"),
    (('type         = "n"', "type         = 1"), "type", "must be a string, not 1"),
    (("unit_l       = 1.0\n", ""), "unit_l", "missing, and it has no default"),
    (("input_units  = 2", "input_units  = 0"), "input_units", "must be at least 1"),
    (("name         = \"t1\"", "name         = \"t1\"\nspeed = 3"), "speed", "unknown key"),
])
def test_case_fault_names_file_case_and_key(tmp_path, change, key, message):
    path = write(tmp_path, 'kit = "sky130A"\n' + MIRROR.replace(*change))
    with pytest.raises(cases.CaseError) as caught:
        cases.load(path)
    text = str(caught.value)
    assert str(path) in text
    assert "mirror t1" in text
    assert f"key {key}:" in text
    assert message in text


def test_unnamed_case_still_names_its_key(tmp_path):
    path = write(tmp_path, 'kit = "sky130A"\n' + MIRROR.replace('name         = "t1"\n', ""))
    with pytest.raises(cases.CaseError, match=r"mirror \(unnamed\), key name: missing"):
        cases.load(path)


def test_unknown_primitive_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="unknown primitive 'resistor'"):
        cases.load(write(tmp_path, 'kit = "sky130A"\n[[resistor]]\nname = "r"\n'))


def test_table_in_place_of_a_list_fails(tmp_path):
    with pytest.raises(cases.CaseError, match=r"must be a list of \[\[mirror\]\] tables"):
        cases.load(write(tmp_path, 'kit = "sky130A"\n[mirror]\nname = "m"\n'))


@pytest.mark.parametrize("argv", [["build"], ["schematic"]])
def test_command_line_fault_exits_nonzero_without_a_traceback(tmp_path, argv):
    import subprocess
    import sys

    path = write(tmp_path, 'kit = "sky130A"\n' + MIRROR.replace("unit_w       = 1.0", 'unit_w       = "wide"'))
    command = [sys.executable, "-m", f"gamutcells.{argv[0]}", str(path)]
    command += ["--out", str(tmp_path / "out")] if argv[0] == "build" else [str(tmp_path / "netlist")]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    assert f"{path}, mirror t1, key unit_w: must be a number" in done.stderr


def test_every_case_is_signed_off(case_list):
    import tomllib
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    config = tomllib.loads((root / "signoff" / "primitives.toml").read_text())
    assert "signoff/primitives.record.toml" in config["include"]
    listed = tomllib.loads((root / "signoff" / "primitives.record.toml").read_text())
    assert sorted(listed["library"]["cells"]) == sorted(case.cell for case in case_list)


def test_mim_without_a_dummy_ring_loads_and_a_negative_count_fails(tmp_path):
    text = 'kit = "sky130A"\n' + MIM + "dummy_rings = 0\n"
    (case,) = cases.load(write(tmp_path, text))
    assert case.dummy_rings == 0
    with pytest.raises(cases.CaseError, match="key dummy_rings: must be 0 or more"):
        cases.load(write(tmp_path, text.replace("dummy_rings = 0", "dummy_rings = -1")))
