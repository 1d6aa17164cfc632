# ----------------------------------------------------------------------------
# mirror.py : cascoded current mirror in common-centroid rows
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from gamutcells import case_base, layout, tech
from gamutcells.magic import Device

TEMPLATES    = {"n": "gc_mirror_n.sch", "p": "gc_mirror_p.sch"}
MAX_BRANCHES = 4

# The poly end-cap stands 0.13 um past the diffusion on the stripe side of a
# device; the rest covers rounding of the finger width.
REACH_MARGIN = 500


# ------------------------------------------------------------------ case
@dataclass
class Case(case_base.Case):
    name: str
    type: str
    unit_w: float
    unit_l: float
    cascode_w: float
    cascode_l: float
    fingers: int = 1
    input_units: int = 1
    output_units: list[int] = field(default_factory=lambda: [1, 1])
    dummies: int = 1
    wide_swing: bool = False
    bias_w: float = 0.0
    bias_l: float = 0.0

    kind = "mirror"

    def check(self):
        if self.type not in ("n", "p"):
            self.fail("type", f"must be n or p, not {self.type!r}")
        if not 1 <= len(self.output_units) <= MAX_BRANCHES:
            self.fail("output_units", f"the mirror takes 1 to {MAX_BRANCHES} output branches, "
                      f"so 1 to {MAX_BRANCHES} counts, not {self.output_units}")
        if self.input_units < 1:
            self.fail("input_units", f"must be at least 1, not {self.input_units}")
        if any(count < 1 for count in self.output_units):
            self.fail("output_units", f"every count must be at least 1, not {self.output_units}")
        if self.dummies < 1:
            self.fail("dummies", f"at least one dummy is needed at each end, not {self.dummies}")
        if self.wide_swing and (self.bias_w <= 0 or self.bias_l <= 0):
            self.bias_w = self.unit_w
            self.bias_l = 4 * self.unit_l
        case_base.check_size(self, "unit_w", "unit_l")
        case_base.check_size(self, "cascode_w", "cascode_l")
        if self.wide_swing:
            case_base.check_size(self, "bias_w", "bias_l")
        return self

    @property
    def branches(self):
        return len(self.output_units)


# ------------------------------------------------------------------ groups and nets
def groups(case):
    return ["IN"] + [f"OUT{index}" for index in range(1, case.branches + 1)]


def inner(group):
    """The node between a group's unit and its cascode."""
    return "XIN" if group == "IN" else "X" + group.removeprefix("OUT")


def lower_nets(case):
    return ["RAIL"] + [inner(group) for group in groups(case)]


def upper_nets(case):
    nets = [inner(group) for group in groups(case)] + groups(case) + ["RAIL"]
    return nets + (["VB"] if case.wide_swing else [])


def finger_limit(nets):
    """The widest finger, in um, whose far diffusion edge stays within the latch-up reach of its row's tap.

    Between the tap and the diffusion lie the tap gap and the row's stripe band.
    """
    band = layout.Band(nets)
    return (tech.LATCHUP_UM * 1000 - layout.TAP_GAP - band.height() - REACH_MARGIN) / 1000


def taps(case):
    """The port on the substrate tap and the port on the n-well tap."""
    if case.type == "n":
        return {"substrate": "BODY", "well": None}
    return {"substrate": None, "well": "BODY"}


# ------------------------------------------------------------------ placement
def unit_counts(case):
    return dict(zip(groups(case), [case.input_units, *case.output_units]))


def placement(case):
    """exact, split or near: how the case's row reaches a common centroid."""
    odd = sum(count % 2 for count in unit_counts(case).values())
    if odd <= 1:
        return "exact"
    half_finger = min(case.unit_w, case.cascode_w) / case.fingers / 2
    if half_finger >= tech.MIN_W - 1e-9:
        return "split"
    return "near"


def share(case):
    """How many row slots each unit takes."""
    return 2 if placement(case) == "split" else 1


