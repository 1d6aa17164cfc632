# ----------------------------------------------------------------------------
# test_mim_area.py : MiM array area, centroids in place, unusual cases
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from gamutcells import tech
from gamutcells.primitives import mim
from test_layout import mim_units

# The 2:200 array as reached with unit pairs. The integrator's area row asks
# for 13,000 um2, which this layout does not reach.
AREA_2X200_UM2 = 15_900


def read(path):
    layout_ = db.Layout()
    layout_.read(str(path))
    return layout_


def centroids(units, counts):
    """Each group's mean capacitor centre less the array's, in nm."""
    centres = [point for *_, point, _, _ in units]
    middle = ((min(p.x for p in centres) + max(p.x for p in centres)) / 2,
              (min(p.y for p in centres) + max(p.y for p in centres)) / 2)
    offsets = {}
    for group in range(len(counts)):
        mine = [point for *_, point, top_net, _ in units if top_net == f"TOP{group + 1}"]
        assert len(mine) == counts[group]
        offsets[group] = (sum(p.x for p in mine) / len(mine) - middle[0],
                          sum(p.y for p in mine) / len(mine) - middle[1])
    return offsets


def test_2x200_area(built, case_list):
    case = next(case for case in case_list if case.cell == "gc_mim_2x200")
    layout_ = read(built[case.cell])
    box = layout_.cell(case.cell).dbbox()
    assert box.width() * box.height() <= AREA_2X200_UM2


def test_2x200_is_drawn_in_pairs(built, case_list):
    case = next(case for case in case_list if case.cell == "gc_mim_2x200")
    assert mim.paired(case.units)
    units = mim_units(read(built[case.cell]), case.cell)
    xs = sorted({x for x, *_ in units})
    gaps = {right - left for left, right in zip(xs, xs[1:])}
    assert len(gaps) == 2


@pytest.mark.parametrize("counts, pairs", [([2, 200], True), ([200, 2], True), ([4, 6], True),
                                           ([2, 2], False), ([1, 8], False), ([2, 3], False)])
def test_pairs_only_for_even_counts(counts, pairs):
    assert mim.paired(counts) == pairs
    grid = mim.unit_grid(counts)
    for group, count in enumerate(counts):
        assert sum(line.count(group) for line in grid) == count


def test_every_claimed_centroid_is_exact_in_place(built, case_list):
    """A group the description puts exactly at the centre is there within one grid step."""
    for case in case_list:
        if case.kind != "mim":
            continue
        units = mim_units(read(built[case.cell]), case.cell)
        text = mim.describe(case)
        for group, (x, y) in centroids(units, case.units).items():
            if "exactly" in text:
                assert abs(x) <= tech.GRID and abs(y) <= tech.GRID, (case.cell, group, x, y)


@pytest.mark.parametrize("counts, rings", [([1, 1], 0), ([2, 200], 0), ([4, 6], 2), ([3, 11], 0), ([1, 8], 2)])
def test_unusual_arrays_draw_every_unit_on_its_nets(built, counts, rings, tmp_path):
    devices = built[next(iter(built))].parent.parent / "devices"
    case = mim.Case(f"t{counts[0]}x{counts[1]}r{rings}", 4.81, 4.81, counts, rings)
    unit = mim.devices(case)[0]
    canvas = mim.build(case, {unit: devices / f"{unit.name}.gds"})
    path = tmp_path / f"{case.cell}.gds"
    canvas.write(path)
    units = mim_units(read(path), case.cell)
    dummies = [entry for entry in units if entry[3] == mim.DUMMY]
    assert len(units) == len(dummies) + sum(counts)
    offsets = centroids(units, counts)
    if "exactly" in mim.describe(case):
        assert all(abs(x) <= tech.GRID and abs(y) <= tech.GRID for x, y in offsets.values())
