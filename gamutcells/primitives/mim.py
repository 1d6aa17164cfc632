# ----------------------------------------------------------------------------
# mim.py : common-centroid MiM capacitor array with dummy ring
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import klayout.db as db

from gamutcells import case_base, layout, tech
from gamutcells.magic import MimUnit

TRACK_WIDTH  = 340
TRACK_PITCH  = 700
STUB_WIDTH   = 400
VIA3_SIZE    = 200
VIA3_REACH   = 190
COLUMN_GAP   = 0
SHIELD_WIDTH = 400
RISER_WIDTH  = 600
RISER_PITCH  = 900
RISER_GAP    = 500
MET4_SPACE   = 400
CAPM_SPACE   = 840
CAPM_VIA3    = 140
DUMMY        = "BODY"


TEMPLATE = "gc_mim.sch"


# ------------------------------------------------------------------ case
@dataclass
class Case(case_base.Case):
    name: str
    unit_w: float
    unit_l: float
    units: list[int] = field(default_factory=lambda: [1, 8])
    dummy_rings: int = 1
    columns: int = 0  # units across the inner grid, 0 for the automatic shape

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
        if self.columns < 0:
            self.fail("columns", f"must be 0 for the automatic shape or a count of unit columns, not {self.columns}")
        fault = columns_fault(self.units, self.columns)
        if fault:
            self.fail("columns", fault)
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


def plan_limits(counts):
    """Cells the grid must hold, and its least rows and columns, for these counts and their odd plan."""
    plan = odd_plan(counts)
    total = sum(counts) + sum(1 for group in plan.values() if group is None)
    least_rows = 1 + 2 * max((abs(row) for row, _ in plan), default=0)
    least_columns = 1 + 2 * max((abs(column) for _, column in plan), default=0)
    return total, least_rows, least_columns


