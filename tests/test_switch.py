# ----------------------------------------------------------------------------
# test_switch.py : wide switches split into fingers within the tap reach
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from gamutcells import layout, tech
from gamutcells.primitives import switch


def case(w, fingers=1, type="tg"):
    return switch.Case(name="t", type=type, w=w, l=0.5, fingers=fingers).check()


@pytest.mark.parametrize("w, fingers, expected", [
    (10.0, 1, 1),
    (10.01, 1, 2),
    (50.0, 1, 6),
    (50.0, 3, 6),
    (50.0, 8, 8),
    (110.0, 22, 22),
])
def test_fingers_split_evenly_past_the_limit(w, fingers, expected):
    assert switch.fingers_of(case(w, fingers)) == expected


def test_split_dummy_keeps_the_main_finger_width():
    wide = case(50.0)
    main, dummy = switch.devices(wide)[:2]
    assert main.w / main.nf == pytest.approx(dummy.w / dummy.nf)
    assert dummy.w == pytest.approx(main.w / 2)


def test_description_says_when_a_device_was_split():
    assert "drawn as 6 fingers of" in switch.describe(case(50.0))
    assert "as asked" in switch.describe(case(2.0))


def read(path):
    found = db.Layout()
    found.read(str(path))
    return found


def test_wide_transmission_gate_is_split_within_reach(built, case_list):
    wide = next(item for item in case_list if item.cell == "gc_switch_tgw")
    assert switch.fingers_of(wide) > wide.fingers
    drawn = read(built[wide.cell])
    assert 10 < layout.tap_reach(drawn.cell(wide.cell), drawn) <= tech.LATCHUP_UM


# ------------------------------------------------------------------ the reach measure itself
def region_layout(diff_boxes, contact_centres):
    """Diffusion boxes, and a tap with one 170 nm contact about each centre given."""
    found = db.Layout()
    found.dbu = tech.DBU
    cell = found.create_cell("t")
    for box in diff_boxes:
        cell.shapes(found.layer(*tech.DIFF)).insert(db.Box(*box))
    for x, y in contact_centres:
        cell.shapes(found.layer(*tech.TAP)).insert(db.Box(x - 300, y - 300, x + 300, y + 300))
        cell.shapes(found.layer(*tech.LICON)).insert(db.Box(x - 85, y - 85, x + 85, y + 85))
    return cell, found


@pytest.mark.parametrize("top, inside", [(14995, True), (15000, True), (15030, False)])
def test_tap_reach_just_either_side_of_the_limit(top, inside):
    reach = layout.tap_reach(*region_layout([(0, top - 2000, 500, top)], [(0, 0)]))
    assert reach == pytest.approx(top / 1000, abs=0.011)
    assert (reach <= tech.LATCHUP_UM) == inside


@pytest.mark.parametrize("diff, centres, expected", [
    ([(0, 5000, 100, 6000)], [(0, 0), (0, 40000)], 6.0),
    ([(0, 5000, 100, 6000)], [(0, 40000), (0, 0)], 6.0),
    ([(0, -3000, 100, -2000), (0, 0, 100, 1000)], [(0, 16000)], 19.0),
    ([(0, 0, 100, 1000), (0, -3000, 100, -2000)], [(0, 16000)], 19.0),
])
def test_tap_reach_takes_the_farthest_diffusion_and_the_nearest_contact(diff, centres, expected):
    assert layout.tap_reach(*region_layout(diff, centres)) == pytest.approx(expected, abs=0.011)


def test_tap_reach_without_a_tap_contact_fails():
    with pytest.raises(ValueError, match="no tap contact"):
        layout.tap_reach(*region_layout([(0, 0, 1000, 1000)], []))
