# ----------------------------------------------------------------------------
# mim.py : common-centroid MiM capacitor array with dummy ring
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from gamutcells import cases, layout, tech
from gamutcells.magic import MimUnit

TRACK_WIDTH  = 400
TRACK_PITCH  = 800
STUB_WIDTH   = 400
VIA3_SIZE    = 200
VIA3_REACH   = 190
COLUMN_GAP   = 300
SHIELD_WIDTH = 400
RISER_WIDTH  = 600
RISER_PITCH  = 1000
RISER_GAP    = 1000
DUMMY        = "BODY"


TEMPLATE = "gc_mim.sch"


# ------------------------------------------------------------------ case
@dataclass
class Case(cases.Case):
    name: str
    unit_w: float
    unit_l: float
    units: list[int] = field(default_factory=lambda: [1, 8])
    dummy_rings: int = 1

    kind = "mim"

    def check(self):
        for key in ("unit_w", "unit_l"):
            side = getattr(self, key)
            if not tech.MIM_MIN_SIDE - 1e-9 <= side <= tech.MIM_MAX_SIDE + 1e-9:
                self.fail(key, f"unit side {side} um is outside {tech.MIM_MIN_SIDE} to {tech.MIM_MAX_SIDE} um")
        if len(self.units) != 2:
            self.fail("units", f"the array has two groups, so two counts are needed, not {self.units}")
        if any(count < 1 for count in self.units):
            self.fail("units", f"every count must be at least 1, not {self.units}")
        if self.dummy_rings < 0:
            self.fail("dummy_rings", f"must be 0 or more, not {self.dummy_rings}")
        return self


def schematic(case, by_cell):
    # Each group is one device of all its units. The dummy ring has both
    # plates on BODY and is dropped by LVS, so it has no value here.
    return TEMPLATE, {
        "unit_w": case.unit_w,
        "unit_l": case.unit_l,
        "units1": case.units[0],
        "units2": case.units[1],
    }


def taps(case):
    """No tap: BODY is the dummy plates, which sit on met3 and met4 only."""
    return {"substrate": None, "well": None}


# ------------------------------------------------------------------ placement
# A group with an odd count that does not take the centre cell takes three
# cells whose offsets from the centre, in rows and columns, sum to zero.
TRIPLE = ((1, 0), (-1, 1), (0, -1))


def odd_plan(counts, beside=1):
    """Cells placed ahead of the point-symmetric pairs when both groups are odd.

    Returns {(row offset, column offset): group or None}; None keeps the cell a
    dummy. Two single units have no common centroid, so the second takes the
    cell beside the centre, to the right for beside = 1 and to the left for -1.
    """
    if any(count < 1 for count in counts):
        raise ValueError(f"every group needs at least one unit, not {counts}")
    if beside not in (1, -1):
        raise ValueError(f"the single unit goes beside the centre at column offset 1 or -1, not {beside}")
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) < 2:
        return {}
    if len(odd) > 2:
        raise ValueError(f"the array has two groups, not {len(counts)}")
    small, large = sorted(odd, key=lambda index: (counts[index], index))
    mirrored = tuple((-row, -column) for row, column in TRIPLE)
    if counts[small] >= 3:
        plan = {(0, 0): None}
        plan.update({offset: small for offset in TRIPLE})
        plan.update({offset: large for offset in mirrored})
    elif counts[large] >= 3:
        plan = {(0, 0): small}
        plan.update({offset: large for offset in TRIPLE})
        plan.update({offset: None for offset in mirrored})
    else:
        plan = {(0, 0): small, (0, beside): large, (0, -beside): None}
    return plan


def grid_shape(counts):
    """Rows and columns of the inner grid: near square, with a centre cell when a group is odd."""
    plan = odd_plan(counts)
    odd = sum(count % 2 for count in counts)
    total = sum(counts) + sum(1 for group in plan.values() if group is None)
    least_rows = 1 + 2 * max((abs(row) for row, _ in plan), default=0)
    least_columns = 1 + 2 * max((abs(column) for _, column in plan), default=0)
    side = math.isqrt(total)
    best = None
    for rows in range(max(1, side - 1), side + 3):
        for columns in range(rows, rows + 3):
            if rows * columns < total or rows < least_rows or columns < least_columns:
                continue
            if odd and not (rows % 2 and columns % 2):
                continue
            if best is None or rows * columns < best[0] * best[1]:
                best = (rows, columns)
    return best


