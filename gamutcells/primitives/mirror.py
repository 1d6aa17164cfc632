# ----------------------------------------------------------------------------
# mirror.py : cascoded current mirror in common-centroid rows
# ----------------------------------------------------------------------------
from gamutcells import layout, tech
from gamutcells.magic import Device

GROUPS = ("IN", "OUT1", "OUT2")
INNER = {"IN": "XIN", "OUT1": "X1", "OUT2": "X2"}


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