def grid_shape(counts, paired=False, columns=0):
    """Rows and columns of the inner grid, with a centre cell when a group is odd.

    A grid of units is near square in cells. A grid of unit pairs is chosen for
    the least area inside one ring, a pair being about 1.6 rows wide and a ring
    column 0.6 of a pair. Given columns, the grid takes the fewest rows that
    hold every cell, odd where a group is odd.
    """
    total, least_rows, least_columns = plan_limits(counts)
    odd = sum(count % 2 for count in counts)
    if columns:
        if columns < least_columns or (odd and columns % 2 == 0):
            raise ValueError(f"{columns} columns cannot hold the centred plan of {counts}")
        rows = max(least_rows, -(-total // columns))
        if odd and rows % 2 == 0:
            rows += 1
        return rows, columns
    side = math.isqrt(total)
    if not paired:
        shapes = [(rows, columns) for rows in range(max(1, side - 1), side + 3) for columns in range(rows, rows + 3)]
    else:
        shapes = [(rows, columns) for rows in range(1, total + 2) for columns in range(1, total + 2)]
    best = None
    for rows, columns in shapes:
        if rows * columns < total or rows < least_rows or columns < least_columns:
            continue
        if odd and not (rows % 2 and columns % 2):
            continue
        key = (rows * columns,) if not paired else ((rows + 2) * (5 * columns + 6), rows)
        if best is None or key < best[0]:
            best = (key, (rows, columns))
    return best[1]


def centroid_grid(counts, beside=1, paired=False, columns=0):
    """Group index (or None for a filler dummy) of every inner cell, by row and column.

    Cells go out from the centre in point-symmetric pairs. The smallest group
    takes the innermost pairs, so every group's centroid is the array's centre.
    """
    rows, columns = grid_shape(counts, paired, columns)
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


def paired(counts):
    """Whether units go in side-by-side pairs of one group sharing a bottom plate.

    Both counts must be even. Two groups of one pair each are left as units,
    because two single pairs have no common centroid where four units have, and
    pairs are used only where their grid holds no more cells than single units
    would (odd pair counts can pad it).
    """
    if not all(count % 2 == 0 for count in counts) or sum(counts) <= 4:
        return False
    rows, columns = grid_shape([count // 2 for count in counts], paired=True)
    single_rows, single_columns = grid_shape(counts)
    return 2 * rows * columns <= single_rows * single_columns


def columns_fault(counts, columns):
    """Why an array of these counts cannot be drawn columns units wide, or None if it can.

    Columns count units in both layouts, so a paired array takes an even
    count. Whether units are paired is decided from the counts alone, as for
    the automatic shape, which a count of zero leaves to grid_shape.
    """
    if not columns:
        return None
    pairs = paired(counts)
    cells = [count // 2 for count in counts] if pairs else counts
    width = columns // 2 if pairs else columns
    odd = [group + 1 for group, count in enumerate(cells) if count % 2]
    _, _, least = plan_limits(cells)
    what = "pairs" if pairs else "units"
    if pairs and columns % 2:
        return (f"columns counts units, and units {counts} are drawn in side-by-side pairs of one group, "
                f"so it must be even, not {columns}")
    if width < least:
        need = least * 2 if pairs else least
        return (f"columns counts units, and the two odd {what[:-1]} counts of {cells} place {what} on both sides "
                f"of the centre cell, so a row needs {least} {what}, that is columns of at least {need}, not {columns}")
    if odd and width % 2 == 0:
        step = 2 if pairs else 1
        group = "groups" if len(odd) > 1 else "group"
        numbers = " and ".join(str(number) for number in odd)
        return (f"columns counts units, and {group} {numbers} {'have' if len(odd) > 1 else 'has'} an odd number of "
                f"{what}, so a row must hold an odd number of {what} about a centre cell, "
                f"such as columns = {columns - step} or {columns + step}, not {columns}")
    return None


def unit_grid(counts, beside=1, columns=0):
    """Group index (or None) of every inner unit, each pair spread over two columns."""
    fault = columns_fault(counts, columns)
    if fault:
        raise ValueError(fault)
    if not paired(counts):
        return centroid_grid(counts, beside, columns=columns)
    grid = centroid_grid([count // 2 for count in counts], paired=True, columns=columns // 2)
    return [[group for group in row for _ in range(2)] for row in grid]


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
    """How the groups of a case are placed about the array centre, and the grid's shape where columns set it."""
    counts = case.units
    pairs = paired(counts)
    if pairs:
        counts = [count // 2 for count in counts]
    grid = centroid_grid(counts, paired=pairs, columns=case.columns // 2 if pairs else case.columns)
    offsets = centroid_offsets(grid, range(len(counts)))
    plan = odd_plan(counts)
    centre = grid[(len(grid) - 1) // 2][(len(grid[0]) - 1) // 2] if len(grid) % 2 and len(grid[0]) % 2 else None
    off = [group for group, (row, column) in offsets.items() if abs(row) > 1e-9 or abs(column) > 1e-9]
    if off:
        (group,) = off
        row, column = offsets[group]
        return (f"Group {centre + 1} takes the centre cell and group {group + 1} the cell beside it in the same row, "
                f"because two single units have no common centroid, so the centroid of group {group + 1} "
                f"lies {math.hypot(row, column):g} unit pitch off the array centre.{shape_note(case, grid, pairs)}")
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
    if pairs:
        where = where.replace("the centre cell", "the centre pair of units").replace("three cells", "three unit pairs")
    return f"{where}, so both centroids are exactly at the centre of the cell grid.{shape_note(case, grid, pairs)}"


def shape_note(case, grid, pairs):
    """A second sentence giving the inner grid's shape where the case sets its columns."""
    if not case.columns:
        return ""
    fillers = sum(line.count(None) for line in grid) * (2 if pairs else 1)
    across = f"{case.columns} units ({case.columns // 2} pairs)" if pairs else f"{case.columns} unit"
    across += "s" if case.columns > 1 and not pairs else ""
    spare = f", {fillers} of them dummies" if fillers else ""
    rows = f"{len(grid)} rows" if len(grid) > 1 else "one row"
    return f" The inner grid is set to {rows} of {across}{spare}."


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
        vias = [shape.box for shape in self.cell.shapes(canvas.layer(tech.VIA3)).each()]
        self.contact_vias = db.Box()
        for box in vias:
            if not box.overlaps(self.capm):
                self.contact_vias += box


def build(case, device_gds):
    canvas = layout.Canvas(case.cell)
    unit = devices(case)[0]
    view = UnitView(canvas, device_gds[unit], unit.name)
    pairs = paired(case.units)
    grid = with_ring(unit_grid(case.units, columns=case.columns), case.dummy_rings)
    rows, columns = len(grid), len(grid[0])

    # columns keep capm.11 between a capacitor and its neighbour's bottom plate,
    # and the two units of a pair face their bottom contacts across one plate
    pitch_x = layout.snap(max(view.met3.right - view.capm.left, view.capm.right - view.met3.left)
                          + tech.MIM_SPACE_MET3 + COLUMN_GAP)
    pitch_pair = layout.snap(max(view.bottom_contact.right + view.top_plate.right + MET4_SPACE,
                                 view.contact_vias.right + view.capm.right + CAPM_VIA3,
                                 2 * view.capm.right + CAPM_SPACE))
    mirrored = [pairs and (column - case.dummy_rings) % 2 == 1 for column in range(columns)]
    shared = [pairs and not mirrored[column] for column in range(columns - 1)]
    xs = [0]
    for column in range(columns - 1):
        xs.append(xs[-1] + (pitch_pair if shared[column] else pitch_x))
    shields = ([xs[0] - pitch_x / 2]
               + [(xs[column] + xs[column + 1]) / 2 for column in range(columns - 1) if not shared[column]]
               + [xs[-1] + pitch_x / 2])

    # routing channels between rows, each shared by the rows on either side,
    # with gap heights mirrored about the centre so the row pitch is symmetric
    up = _rows_going_up(rows)
    plain = max(view.met3.top - view.capm.bottom, view.capm.top - view.met3.bottom) + tech.MIM_SPACE_MET3
    channels = {}
    heights = []
    for gap in range(rows - 1 + up[-1]):
        lower = grid[gap] if up[gap] else None
        upper = grid[gap + 1] if gap + 1 < rows and not up[gap + 1] else None
        if lower is None and upper is None:
            heights.append(plain)
            continue
        channels[gap] = _channel(lower, upper)
        heights.append(view.capm.top + 2 * tech.MIM_SPACE_MET3 + len(channels[gap][0]) * TRACK_PITCH
                       - view.capm.bottom)
    heights = [max(height, heights[rows - 2 - gap]) if gap < rows - 1 else height
               for gap, height in enumerate(heights)]
    ys = [0]
    for height in heights:
        ys.append(ys[-1] + height)

    # each track reaches from its stubs to its riser: top plates and the dummies rise
    # on the right, bottom plates on the left, so no plate's riser crosses its own other plate
    spans = {}
    quarter = layout.snap(view.top_plate.width() / 4)
    bridge = db.Box(view.top_plate.right - 10, -STUB_WIDTH // 2, view.bottom_contact.left + 10, STUB_WIDTH // 2)
    for row, group_row in enumerate(grid):
        going_up = up[row]
        gap = row if going_up else row - 1
        channel_bottom = ys[gap] + view.capm.top + tech.MIM_SPACE_MET3
        index = channels[gap][1]
        for column, group in enumerate(group_row):
            transform = canvas.place(view.cell, xs[column], ys[row], mirror=mirrored[column])
            top_net, bottom_net = nets_of(group)

            # the two rows of a channel take their top-plate stubs a quarter plate apart,
            # so only bottom-contact stubs can meet, and the track order keeps those apart
            shift = -quarter if going_up else quarter
            plates = [(top_net, view.top_plate, view.top_plate.center().x + shift)]
            if group == DUMMY:
                canvas.box(tech.MET4, *_corners(transform * bridge))
            else:
                plates.append((bottom_net, view.bottom_contact, view.bottom_contact.center().x))
            for net, plate, x in plates:
                y = channel_bottom + index[net, not going_up] * TRACK_PITCH + TRACK_PITCH / 2
                x = _stub(canvas, transform * plate, (transform * db.Point(x, 0)).x, y, going_up)
                low, high = spans.get((net, y), (x, x))
                spans[net, y] = (min(low, x), max(high, x))

    # every channel keeps its dummy track, which the shields join even where no dummy unit is placed
    for gap, (_, index) in channels.items():
        y = ys[gap] + view.capm.top + tech.MIM_SPACE_MET3 + index[DUMMY, False] * TRACK_PITCH + TRACK_PITCH / 2
        spans.setdefault((DUMMY, y), (xs[0], xs[0]))

    # a met4 shield on the dummy net in every gap between plates that are not shared,
    # so no plate sees the neighbouring unit's other plate and every unit carries
    # the same wiring capacitance
    body_ys = sorted({y for (name, y) in spans if name == DUMMY})
    array_bottom = ys[0] + view.met3.bottom
    array_top = max(ys[rows - 1] + view.met3.top, body_ys[-1] + TRACK_WIDTH)
    for x in shields:
        canvas.box(tech.MET4, x - SHIELD_WIDTH / 2, array_bottom, x + SHIELD_WIDTH / 2, array_top)
        for y in body_ys:
            canvas.box(tech.VIA3, x - VIA3_SIZE / 2, y - VIA3_SIZE / 2, x + VIA3_SIZE / 2, y + VIA3_SIZE / 2)
    for y in body_ys:
        low, high = spans[DUMMY, y]
        spans[DUMMY, y] = (min(low, shields[0]), max(high, shields[-1]))

    groups = range(len(case.units))
    right_nets = [DUMMY] + [nets_of(group)[0] for group in groups]
    left_nets = [nets_of(group)[1] for group in groups]
    right = shields[-1] + SHIELD_WIDTH / 2 + RISER_GAP
    left = shields[0] - SHIELD_WIDTH / 2 - RISER_GAP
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


def _corners(box):
    return box.left, box.bottom, box.right, box.top


def _rows_going_up(rows):
    """For each row, whether its stubs rise to the channel above or fall to the one below.

    Rows pair up about a channel, mirrored about the centre. With an odd row
    count the centre row rises alone, and a row left alone at an edge takes
    the channel on the array's side.
    """
    if rows % 2 == 0:
        return [row % 2 == 0 for row in range(rows)]
    middle = (rows - 1) // 2
    up = [(middle - 1 - row) % 2 == 1 if row < middle else (row - middle - 1) % 2 == 0 for row in range(rows)]
    up[middle] = True
    if rows > 1:
        up[0] = True
        up[-1] = False
    return up


def _channel(lower, upper):
    """Track order of a channel and the track of each (net, from the upper row).

    Top plates lie nearest the lower row, the dummy net next, bottom plates
    beyond. Bottom-contact stubs of the two rows stand in the same columns, so
    where they differ the lower row's net must lie below the upper row's. If the
    two rows ask for both orders, each row gets its own bottom-plate tracks.
    """
    sides = [(side, row) for side, row in ((False, lower), (True, upper)) if row is not None]
    present = sorted({group for _, row in sides for group in row if group != DUMMY})
    tracks = [nets_of(group)[0] for group in present] + [DUMMY]
    index = {}
    for net in tracks:
        index[net, False] = index[net, True] = tracks.index(net)

    below = {group: set() for group in present}
    if lower is not None and upper is not None:
        for low, high in zip(lower, upper):
            if DUMMY not in (low, high) and low != high:
                below[high].add(low)
    order = []
    waiting = list(present)
    while waiting:
        ready = [group for group in waiting if below[group] <= set(order)]
        if not ready:
            break
        order.append(ready[0])
        waiting.remove(ready[0])
    if not waiting:
        for group in order:
            net = nets_of(group)[1]
            index[net, False] = index[net, True] = len(tracks)
            tracks.append(net)
        return tracks, index

    for side, row in sides:
        for group in sorted({group for group in row if group != DUMMY}):
            net = nets_of(group)[1]
            index[net, side] = len(tracks)
            tracks.append(net)
    return tracks, index


def _stub(canvas, plate, x, y, going_up):
    """A met4 stub from a plate to its channel track, with a via3 on the track."""
    if going_up:
        canvas.box(tech.MET4, x - STUB_WIDTH / 2, plate.top - 10, x + STUB_WIDTH / 2, y + VIA3_REACH)
    else:
        canvas.box(tech.MET4, x - STUB_WIDTH / 2, y - VIA3_REACH, x + STUB_WIDTH / 2, plate.bottom + 10)
    canvas.box(tech.VIA3, x - VIA3_SIZE / 2, y - VIA3_SIZE / 2, x + VIA3_SIZE / 2, y + VIA3_SIZE / 2)
    return x


def bench_params(case):
    """The drawn C2 / C1, which the array bench checks against."""
    return {"ratio": case.units[1] / case.units[0]}
