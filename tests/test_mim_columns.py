# ----------------------------------------------------------------------------
# test_mim_columns.py : MiM arrays drawn a set number of columns wide
# ----------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from gamutcells import cases, tech
from gamutcells.primitives import mim
from test_layout import mim_units
from test_mim_area import centroids

MIM = """kit = "sky130A"
[[mim]]
name   = "t4"
unit_w = 4.81
unit_l = 4.81
units  = [2, 196]
"""


def load(tmp_path, units, columns):
    path = tmp_path / "cases.toml"
    path.write_text(MIM.replace("[2, 196]", str(units)) + f"columns = {columns}\n")
    (case,) = cases.load(path)
    return case


# ------------------------------------------------------------------ automatic shape
# Inner grids of the cases drawn before columns could be set, in units
DEFAULT_SHAPES = [([2, 200], 15, 14), ([2, 196], 11, 18), ([1, 8], 3, 3), ([2, 2], 2, 2), ([1, 1], 1, 3),
                  ([3, 11], 3, 5), ([11, 3], 3, 5), ([1, 11], 3, 5), ([6, 2], 2, 4), ([4, 2], 3, 2),
                  ([2, 1], 1, 3)]


@pytest.mark.parametrize("counts, rows, columns", DEFAULT_SHAPES)
def test_default_shape_is_unchanged(tmp_path, counts, rows, columns):
    grid = mim.unit_grid(counts)
    assert (len(grid), len(grid[0])) == (rows, columns)
    assert mim.unit_grid(counts, columns=0) == grid

    path = tmp_path / "cases.toml"
    path.write_text(MIM.replace("[2, 196]", str(counts)))
    (case,) = cases.load(path)
    assert case.columns == 0
    assert "inner grid" not in mim.describe(case)
    assert mim.describe(case) == mim.describe(load(tmp_path, counts, 0))


# ------------------------------------------------------------------ set columns
# (counts, columns, fewest rows); paired arrays count two columns to a pair
SHAPES = [
    ([2, 196], 30, 7), ([196, 2], 30, 7), ([2, 196], 22, 9), ([2, 196], 2, 99), ([2, 200], 26, 9),
    ([4, 6], 2, 5), ([4, 6], 6, 3), ([4, 6], 10, 1),
    ([10, 30], 6, 7), ([30, 10], 10, 5), ([10, 30], 30, 3),
    ([3, 40], 15, 3), ([40, 3], 15, 3), ([3, 40], 1, 43), ([3, 40], 45, 1),
    ([3, 11], 3, 5), ([11, 3], 7, 3), ([3, 11], 15, 3),
    ([1, 1], 3, 1), ([1, 1], 5, 1),
    ([2, 2], 1, 4), ([2, 2], 3, 2), ([2, 2], 6, 1),
    ([1, 8], 1, 9), ([8, 1], 5, 3), ([1, 8], 9, 1),
]


@pytest.mark.parametrize("counts, columns, rows", SHAPES)
def test_set_columns_keep_both_centroids(tmp_path, counts, columns, rows):
    case = load(tmp_path, counts, columns)
    grid = mim.unit_grid(counts, columns=columns)
    assert (len(grid), len(grid[0])) == (rows, columns)
    assert all(len(line) == columns for line in grid)

    offsets = mim.centroid_offsets(grid, range(2))
    for group, count in enumerate(counts):
        assert sum(line.count(group) for line in grid) == count
    text = mim.describe(case)
    if counts == [1, 1]:
        assert offsets == {0: (0, 0), 1: (0, 1)}
    else:
        assert "exactly" in text
        assert all(offset == (0, 0) for offset in offsets.values()), offsets
    row_word = f"{rows} rows" if rows > 1 else "one row"
    assert f"The inner grid is set to {row_word} of {columns} unit" in text


