# ----------------------------------------------------------------------------
# pair.py : interdigitated differential pair with shared source
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from gamutcells import case_base, layout, tech
from gamutcells.magic import Device

SIDES = {"A": ("INP", "OUTP"), "B": ("INN", "OUTN")}
TEMPLATES = {"n": "gc_pair_n.sch", "p": "gc_pair_p.sch"}

# The tap strips' contact rows lie 7.25 um plus the finger apart (two tap gaps,
# two bands of three tracks and the gate contact), and Magic's latch-up reach is
# 15 um from each, so a finger up to 22.7 um passes; 20 um keeps a margin.
MAX_FINGER_W = 20.0
GRID_UM      = tech.GRID / 1000


# ------------------------------------------------------------------ case
@dataclass
class Case(case_base.Case):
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
        if self.fingers < 1:
            self.fail("fingers", f"at least one finger a side is needed, not {self.fingers}")
        if self.first not in ("A", "B"):
            self.fail("first", f"the first side must be A or B, not {self.first!r}")
        if self.dummies < 1:
            self.fail("dummies", f"at least one dummy is needed at each end, not {self.dummies}")
        case_base.check_size(self, "finger_w", "l", None)
        if abs(self.finger_w / GRID_UM - round(self.finger_w / GRID_UM)) > 1e-6:
            self.fail("finger_w", f"{self.finger_w} um is off the {GRID_UM} um grid")
        try:
            drawn_fingers(self)
        except ValueError as error:
            self.fail("finger_w", str(error))
        return self


def schematic(case, by_cell):
    # LVS merges the fingers of each side into one device. The end dummies
    # are shorted to TAIL and dropped by LVS, so they have no value here.
    return TEMPLATES[case.type], {
        "side_w":  case.finger_w * case.fingers,
        "pair_l":  case.l,
        "fingers": drawn_fingers(case)[0],
    }


def taps(case):
    """The port on the substrate tap and the port on the n-well tap."""
    if case.type == "n":
        return {"substrate": "BODY", "well": None}
    return {"substrate": None, "well": "BODY"}


# ------------------------------------------------------------------ placement
def drawn_fingers(case):
    """Fingers a side as drawn and the width of each, in um.

    An odd count is split into twice as many half-width fingers when the half
    is wide enough, so it can take the ABBA pattern. Every finger is then split
    again until it is within MAX_FINGER_W, each finger into the same number of
    sub-fingers on the 5 nm grid.
    """
    steps = round(case.finger_w / GRID_UM)
    tries = []
    if case.fingers % 2:
        tries.append(2)
    tries.append(1)
    for step in tries:
        split = layout.split_fingers(case.finger_w, step, MAX_FINGER_W, step)
        while case.finger_w / split >= tech.MIN_W - 1e-9:
            if steps % split == 0:
                return case.fingers * split, steps * GRID_UM / split
            split += step
    raise ValueError(f"no split of the {case.finger_w} um finger into sub-fingers of at most {MAX_FINGER_W} um "
                     f"and at least {tech.MIN_W} um lies on the {GRID_UM} um grid")


def finger_order(fingers, first="A"):
    """Finger sides, fingers counting one side: ABBA repeated, with one AB half more for an odd count.

    A drain stripe is shared by the two fingers beside it, so the sides must
    pair up along the row and the odd count's extra AB half closes the row.
    """
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"at least one finger a side is needed, not {fingers}")
    if first not in SIDES:
        raise ValueError(f"the first side must be A or B, not {first!r}")
    second = "B" if first == "A" else "A"
    return [first, second, second, first] * (fingers // 2) + [first, second] * (fingers % 2)


def describe(case):
    """One sentence on how the fingers of a case are drawn."""
    count, width = drawn_fingers(case)
    if count != case.fingers:
        drawn = (f"Each {case.finger_w:g} um finger is drawn as {count // case.fingers} fingers of {width:g} um, "
                 f"{count} a side, placed")
    else:
        drawn = f"The {count} finger{'s' if count > 1 else ''} a side {'are' if count > 1 else 'is'} placed"
    if count % 2 == 0:
        return f"{drawn} in ABBA order, so both sides share one centroid."
    order = " ".join(finger_order(count, case.first))
    apart = "one finger pitch" if count == 1 else f"1/{count} finger pitch"
    return (f"{drawn} in alternating AB and BA halves ({order}), an odd number of them, "
            f"so the centroids of the two sides lie {apart} apart.")


def stripe_order(order):
    """Stripe nets left to right: a drain where two fingers of one side meet and at the ends, the tail between sides."""
    stripes = [SIDES[order[0]][1]]
    for before, after in zip(order, order[1:]):
        stripes.append(SIDES[after][1] if before == after else "TAIL")
    stripes.append(SIDES[order[-1]][1])
    return stripes


def devices(case):
    count, width = drawn_fingers(case)
    main = Device(case.type, width * 2 * count, case.l, 2 * count)
    dummy = Device(case.type, width, case.l, 1)
    return [main, dummy]


def build(case, device_gds):
    canvas = layout.Canvas(case.cell)
    main, dummy = devices(case)
    views = {device: layout.DeviceView.read(canvas, device_gds[device], device.name) for device in (main, dummy)}

    order = finger_order(drawn_fingers(case)[0], case.first)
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