def row_counts(case):
    return {group: count * share(case) for group, count in unit_counts(case).items()}


def centroid_order(counts):
    """A row order whose every group is centred on the row's middle.

    counts maps group to unit count. Each group puts half its units on each
    side, interleaved; one group with an odd count takes the middle.
    """
    odd = [group for group, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"a common-centroid row takes at most one group with an odd unit count, not {odd}")
    return _around(counts, odd)


def nearest_order(counts):
    """A row order with each group's odd unit as near the middle as the group's count needs.

    The even part of every group is placed as in centroid_order. The odd units
    form the middle of the row, the group with the fewest units innermost,
    because one unit off the middle moves a group's centroid by 1/count pitch.
    """
    odd = sorted((group for group, count in counts.items() if count % 2), key=lambda group: counts[group])
    offsets = [index - (len(odd) - 1) / 2 for index in range(len(odd))]
    places = sorted(range(len(odd)), key=lambda index: (abs(offsets[index]), index))
    middle = [None] * len(odd)
    for group, place in zip(odd, places):
        middle[place] = group
    return _around(counts, middle)


def _around(counts, middle):
    remaining = {group: count // 2 for group, count in counts.items()}
    half = []
    while any(remaining.values()):
        for group in counts:
            if remaining[group]:
                half.append(group)
                remaining[group] -= 1
    return list(reversed(half)) + list(middle) + half


def row_order(case):
    counts = row_counts(case)
    if placement(case) == "near":
        return nearest_order(counts)
    return centroid_order(counts)


def centroid_offsets(order):
    """Each group's centroid off the row's middle, in slot pitches."""
    middle = (len(order) - 1) / 2
    offsets = {}
    for group in dict.fromkeys(order):
        places = [index for index, name in enumerate(order) if name == group]
        offsets[group] = sum(places) / len(places) - middle
    return offsets


def describe(case):
    """One sentence on how the case's units are placed."""
    mode = placement(case)
    if mode == "exact":
        return "Units placed in one common-centroid row, every group centred exactly on the row centre."
    if mode == "split":
        return "Units split into two half-width fingers for an exact common centroid."
    worst = max(abs(offset) for offset in centroid_offsets(row_order(case)).values())
    if worst <= 1:
        return (f"Units too narrow to split, so the odd units are placed nearest the row centre "
                f"and every group centroid lies within {worst:g} unit pitch of it.")
    return (f"Units too narrow to split, so the odd units are placed nearest the row centre, "
            f"and one group centroid still lies {worst:g} unit pitches off it.")


# ------------------------------------------------------------------ devices
def devices(case):
    """The unit, the cascode and, with wide swing, the bias device, each as drawn in one row slot."""
    split = share(case)
    unit_w, cascode_w = case.unit_w / split, case.cascode_w / split
    lower_limit, upper_limit = finger_limit(lower_nets(case)), finger_limit(upper_nets(case))
    units = [Device(case.type, unit_w, case.unit_l, layout.split_fingers(unit_w, case.fingers, lower_limit)),
             Device(case.type, cascode_w, case.cascode_l,
                    layout.split_fingers(cascode_w, case.fingers, upper_limit))]
    if case.wide_swing:
        units.append(Device(case.type, case.bias_w, case.bias_l,
                            layout.split_fingers(case.bias_w, case.fingers, upper_limit)))
    return units


def schematic(case, by_cell):
    """The template of a case and the value of each of its sizing names."""
    # Without wide swing MB is dropped, so it keeps the unit size only to stay numeric.
    unit, cascode, *bias = devices(case)
    bias = bias[0] if bias else unit
    values = {
        "unit_w":          unit.w,
        "unit_l":          unit.l,
        "cascode_w":       cascode.w,
        "cascode_l":       cascode.l,
        "unit_fingers":    unit.nf,
        "cascode_fingers": cascode.nf,
        "bias_fingers":    bias.nf,
        "bias_w":          bias.w,
        "bias_l":          bias.l,
        "bias_off":        0 if case.wide_swing else 1,
        "branches":        case.branches,
    }
    counts = row_counts(case)
    values["input_units"] = counts["IN"]
    for index in range(1, case.branches + 1):
        values[f"out{index}_units"] = counts[f"OUT{index}"]
    return TEMPLATES[case.type], values


def _stripes(fingers, source, drain):
    """Stripe nets left to right: sources on the outer stripes."""
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


# ------------------------------------------------------------------ layout
def build(case, device_gds):
    """Draw one mirror case; device_gds maps Device to the GDS Magic wrote."""
    canvas = layout.Canvas(case.cell)
    bottom, cascode, *bias = devices(case)
    views = {device: layout.DeviceView.read(canvas, device_gds[device], device.name) for device in devices(case)}

    order = row_order(case)
    dummy_bottom = [layout.Slot(views[bottom], "RAIL", _stripes(bottom.nf, "RAIL", "RAIL"))]
    dummy_cascode = [layout.Slot(views[cascode], "RAIL", _stripes(cascode.nf, "RAIL", "RAIL"))]

    # bottom row: gates on IN, sources on RAIL, drains on each branch's inner node
    lower = dummy_bottom * case.dummies
    lower += [layout.Slot(views[bottom], "IN", _stripes(bottom.nf, "RAIL", inner(group))) for group in order]
    lower += dummy_bottom * case.dummies

    # cascode row: gates on VB, sources on the inner nodes, drains on IN and the outputs
    upper = dummy_cascode * case.dummies
    upper += [layout.Slot(views[cascode], "VB", _stripes(cascode.nf, inner(group), group)) for group in order]
    upper += dummy_cascode * case.dummies
    if case.wide_swing:
        upper.append(layout.Slot(views[bias[0]], "VB", _stripes(bias[0].nf, "RAIL", "VB")))

    row_lower = layout.Row(lower, gate_up=True, sd_nets=lower_nets(case), gate_nets=["IN", "RAIL"])
    row_upper = layout.Row(upper, gate_up=False, gate_nets=["VB", "RAIL"], sd_nets=upper_nets(case))

    # stack: tap, lower row, upper row, tap
    tap_kind = "p" if case.type == "n" else "n"
    y = layout.TAP_HEIGHT / 2
    y_lower = y + layout.TAP_HEIGHT / 2 + layout.TAP_GAP
    row_lower.draw(canvas, 0, y_lower)
    row_upper.draw(canvas, 0, row_lower.top)
    y_top = row_upper.top + layout.TAP_GAP + layout.TAP_HEIGHT / 2

    router = layout.Router(canvas)
    router.add_band(row_lower.sd_band)
    router.add_band(row_lower.gate_band)
    router.add_band(row_upper.gate_band)
    router.add_band(row_upper.sd_band)
    right = max(row_lower.width(), row_upper.width()) + layout.RISER_GAP
    right = router.draw(right, extra=["IN", "RAIL"])

    width = right + layout.RISER_GAP
    layout.tap_strip(canvas, tap_kind, 0, width, y)
    layout.tap_strip(canvas, tap_kind, 0, width, y_top)
    layout.wells(canvas, case.type, width, y_top + layout.TAP_HEIGHT / 2)

    # ports
    for net in groups(case)[1:] + ["VB"]:
        left, _, track_y = router.track_of(net)[1:]
        canvas.label(tech.MET2, net, left + 200, track_y)
    for net in ("IN", "RAIL"):
        x = router.risers[net]
        canvas.label(tech.MET3, net, x, router.track_of(net)[3])
    canvas.label(tech.MET1, "BODY", width / 2, y)
    canvas.label(tech.MET1, "BODY", width / 2, y_top)
    return canvas


def bench_params(case):
    """Each output branch's drawn ratio to the input, which the mirror bench checks against."""
    return {f"ratio{index + 1}": count / case.input_units for index, count in enumerate(case.output_units)}
