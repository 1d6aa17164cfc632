# ----------------------------------------------------------------------------
# mirror.py : cascoded current mirror in common-centroid rows
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from gamutcells import cases, layout, tech
from gamutcells.magic import Device

TEMPLATES = {"n": "gc_mirror_n.sch", "p": "gc_mirror_p.sch"}
GROUPS = ("IN", "OUT1", "OUT2")
INNER = {"IN": "XIN", "OUT1": "X1", "OUT2": "X2"}


# ------------------------------------------------------------------ case
@dataclass
class Case(cases.Case):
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
        if len(self.output_units) != 2:
            self.fail("output_units", f"the mirror has two output branches, so two counts are needed, "
                      f"not {self.output_units}")
        if self.input_units < 1:
            self.fail("input_units", f"must be at least 1, not {self.input_units}")
        if any(count < 1 for count in self.output_units):
            self.fail("output_units", f"every count must be at least 1, not {self.output_units}")
        if self.dummies < 1:
            self.fail("dummies", f"at least one dummy is needed at each end, not {self.dummies}")
        if self.wide_swing and (self.bias_w <= 0 or self.bias_l <= 0):
            self.bias_w = self.unit_w
            self.bias_l = 4 * self.unit_l
        cases.check_size(self, "unit_w", "unit_l")
        cases.check_size(self, "cascode_w", "cascode_l")
        if self.wide_swing:
            cases.check_size(self, "bias_w", "bias_l")
        return self


def schematic(case, by_cell):
    """The template of a case and the value of each of its sizing names."""
    # Without wide swing MB is dropped, so it keeps the unit size only to stay numeric.
    return TEMPLATES[case.type], {
        "unit_w":      case.unit_w,
        "unit_l":      case.unit_l,
        "cascode_w":   case.cascode_w,
        "cascode_l":   case.cascode_l,
        "fingers":     case.fingers,
        "input_units": case.input_units,
        "out1_units":  case.output_units[0],
        "out2_units":  case.output_units[1],
        "bias_w":      case.bias_w if case.wide_swing else case.unit_w,
        "bias_l":      case.bias_l if case.wide_swing else case.unit_l,
        "bias_off":    0 if case.wide_swing else 1,
    }


def taps(case):
    """The port on the substrate tap and the port on the n-well tap."""
    if case.type == "n":
        return {"substrate": "BODY", "well": None}
    return {"substrate": None, "well": "BODY"}


# ------------------------------------------------------------------ placement
def centroid_order(counts):
    """A row order whose every group is centred on the row's middle.

    counts maps group to unit count. Each group puts half its units on each
    side, interleaved; one group with an odd count takes the middle.
    """
    odd = [group for group, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"a common-centroid row takes at most one group with an odd unit count, not {odd}")
    remaining = {group: count // 2 for group, count in counts.items()}
    half = []
    while any(remaining.values()):
        for group in counts:
            if remaining[group]:
                half.append(group)
                remaining[group] -= 1
    middle = odd * 1
    return list(reversed(half)) + middle + half


def devices(case):
    units = [Device(case.type, case.unit_w, case.unit_l, case.fingers),
             Device(case.type, case.cascode_w, case.cascode_l, case.fingers)]
    if case.wide_swing:
        units.append(Device(case.type, case.bias_w, case.bias_l, case.fingers))
    return units


def _stripes(fingers, source, drain):
    """Stripe nets left to right: sources on the outer stripes."""
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def build(case, device_gds):
    """Draw one mirror case; device_gds maps Device to the GDS Magic wrote."""
    canvas = layout.Canvas(case.cell)
    bottom, cascode, *bias = devices(case)
    views = {device: layout.DeviceView.read(canvas, device_gds[device], device.name) for device in devices(case)}

    counts = {"IN": case.input_units, "OUT1": case.output_units[0], "OUT2": case.output_units[1]}
    order = centroid_order(counts)
    dummy_bottom = [layout.Slot(views[bottom], "RAIL", _stripes(case.fingers, "RAIL", "RAIL"))]
    dummy_cascode = [layout.Slot(views[cascode], "RAIL", _stripes(case.fingers, "RAIL", "RAIL"))]

    # bottom row: gates on IN, sources on RAIL, drains on each branch's inner node
    lower = dummy_bottom * case.dummies
    lower += [layout.Slot(views[bottom], "IN", _stripes(case.fingers, "RAIL", INNER[group])) for group in order]
    lower += dummy_bottom * case.dummies

    # cascode row: gates on VB, sources on the inner nodes, drains on IN and the outputs
    upper = dummy_cascode * case.dummies
    upper += [layout.Slot(views[cascode], "VB", _stripes(case.fingers, INNER[group], group)) for group in order]
    upper += dummy_cascode * case.dummies
    if case.wide_swing:
        upper.append(layout.Slot(views[bias[0]], "VB", _stripes(case.fingers, "RAIL", "VB")))

    row_lower = layout.Row(lower, gate_up=True, sd_nets=["RAIL", "XIN", "X1", "X2"], gate_nets=["IN", "RAIL"])
    row_upper = layout.Row(upper, gate_up=False, gate_nets=["VB", "RAIL"],
                           sd_nets=["XIN", "X1", "X2", "IN", "OUT1", "OUT2", "RAIL"] + (["VB"] if case.wide_swing else []))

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
    for net in ("OUT1", "OUT2", "VB"):
        left, _, track_y = router.track_of(net)[1:]
        canvas.label(tech.MET2, net, left + 200, track_y)
    for net in ("IN", "RAIL"):
        x = router.risers[net]
        canvas.label(tech.MET3, net, x, router.track_of(net)[3])
    canvas.label(tech.MET1, "BODY", width / 2, y)
    canvas.label(tech.MET1, "BODY", width / 2, y_top)
    return canvas

