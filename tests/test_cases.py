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
    (('type         = "n"', 'type         = "q"'), "type must be n or p"),
    (("output_units = [2, 2]", "output_units = [2, 2, 2]"), "two output branches"),
    (("input_units  = 2", "input_units  = 0"), "whole numbers of at least 1"),
    (("name         = \"t1\"", "name         = \"t1\"\nwidth = 3"), "unexpected keyword"),
])
def test_bad_mirror_fails(tmp_path, change, message):
    text = 'kit = "sky130A"\n' + MIRROR.replace(*change)
    with pytest.raises(cases.CaseError, match=message):
        cases.load(write(tmp_path, text))


def test_width_just_at_minimum_loads(tmp_path):
    text = 'kit = "sky130A"\n' + MIRROR.replace("unit_w       = 1.0", "unit_w       = 0.42")
    (case,) = cases.load(write(tmp_path, text))
    assert case.unit_w == 0.42


def test_guard_of_unknown_cell_fails(tmp_path):
    text = 'kit = "sky130A"\n' + MIRROR + '\n[[guard]]\nname = "g"\nenclose = "gc_mirror_absent"\n'
    with pytest.raises(cases.CaseError, match="which no case builds"):
        cases.load(write(tmp_path, text))


def test_guard_bad_ring_fails(tmp_path):
    text = 'kit = "sky130A"\n' + MIRROR + '\n[[guard]]\nname = "g"\nenclose = "gc_mirror_t1"\nring = "x"\n'
    with pytest.raises(cases.CaseError, match="ring must be p"):
        cases.load(write(tmp_path, text))


def test_cell_named_twice_fails(tmp_path):
    text = 'kit = "sky130A"\n' + MIRROR + MIRROR
    with pytest.raises(cases.CaseError, match="named twice"):
        cases.load(write(tmp_path, text))
