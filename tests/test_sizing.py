# ----------------------------------------------------------------------------
# test_sizing.py : integrator design values, sizing and its budgets
# ----------------------------------------------------------------------------
import math
import re

import pytest

from gamutcells import cases
from gamutcells.blocks.integrator import design as design_file
from gamutcells.blocks.integrator import sizing

DESIGN = design_file.DESIGN.read_text()


def write(tmp_path, text):
    path = tmp_path / "integrator.toml"
    path.write_text(text)
    return path


def changed(tmp_path, old, new):
    assert old in DESIGN
    return write(tmp_path, DESIGN.replace(old, new, 1))


# ------------------------------------------------------------------ design values
def test_design_loads():
    design = design_file.load()
    assert design.period == pytest.approx(976.5625e-9)
    assert design.window == pytest.approx(9.765625e-9)
    assert design.rste == pytest.approx(7.765625e-9)
    assert design.osr == pytest.approx(128)
    assert design.full_scale == pytest.approx(30e-9)


@pytest.mark.parametrize("old, new, key, message", [
    ("idac_ua        = 3.0", 'idac_ua        = "3"', "idac_ua", "must be a number"),
    ("c2_units       = 2", "c2_units       = 2.0", "c2_units", "must be a whole number"),
    ("c2_units       = 2", "c2_units       = 0", "c2_units", "must be at least 1"),
    ("vdd            = 3.3", "vdd            = 3.7", "vdd", "outside its range"),
    ("phase_gap_ns   = 1.0", "phase_gap_ns   = 4.9", "phase_gap_ns", "leaves no RSTE"),
    ("vint           = 1.65", "vint           = 2.55", "vint", "leaves the rails"),
    ("band_hz        = 4000.0", "band_hz        = 600000.0", "band_hz", "not below half the clock"),
    ("alpha          = 100.0", "alpha          = -100.0", "alpha", "must be a positive number"),
    ("sensor_pf      = 20.0\n", "", "sensor_pf", "missing"),
    ("tone_hz        = 2000.0", "tone_hz        = 2000.0\nspeed = 1.0", "speed", "unknown key"),
])
def test_design_fault_names_file_table_and_key(tmp_path, old, new, key, message):
    path = changed(tmp_path, old, new)
    with pytest.raises(cases.CaseError) as caught:
        design_file.load(path)
    text = str(caught.value)
    assert str(path) in text and f"key {key}:" in text and message in text


def test_design_just_inside_the_supply_range_loads(tmp_path):
    assert design_file.load(changed(tmp_path, "vdd            = 3.3", "vdd            = 3.6")).vdd == 3.6


@pytest.mark.parametrize("text, message", [
    ("", "does not exist"),
    ('kit = "sky130A"\n[integrator\nname = ', "cannot be read"),
    ('kit = "nokit"\n[integrator]\nname = "x"\n', "nokit"),
    ('kit = "sky130A"\n', "no \\[integrator\\] table"),
    ('kit = "sky130A"\n[integrator]\nname = "x"\n[extra]\n', "unknown tables"),
])
def test_missing_or_garbled_design_fails(tmp_path, text, message):
    path = tmp_path / "integrator.toml"
    if text:
        path.write_text(text)
    with pytest.raises(cases.CaseError, match=message):
        design_file.load(path)


def test_limits_are_the_locked_rows():
    rows = design_file.limits()
    assert rows["supply"].high == 40 and rows["gain"].low == 40
    assert rows["alpha"].low == 98 and rows["alpha"].high == 102
    assert rows["settling"].high == 2 and rows["area"].high == 40000


