# ----------------------------------------------------------------------------
# switch.py : analog switch with half-size dummies
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from gamutcells import case_base, layout, tech
from gamutcells.magic import Device

TEMPLATES = {"n": "gc_switch_n.sch", "p": "gc_switch_p.sch", "tg": "gc_switch_tg.sch"}

# main gate and dummy gate of each device type; the switch is closed while CLK is high
GATES = {"n": ("CLK", "CLKB"), "p": ("CLKB", "CLK")}
# gap between the n row and the p row, which the n-well edge splits
WELL_GAP = 1400
# A transmission-gate row has its tap on one side only, and its diffusion
# reaches about W + 2.6 um from it, so fingers stay under 10 um (12.6 um of 15).
MAX_FINGER_W = 10.0


# ------------------------------------------------------------------ case
@dataclass
class Case(case_base.Case):
    name: str
    type: str
    w: float
    l: float
    fingers: int = 1
    dummy: str = "both"

    kind = "switch"

    def check(self):
        if self.type not in ("n", "p", "tg"):
            self.fail("type", f"must be n, p or tg, not {self.type!r}")
        if self.dummy not in ("A", "B", "both"):
            self.fail("dummy", f"the dummy side must be A, B or both, not {self.dummy!r}")
        case_base.check_size(self, "w", "l")
        fingers = fingers_of(self)
        dummy_fingers = fingers // 2 if fingers % 2 == 0 else fingers
        if self.w / 2 / dummy_fingers < tech.MIN_W - 1e-9:
            self.fail("w", f"the half-size dummy finger of {self.w / 2 / dummy_fingers:.3f} um "
                      f"is below the {tech.MIN_W} um minimum")
        return self


def fingers_of(case):
    """The finger count drawn: as asked, or split evenly so no finger passes MAX_FINGER_W."""
    if case.w / case.fingers <= MAX_FINGER_W + 1e-9:
        return case.fingers
    return layout.split_fingers(case.w, case.fingers, MAX_FINGER_W, step=2)


def describe(case):
    """One sentence on how the main device of a case is fingered."""
    fingers = fingers_of(case)
    if fingers == case.fingers:
        return f"The main device is drawn as asked, {fingers} finger{'s' if fingers > 1 else ''} of {case.w / fingers:g} um."
    return (f"The main device is drawn as {fingers} fingers of {case.w / fingers:g} um where "
            f"{case.fingers} {'were' if case.fingers > 1 else 'was'} asked, to keep every diffusion "
            f"within the latch-up reach of its tap.")


def schematic(case, by_cell):
    fingers = fingers_of(case)
    even = fingers % 2 == 0
    return TEMPLATES[case.type], {
        "switch_w":      case.w,
        "switch_l":      case.l,
        "fingers":       fingers,
        "dummy_w":       case.w / 2,
        "dummy_fingers": fingers // 2 if even else fingers,
        "dummy_a_off":   0 if case.dummy in ("A", "both") else 1,
        "dummy_b_off":   0 if case.dummy in ("B", "both") else 1,
    }


def taps(case):
    """The port on the substrate tap and the port on the n-well tap."""
    if case.type == "tg":
        return {"substrate": "VSS", "well": "VDD"}
    if case.type == "n":
        return {"substrate": "BODY", "well": None}
    return {"substrate": None, "well": "BODY"}


# ------------------------------------------------------------------ devices
def kinds(case):
    return ["n", "p"] if case.type == "tg" else [case.type]


def dummy_device(kind, w, l, fingers):
    """Half the main width at the same length: half the fingers where they split evenly."""
    if fingers % 2 == 0:
        return Device(kind, w / 2, l, fingers // 2)
    return Device(kind, w / 2, l, fingers)


def devices(case):
    found = []
    for kind in kinds(case):
        found.append(Device(kind, case.w, case.l, fingers_of(case)))
        found.append(dummy_device(kind, case.w, case.l, fingers_of(case)))
    return found


def sides(case):
    return {"A": ["A"], "B": ["B"], "both": ["A", "B"]}[case.dummy]


def row_for(case, kind, views, gate_up):
    main = Device(kind, case.w, case.l, fingers_of(case))
    dummy = dummy_device(kind, case.w, case.l, main.nf)
    on, off = GATES[kind]
    stripes = ["A" if index % 2 == 0 else "B" for index in range(main.nf + 1)]
    slots = []
    if "A" in sides(case):
        slots.append(layout.Slot(views[dummy], off, ["A"] * (dummy.nf + 1)))
    slots.append(layout.Slot(views[main], on, stripes))
    if "B" in sides(case):
        slots.append(layout.Slot(views[dummy], off, ["B"] * (dummy.nf + 1)))
    return layout.Row(slots, gate_up=gate_up, sd_nets=["A", "B"], gate_nets=[on, off])


def build(case, device_gds):
    canvas = layout.Canvas(case.cell)
    views = {device: layout.DeviceView.read(canvas, device_gds[device], device.name) for device in devices(case)}
    y = layout.TAP_HEIGHT / 2
    router = layout.Router(canvas)

    if case.type in ("n", "p"):
        row = row_for(case, case.type, views, gate_up=True)
        row.draw(canvas, 0, y + layout.TAP_HEIGHT / 2 + layout.TAP_GAP)
        y_top = row.top + layout.TAP_GAP + layout.TAP_HEIGHT / 2
        router.add_band(row.sd_band)
        router.add_band(row.gate_band)
        width = router.draw(row.width() + layout.RISER_GAP, extra=["A", "B"]) + layout.RISER_GAP
        tap = "p" if case.type == "n" else "n"
        layout.tap_strip(canvas, tap, 0, width, y)
        layout.tap_strip(canvas, tap, 0, width, y_top)
        layout.wells(canvas, case.type, width, y_top + layout.TAP_HEIGHT / 2)
        bodies = [("BODY", y), ("BODY", y_top)]
    else:
        # n row over the substrate tap, p row under the well tap, n-well from the gate bands up
        lower = row_for(case, "n", views, gate_up=True)
        upper = row_for(case, "p", views, gate_up=False)
        lower.draw(canvas, 0, y + layout.TAP_HEIGHT / 2 + layout.TAP_GAP)
        upper.draw(canvas, 0, lower.top + WELL_GAP)
        y_top = upper.top + layout.TAP_GAP + layout.TAP_HEIGHT / 2
        for row in (lower, upper):
            router.add_band(row.sd_band)
            router.add_band(row.gate_band)
        width = router.draw(max(lower.width(), upper.width()) + layout.RISER_GAP, extra=["A", "B"]) + layout.RISER_GAP
        layout.tap_strip(canvas, "p", 0, width, y)
        layout.tap_strip(canvas, "n", 0, width, y_top)
        well_bottom = lower.top + WELL_GAP / 2
        margin = tech.NWELL_ENC_PDIFF + 200
        top = y_top + layout.TAP_HEIGHT / 2 + margin
        canvas.box(tech.NWELL, -margin, well_bottom, width + margin, top)
        margin += tech.HVI_ENC
        canvas.box(tech.HVI, -margin, -margin, width + margin, top + tech.HVI_ENC)
        bodies = [("VSS", y), ("VDD", y_top)]

    for net in ("CLK", "CLKB"):
        left, _, track_y = router.track_of(net)[1:]
        canvas.label(tech.MET2, net, left + 200, track_y)
    for net in ("A", "B"):
        canvas.label(tech.MET3, net, router.risers[net], router.track_of(net)[3])
    for net, tap_y in bodies:
        canvas.label(tech.MET1, net, width / 2, tap_y)
    return canvas

