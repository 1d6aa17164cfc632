# ----------------------------------------------------------------------------
# pair.py : interdigitated differential pair with shared source
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from gamutcells import cases, layout, tech
from gamutcells.magic import Device

SIDES = {"A": ("INP", "OUTP"), "B": ("INN", "OUTN")}
TEMPLATES = {"n": "gc_pair_n.sch", "p": "gc_pair_p.sch"}


# ------------------------------------------------------------------ case
@dataclass
class Case(cases.Case):
    name: str
    type: str
    finger_w: float
    l: float
    fingers: int = 2
    dummies: int = 1
    first: str = "A"

    kind = "pair"

    def check(self):
        if self.type not in ("n", "p"):
            self.fail("type", f"must be n or p, not {self.type!r}")
        if self.fingers < 2 or self.fingers % 2:
            self.fail("fingers", f"the ABBA pattern needs an even finger count a side of at least 2, "
                      f"not {self.fingers}")
        if self.first not in ("A", "B"):
            self.fail("first", f"the first side must be A or B, not {self.first!r}")
        if self.dummies < 1:
            self.fail("dummies", f"at least one dummy is needed at each end, not {self.dummies}")
        cases.check_size(self, "finger_w", "l", None)
        return self


def schematic(case, by_cell):
    # LVS merges the fingers of each side into one device. The end dummies
    # are shorted to TAIL and dropped by LVS, so they have no value here.
    return TEMPLATES[case.type], {
        "side_w":  case.finger_w * case.fingers,
        "pair_l":  case.l,
        "fingers": case.fingers,
    }


def taps(case):
    """The port on the substrate tap and the port on the n-well tap."""
    if case.type == "n":
        return {"substrate": "BODY", "well": None}
    return {"substrate": None, "well": "BODY"}


# ------------------------------------------------------------------ placement


def finger_order(fingers, first="A"):
    """Finger sides in ABBA order, repeated; fingers counts one side."""
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"the ABBA pattern needs an even finger count a side of at least 2, not {fingers}")
    if first not in SIDES:
        raise ValueError(f"the first side must be A or B, not {first!r}")
    second = "B" if first == "A" else "A"
    return [first, second, second, first] * (fingers // 2)


def stripe_order(order):
    """Stripe nets left to right: a drain where two fingers of one side meet and at the ends, the tail between sides."""
    stripes = [SIDES[order[0]][1]]
    for before, after in zip(order, order[1:]):
        stripes.append(SIDES[after][1] if before == after else "TAIL")
    stripes.append(SIDES[order[-1]][1])
    return stripes


def devices(case):
    main = Device(case.type, case.finger_w * 2 * case.fingers, case.l, 2 * case.fingers)
    dummy = Device(case.type, case.finger_w, case.l, 1)
    return [main, dummy]


def build(case, device_gds):
    canvas = layout.Canvas(case.cell)
    main, dummy = devices(case)
    views = {device: layout.DeviceView.read(canvas, device_gds[device], device.name) for device in (main, dummy)}

    order = finger_order(case.fingers, case.first)
    gates = [SIDES[side][0] for side in order]
    slots = [layout.Slot(views[dummy], "TAIL", ["TAIL", "TAIL"])] * case.dummies
    slots += [layout.Slot(views[main], gates, stripe_order(order))]
    slots += [layout.Slot(views[dummy], "TAIL", ["TAIL", "TAIL"])] * case.dummies

    row = layout.Row(slots, gate_up=True, sd_nets=["TAIL", "OUTP", "OUTN"], gate_nets=["INP", "INN", "TAIL"])
    tap_kind = "p" if case.type == "n" else "n"
    y = layout.TAP_HEIGHT / 2
    row.draw(canvas, 0, y + layout.TAP_HEIGHT / 2 + layout.TAP_GAP)
    y_top = row.top + layout.TAP_GAP + layout.TAP_HEIGHT / 2

    router = layout.Router(canvas)
    router.add_band(row.sd_band)
    router.add_band(row.gate_band)
    right = router.draw(row.width() + layout.RISER_GAP, extra=["TAIL"])
    width = right + layout.RISER_GAP

    layout.tap_strip(canvas, tap_kind, 0, width, y)
    layout.tap_strip(canvas, tap_kind, 0, width, y_top)
    layout.wells(canvas, case.type, width, y_top + layout.TAP_HEIGHT / 2)

    for net in ("INP", "INN", "OUTP", "OUTN"):
        left, _, track_y = router.track_of(net)[1:]
        canvas.label(tech.MET2, net, left + 200, track_y)
    canvas.label(tech.MET3, "TAIL", router.risers["TAIL"], router.track_of("TAIL")[3])
    canvas.label(tech.MET1, "BODY", width / 2, y)
    canvas.label(tech.MET1, "BODY", width / 2, y_top)
    return canvas