def test_missing_limits_fail(tmp_path):
    with pytest.raises(design_file.LimitError, match="does not exist"):
        design_file.limits(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[[spec]]\nname = 'x'\n")
    with pytest.raises(design_file.LimitError, match="lacks 'figure'"):
        design_file.limits(tmp_path / "bad.toml")


# ------------------------------------------------------------------ worst corner
@pytest.mark.parametrize("values, sense, expected", [
    ({"slow": 3.0, "fast": 1.0}, "max", ("slow", 3.0)),
    ({"fast": 1.0, "slow": 3.0}, "max", ("slow", 3.0)),
    ({"slow": 3.0, "fast": 1.0}, "min", ("fast", 1.0)),
    ({"fast": 1.0, "slow": 3.0}, "min", ("fast", 1.0)),
])
def test_worst_picks_the_right_corner_in_both_orders(values, sense, expected):
    assert sizing.worst(values, sense) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        sizing.worst({}, "max")


# ------------------------------------------------------------------ refusals
class Corners:
    corners = ["tt", "slow", "fast"]

    def at(self, *args, **kwargs):
        raise AssertionError("the refusal must come before any device is looked up")


def test_idac_past_the_supply_row_is_refused(tmp_path):
    design = design_file.load(changed(tmp_path, "idac_ua        = 3.0", "idac_ua        = 5.0"))
    with pytest.raises(sizing.SizingError, match=r"^supply: .* exceeds 40 uA") as caught:
        sizing.size(design, Corners(), design_file.limits())
    assert caught.value.row == "supply"


def test_idac_that_is_no_multiple_of_iref_is_refused(tmp_path):
    design = design_file.load(changed(tmp_path, "idac_ua        = 3.0", "idac_ua        = 2.5"))
    with pytest.raises(sizing.SizingError, match="no whole multiple"):
        sizing.size(design, Corners(), design_file.limits())


# ------------------------------------------------------------------ hand numbers
def test_white_and_shaped_noise_against_hand_numbers():
    design = design_file.load()
    # kT/C of 100 fF at 358.15 K is 0.2224 fC rms a sample; white over 4 kHz at 1.024 MHz
    charge = math.sqrt(1.380649e-23 * 358.15 * 100e-15)
    assert sizing.white(charge, design) == pytest.approx(charge * math.sqrt(2 * 4000 * 1.024e6), rel=1e-9)
    assert sizing.white(charge, design) * 1e12 == pytest.approx(2.013, abs=0.002)
    # first-order shaping 2 sin(pi f T) is nearly 2 pi f T in band, so the shaped line is far below white
    assert sizing.shaped(charge, design) < 0.05 * sizing.white(charge, design)


def test_quantisation_matches_the_textbook_sqnr():
    design = design_file.load()
    sqnr = 20 * math.log10(design.full_scale / math.sqrt(2) / sizing.quantisation(design))
    assert sqnr == pytest.approx(6.02 + 1.76 - 12.9 + 50 * math.log10(128), abs=1e-9)


def test_filter_noise_against_its_integral():
    # 4kTR / (2 pi f R C)^2 integrated from 10 Hz to infinity
    r, c, celsius = 1e11, 1e-12, 85
    expected = 4 * 1.380649e-23 * 358.15 * r / (4 * math.pi ** 2 * r ** 2 * c ** 2) / 10
    assert sizing.filter_noise(r, c, celsius) == pytest.approx(expected, rel=1e-12)
    assert sizing.filter_noise(r, 2 * c, celsius) == pytest.approx(expected / 4, rel=1e-12)


def test_mim_side_gives_the_unit():
    side = sizing.mim_side(50.0)
    # the side is rounded to 10 nm, which moves the unit by about 0.1 fF
    assert 2.0 * side * side + 0.19 * 4 * side == pytest.approx(50.0, abs=0.15)


# ------------------------------------------------------------------ on the device table
from gamutcells.blocks.integrator import devices, report  # noqa: E402


@pytest.fixture(scope="module")
def sized():
    design = design_file.load()
    return design, sizing.size(design, devices.load(), design_file.limits())


def test_supply_sum_against_a_hand_count(sized):
    design, result = sized
    # IREF 1, PMOS DAC diode 3, PMOS bias input 2, PMOS cascode bias 2, NMOS DAC diode 3, M1 20,
    # NMOS cascode gate diode 2, DAC source 3: 36 uA, and 3 % for mirror error
    assert sum(result.currents.values()) == pytest.approx(36e-6)
    supply = next(budget for budget in result.budgets if budget.row == "supply")
    assert supply.value == pytest.approx(36 * 1.03, rel=1e-9)


def test_every_part_is_a_size_its_primitive_accepts(sized):
    _, result = sized
    for part in result.parts.values():
        case = part.case()
        assert case.cell == f"gc_{part.kind}_{part.name}"


def test_settling_budgets_name_their_corner_and_are_met(sized):
    _, result = sized
    settling = [budget for budget in result.budgets if budget.row == "settling"]
    assert len(settling) == 4
    assert all(budget.passed and budget.corner for budget in settling)


def test_gain_prediction_from_the_table_by_hand(sized):
    _, result = sized
    table = devices.load()
    gain = next(budget for budget in result.budgets if budget.name.startswith("least gain"))
    m1 = table.at("n", gain.corner, sizing.M1_L, 1.2, id_per_um=20e-6 / result.notes["m1_w"])
    casn = table.at("n", gain.corner, sizing.CASN_L, 0.6,
                    id_per_um=20e-6 / result.parts["m1_cascode"].keys["w"])
    # with the NMOS cascode the output conductance of M1 falls by the cascode's gm/gds, so the
    # gain lies between M1 alone and M1 times the cascode's own gain
    alone = 20 * math.log10(m1.gm_id / m1.gds_id)
    boosted = alone + 20 * math.log10(casn.gm_id / casn.gds_id)
    assert alone < gain.value < boosted


def test_short_rste_is_refused_naming_the_settling_row(tmp_path):
    design = design_file.load(changed(tmp_path, "phase_gap_ns   = 1.0", "phase_gap_ns   = 4.0"))
    with pytest.raises(sizing.SizingError) as caught:
        sizing.size(design, devices.load(), design_file.limits())
    assert caught.value.row == "settling"


def test_out_step_by_hand(sized):
    design, result = sized
    # 30 nA over 99 % of 976.6 ns on 1 pF is 29.0 mV
    assert result.notes["out_step"] == pytest.approx(30e-9 * 0.99 * 976.5625e-9 / 1e-12, rel=1e-9)


def test_area_is_the_sum_of_the_drawn_parts(sized, tmp_path):
    _, result = sized
    found, cells, total = report.areas(result, tmp_path)
    by_hand = sum(found[name] * part.count for name, part in result.parts.items())
    assert cells == pytest.approx(by_hand)
    assert total == pytest.approx(by_hand * (1 + report.WIRING_ALLOWANCE))
    # the C2/C3 array is the largest part by far
    assert max(found, key=found.get) == "c23"


def test_committed_report_holds_the_sizes_of_the_code(sized):
    _, result = sized
    text = report.REPORT.read_text()
    assert text.startswith(".. generated by make sizing")
    for part in result.parts.values():
        assert report.keys_text(part) in text, part.name


def test_committed_report_sections_1_to_6_are_what_the_code_renders(sized):
    design, result = sized
    committed = report.REPORT.read_text().split("7 Schematic runs\n")[0]
    rendered = report.render(design, result, []).split("7 Schematic runs\n")[0]
    # the block area budget is taken from the drawn parts of section 8, not from the sizing
    area = re.findall(r"   \* - block area\n(?:     - .*\n){6}", committed)
    assert len(area) == 1
    assert committed.replace(area[0], "") == rendered