def centroid_grid(counts, beside=1):
    """Group index (or None for a filler dummy) of every inner cell, by row and column.

    Cells go out from the centre in point-symmetric pairs. The smallest group
    takes the innermost pairs, so every group's centroid is the array's centre.
    """
    rows, columns = grid_shape(counts)
    grid = [[None] * columns for _ in range(rows)]
    middle = ((rows - 1) // 2, (columns - 1) // 2)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    remaining = list(counts)
    placed = set()
    for (row, column), group in odd_plan(counts, beside).items():
        cell = (middle[0] + row, middle[1] + column)
        grid[cell[0]][cell[1]] = group
        placed.add(cell)
        if group is not None:
            remaining[group] -= 1

    cells = sorted(((row, column) for row in range(rows) for column in range(columns)),
                   key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
    queue = sorted(range(len(counts)), key=lambda index: (counts[index], index))
    for row, column in cells:
        if (row, column) in placed:
            continue
        partner = (rows - 1 - row, columns - 1 - column)
        if partner == (row, column):
            group = next((index for index in queue if remaining[index] % 2), None)
            if group is not None:
                grid[row][column] = group
                remaining[group] -= 1
            placed.add((row, column))
            continue
        group = next((index for index in queue if remaining[index] >= 2), None)
        if group is not None:
            grid[row][column] = grid[partner[0]][partner[1]] = group
            remaining[group] -= 2
        placed.update({(row, column), partner})
    if any(remaining):
        raise ValueError(f"{remaining} units of {counts} found no place in a {rows} x {columns} grid")
    return grid


def centroid_offsets(grid, groups):
    """Each group's centroid less the grid's centre, in (rows, columns) of cells."""
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    offsets = {}
    for group in groups:
        cells = [(row, column) for row, line in enumerate(grid) for column, name in enumerate(line) if name == group]
        offsets[group] = (sum(row for row, _ in cells) / len(cells) - centre[0],
                          sum(column for _, column in cells) / len(cells) - centre[1])
    return offsets


def describe(case):
    """One sentence on how the groups of a case are placed about the array centre."""
    counts = case.units
    grid = centroid_grid(counts)
    offsets = centroid_offsets(grid, range(len(counts)))
    plan = odd_plan(counts)
    centre = grid[(len(grid) - 1) // 2][(len(grid[0]) - 1) // 2] if len(grid) % 2 and len(grid[0]) % 2 else None
    off = [group for group, (row, column) in offsets.items() if abs(row) > 1e-9 or abs(column) > 1e-9]
    if off:
        (group,) = off
        row, column = offsets[group]
        return (f"Group {centre + 1} takes the centre cell and group {group + 1} the cell beside it in the same row, "
                f"because two single units have no common centroid, so the centroid of group {group + 1} "
                f"lies {math.hypot(row, column):g} unit pitch off the array centre.")
    if plan and centre is None:
        where = ("Each group takes three cells about an empty centre cell, their offsets summing to zero "
                 "and one set the mirror image of the other, and fills point-symmetric pairs beyond")
    elif plan:
        triple = next(group for group in plan.values() if group is not None and group != centre)
        where = (f"Group {centre + 1} takes the centre cell and group {triple + 1} three cells around it "
                 f"whose offsets sum to zero, the mirror cells holding dummies, and both fill "
                 f"point-symmetric pairs beyond")
    elif centre is not None:
        where = f"Group {centre + 1} takes the centre cell and both groups fill point-symmetric pairs around it"
    else:
        where = "Both groups fill point-symmetric pairs about the array centre"
    return f"{where}, so both centroids are exactly at the centre of the cell grid."


def with_ring(grid, rings):
    """The grid padded with rings of dummy units."""
    columns = len(grid[0]) + 2 * rings
    padded = [[DUMMY] * columns for _ in range(rings)]
    for row in grid:
        padded.append([DUMMY] * rings + [DUMMY if group is None else group for group in row] + [DUMMY] * rings)
    padded += [[DUMMY] * columns for _ in range(rings)]
    return padded


def nets_of(group):
    if group == DUMMY:
        return DUMMY, DUMMY
    return f"TOP{group + 1}", f"BOT{group + 1}"


def devices(case):
    return [MimUnit(case.unit_w, case.unit_l)]


# ------------------------------------------------------------------ drawing
class UnitView:
    """Where a Magic MiM unit keeps its plates, in its own nm."""

    def __init__(self, canvas, path, name):
        self.cell = canvas.read_cell(path, name)
        self.capm = self.cell.bbox(canvas.layer(tech.CAPM))
        self.met3 = self.cell.bbox(canvas.layer(tech.MET3))
        met4 = sorted((shape.box for shape in self.cell.shapes(canvas.layer(tech.MET4)).each()), key=lambda box: box.left)
        if len(met4) != 2 or self.capm.empty():
            raise ValueError(f"{name}: expected a top plate and a bottom-plate contact on met4 over one capm")
        self.top_plate, self.bottom_contact = met4


def build(case, device_gds):
    canvas = layout.Canvas(case.cell)
    unit = devices(case)[0]
    view = UnitView(canvas, device_gds[unit], unit.name)
    grid = with_ring(centroid_grid(case.units, _beside(case, view)), case.dummy_rings)
    rows, columns = len(grid), len(grid[0])

    # columns keep capm.11 between a capacitor and its neighbour's bottom plate
    pitch_x = layout.snap(max(view.met3.right - view.capm.left, view.capm.right - view.met3.left)
                          + tech.MIM_SPACE_MET3 + COLUMN_GAP)
    xs = [column * pitch_x for column in range(columns)]

    # a routing channel above each even row, shared with the odd row above it
    channels = []
    ys = [0]
    for row in range(rows):
        if row % 2 == 0:
            nets = _channel_nets(grid[row] + (grid[row + 1] if row + 1 < rows else []))
            bottom = ys[row] + view.capm.top + tech.MIM_SPACE_MET3
            channels.append((bottom, nets))
            if row + 1 < rows:
                ys.append(bottom + len(nets) * TRACK_PITCH + tech.MIM_SPACE_MET3 - view.capm.bottom)
        elif row + 1 < rows:
            ys.append(ys[row] + max(view.met3.top - view.capm.bottom, view.capm.top - view.met3.bottom)
                      + tech.MIM_SPACE_MET3)

    # each track reaches from its stubs to its riser: top plates and the dummies rise
    # on the right, bottom plates on the left, so no plate's riser crosses its own other plate
    spans = {}
    for row, group_row in enumerate(grid):
        channel_bottom, nets = channels[row // 2]
        going_up = row % 2 == 0
        for column, group in enumerate(group_row):
            # odd rows are mirrored so their stubs miss the even row's in the shared channel
            transform = canvas.place(view.cell, xs[column], ys[row], mirror=not going_up)
            top_net, bottom_net = nets_of(group)
            for net, plate in ((top_net, view.top_plate), (bottom_net, view.bottom_contact)):
                y = channel_bottom + _track_offset(nets, net)
                x = _stub(canvas, transform * plate, y, going_up)
                low, high = spans.get((net, y), (x, x))
                spans[net, y] = (min(low, x), max(high, x))

    # every channel keeps its dummy track, which the shields join even where no dummy unit is placed
    for channel_bottom, nets in channels:
        y = channel_bottom + _track_offset(nets, DUMMY)
        spans.setdefault((DUMMY, y), (xs[0], xs[0]))

    # a met4 shield on the dummy net in every column gap, so no plate sees the
    # neighbouring unit's other plate and every unit carries the same wiring capacitance
    body_ys = [y for (name, y) in spans if name == DUMMY]
    array_bottom = ys[0] + min(view.met3.bottom, -view.met3.top)
    array_top = max(ys[-1] + max(view.met3.top, -view.met3.bottom), max(body_ys) + TRACK_WIDTH)
    for column in range(columns + 1):
        x = xs[0] + (column - 0.5) * pitch_x
        canvas.box(tech.MET4, x - SHIELD_WIDTH / 2, array_bottom, x + SHIELD_WIDTH / 2, array_top)
        for y in body_ys:
            canvas.box(tech.VIA3, x - VIA3_SIZE / 2, y - VIA3_SIZE / 2, x + VIA3_SIZE / 2, y + VIA3_SIZE / 2)
    for y in body_ys:
        low, high = spans[DUMMY, y]
        spans[DUMMY, y] = (min(low, xs[0] - pitch_x / 2), max(high, xs[-1] + pitch_x / 2))

    groups = range(len(case.units))
    right_nets = [DUMMY] + [nets_of(group)[0] for group in groups]
    left_nets = [nets_of(group)[1] for group in groups]
    right = xs[-1] + pitch_x / 2 + SHIELD_WIDTH / 2 + RISER_GAP
    left = xs[0] - pitch_x / 2 - SHIELD_WIDTH / 2 - RISER_GAP
    places = {net: right + index * RISER_PITCH + RISER_WIDTH / 2 for index, net in enumerate(right_nets)}
    places.update({net: left - index * RISER_PITCH - RISER_WIDTH / 2 for index, net in enumerate(left_nets)})
    margin = STUB_WIDTH / 2 + VIA3_REACH

    risers = {}
    for net, x in places.items():
        ys_net = [y for (name, y) in spans if name == net]
        low, high = min(ys_net) - TRACK_WIDTH / 2, max(ys_net) + TRACK_WIDTH / 2
        if high - low < 2 * RISER_WIDTH:
            low, high = (low + high) / 2 - RISER_WIDTH, (low + high) / 2 + RISER_WIDTH
        canvas.box(tech.MET4, x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
        for y in ys_net:
            canvas.box(tech.VIA3, x - VIA3_SIZE / 2, y - VIA3_SIZE / 2, x + VIA3_SIZE / 2, y + VIA3_SIZE / 2)
        risers[net] = (x, (low + high) / 2)
    for (net, y), (low, high) in spans.items():
        x = places[net]
        start, end = min(low - margin, x - RISER_WIDTH / 2), max(high + margin, x + RISER_WIDTH / 2)
        canvas.box(tech.MET3, start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)

    for net, (x, y) in risers.items():
        canvas.label(tech.MET4, net, x, y)
    return canvas


def _beside(case, view):
    """The side of the centre cell, 1 or -1, on which a lone second unit lies nearer the array centre.

    Odd rows are mirrored, so the capacitor sits off its column's centre line by
    the same amount, alternately left and right.
    """
    rows = grid_shape(case.units)[0]
    mirrored = (case.dummy_rings + (rows - 1) // 2) % 2 == 1
    offset = view.capm.center().x * (-1 if mirrored else 1)
    return -1 if offset > 0 else 1


def _channel_nets(groups):
    """Top-plate nets nearest the lower row, the dummy net between, bottom plates beyond."""
    present = sorted({group for group in groups if group != DUMMY})
    tops = [nets_of(group)[0] for group in present]
    bottoms = [nets_of(group)[1] for group in present]
    return tops + [DUMMY] + bottoms


def _track_offset(nets, net):
    return TRACK_PITCH * nets.index(net) + TRACK_PITCH / 2


def _stub(canvas, plate, y, going_up):
    """A met4 stub from a plate to its channel track, with a via3 on the track."""
    x = plate.center().x
    if going_up:
        canvas.box(tech.MET4, x - STUB_WIDTH / 2, plate.top - 10, x + STUB_WIDTH / 2, y + VIA3_REACH)
    else:
        canvas.box(tech.MET4, x - STUB_WIDTH / 2, y - VIA3_REACH, x + STUB_WIDTH / 2, plate.bottom + 10)
    canvas.box(tech.VIA3, x - VIA3_SIZE / 2, y - VIA3_SIZE / 2, x + VIA3_SIZE / 2, y + VIA3_SIZE / 2)
    return x


def bench_params(case):
    """The drawn C2 / C1, which the array bench checks against."""
    return {"ratio": case.units[1] / case.units[0]}