@pytest.mark.parametrize("counts, columns, rows", SHAPES)
def test_set_columns_take_the_fewest_rows(counts, columns, rows):
    pairs = mim.paired(counts)
    cells = [count // 2 for count in counts] if pairs else counts
    width = columns // 2 if pairs else columns
    total, least_rows, _ = mim.plan_limits(cells)
    step = 2 if any(count % 2 for count in cells) else 1
    assert rows * width >= total
    assert rows - step < least_rows or (rows - step) * width < total


def test_describe_states_the_set_shape(tmp_path):
    text = mim.describe(load(tmp_path, [2, 196], 30))
    assert text.endswith("The inner grid is set to 7 rows of 30 units (15 pairs), 12 of them dummies.")
    assert mim.describe(load(tmp_path, [2, 2], 1)).endswith("The inner grid is set to 4 rows of 1 unit.")


# ------------------------------------------------------------------ refused columns
@pytest.mark.parametrize("counts, good, bad, message", [
    ([2, 196], 22, 23, r"units \[2, 196\] are drawn in side-by-side pairs of one group, so it must be even, not 23"),
    ([2, 196], 22, 24, "group 1 has an odd number of pairs, so a row must hold an odd number of pairs about a "
                       "centre cell, such as columns = 22 or 26, not 24"),
    ([196, 2], 30, 28, "group 2 has an odd number of pairs.* such as columns = 26 or 30, not 28"),
    ([10, 30], 6, 4, r"two odd pair counts of \[5, 15\] place pairs on both sides of the centre cell, so a row "
                     r"needs 3 pairs, that is columns of at least 6, not 4"),
    ([10, 30], 10, 8, "groups 1 and 2 have an odd number of pairs.* not 8"),
    ([3, 11], 3, 2, r"two odd unit counts of \[3, 11\] .* needs 3 units, that is columns of at least 3, not 2"),
    ([3, 11], 5, 4, "groups 1 and 2 have an odd number of units.* such as columns = 3 or 5, not 4"),
    ([1, 1], 3, 2, "columns of at least 3, not 2"),
    ([3, 40], 15, 16, "group 1 has an odd number of units.* such as columns = 15 or 17, not 16"),
    ([40, 3], 1, 2, "group 2 has an odd number of units.* such as columns = 1 or 3, not 2"),
])
def test_columns_just_past_a_limit_are_refused(tmp_path, counts, good, bad, message):
    assert load(tmp_path, counts, good).columns == good
    with pytest.raises(cases.CaseError) as caught:
        load(tmp_path, counts, bad)
    text = str(caught.value)
    assert "mim t4, key columns: columns counts units, and " in text
    assert re.search(message, text), text


@pytest.mark.parametrize("value, message", [
    ("-1", "key columns: must be 0 for the automatic shape or a count of unit columns, not -1"),
    ("-30", "key columns: must be 0 for the automatic shape or a count of unit columns, not -30"),
    ('"30"', "key columns: must be a whole number, not '30'"),
    ("30.0", "key columns: must be a whole number, not 30.0"),
    ("true", "key columns: must be a whole number, not True"),
    ("[30]", r"key columns: must be a whole number, not \[30\]"),
])
def test_garbled_columns_fail(tmp_path, value, message):
    with pytest.raises(cases.CaseError, match=message):
        load(tmp_path, [2, 196], value)


def test_grid_refuses_columns_that_break_the_plan():
    with pytest.raises(ValueError, match="cannot hold the centred plan"):
        mim.grid_shape([3, 11], columns=2)
    with pytest.raises(ValueError, match="must be even, not 23"):
        mim.unit_grid([2, 196], columns=23)


# ------------------------------------------------------------------ drawn
def read(path):
    layout_ = db.Layout()
    layout_.read(str(path))
    return layout_


@pytest.mark.parametrize("counts, columns, rings", [
    ([2, 196], 30, 0), ([2, 196], 30, 1), ([196, 2], 22, 0), ([3, 40], 15, 1), ([3, 40], 15, 0),
    ([3, 11], 7, 1), ([11, 3], 3, 0), ([10, 30], 10, 0), ([4, 6], 2, 1), ([2, 2], 1, 0), ([2, 2], 3, 1),
    ([1, 1], 5, 1), ([1, 8], 5, 0),
])
def test_set_columns_are_drawn_centred(built, tmp_path, counts, columns, rings):
    devices = built[next(iter(built))].parent.parent / "devices"
    case = mim.Case(f"t{counts[0]}x{counts[1]}c{columns}r{rings}", 4.81, 4.81, counts, rings, columns).check()
    unit = mim.devices(case)[0]
    path = tmp_path / f"{case.cell}.gds"
    mim.build(case, {unit: devices / f"{unit.name}.gds"}).write(path)

    units = mim_units(read(path), case.cell)
    rows = len(mim.unit_grid(counts, columns=columns))
    assert len({x for x, *_ in units}) == columns + 2 * rings
    assert len({y for _, y, *_ in units}) == rows + 2 * rings
    assert len(units) == (rows + 2 * rings) * (columns + 2 * rings)
    offsets = centroids(units, counts)
    exact = [0, 1] if "exactly" in mim.describe(case) else [0]
    for group in exact:
        x, y = offsets[group]
        assert abs(x) <= tech.GRID and abs(y) <= tech.GRID, (case.cell, group, x, y)


def test_wide_dac_array_fits_a_device_row(built, case_list):
    case = next(case for case in case_list if case.cell == "gc_mim_2x196w")
    assert (case.units, case.dummy_rings, case.columns) == ([2, 196], 0, 30)
    side = next(case for case in case_list if case.cell == "gc_mim_2x200r0").unit_w
    assert case.unit_w == case.unit_l == side
    layout_ = read(built[case.cell])
    box = layout_.cell(case.cell).dbbox()
    assert 200 <= box.width() <= 230
    assert box.height() < box.width() / 2
    units = mim_units(layout_, case.cell)
    assert len({x for x, *_ in units}) == 30 and len({y for _, y, *_ in units}) == 7
