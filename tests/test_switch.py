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
    assert "drawn as 6 of" in switch.describe(case(50.0))
    assert "as asked" in switch.describe(case(2.0))


def read(path):
    found = db.Layout()
    found.read(str(path))
    return found


def test_every_switch_diffusion_lies_within_the_tap_reach(built, case_list):
    reaches = {}
    for item in case_list:
        if item.kind != "switch":
            continue
        drawn = read(built[item.cell])
        reaches[item.cell] = layout.tap_reach(drawn.cell(item.cell), drawn)
    assert reaches["gc_switch_tgw"] > 10
    for cell, reach in reaches.items():
        assert reach <= tech.LATCHUP_UM, f"{cell}: diffusion {reach:.2f} um from its nearest tap"


# ------------------------------------------------------------------ the reach measure itself
def region_layout(diff_boxes, tap_boxes):
    found = db.Layout()
    found.dbu = tech.DBU
    cell = found.create_cell("t")
    for spec, boxes in ((tech.DIFF, diff_boxes), (tech.TAP, tap_boxes)):
        for box in boxes:
            cell.shapes(found.layer(*spec)).insert(db.Box(*box))
    return cell, found


@pytest.mark.parametrize("diff, taps, expected", [
    ([(0, 0, 1000, 1000)], [(0, 16000, 1000, 17000)], 16.0),
    ([(0, 0, 1000, 1000)], [(0, 16000, 1000, 17000), (0, -3000, 1000, -2000)], 3.0),
    ([(0, -3000, 1000, -2000), (0, 0, 1000, 1000)], [(0, 16000, 1000, 17000)], 19.0),
])
def test_tap_reach_takes_the_farthest_diffusion_and_the_nearest_tap(diff, taps, expected):
    assert layout.tap_reach(*region_layout(diff, taps)) == pytest.approx(expected, abs=0.011)
    assert layout.tap_reach(*region_layout(list(reversed(diff)), list(reversed(taps)))) == pytest.approx(expected, abs=0.011)


def test_tap_reach_without_a_tap_fails():
    with pytest.raises(ValueError, match="no tap"):
        layout.tap_reach(*region_layout([(0, 0, 1000, 1000)], []))
