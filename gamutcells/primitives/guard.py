# ----------------------------------------------------------------------------
# guard.py : guard ring and deep n-well enclosure
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

import klayout.db as db

from gamutcells import cases, layout, tech

RING_WIDTH      = 600
NWRING_WIDTH    = 2000
NWRING_OUTSIDE  = tech.NWELL_OVER_DNWELL_OUT
TEMPLATES = {"ring": "gc_guard_mirror.sch", "dnwell": "gc_guard_mirror_dnw.sch"}


# ------------------------------------------------------------------ case
@dataclass
class Case(cases.Case):
    name: str
    enclose: str
    ring: str = "p"
    deep_nwell: bool = False
    spacing: float = 1.0
    sensitive: list[str] = field(default_factory=list)
    enclosed: object = field(default=None, init=False, repr=False, compare=False)

    kind = "guard"

    @property
    def ring_cell(self):
        return f"gc_guard_ring_{self.name}"

    def check(self):
        if self.ring not in ("p", "n"):
            self.fail("ring", f"must be p (p+ tap) or n (n+ tap in n-well), not {self.ring!r}")
        if self.spacing < 0.5:
            self.fail("spacing", f"{self.spacing} um is below the 0.5 um least")
        if self.deep_nwell and self.ring != "p":
            self.fail("ring", "a deep n-well enclosure takes a p+ outer ring")
        return self

    def link(self, by_cell):
        enclosed = by_cell.get(self.enclose)
        if enclosed is None:
            self.fail("enclose", f"{self.enclose}, which no case builds")
        if enclosed.kind == "guard":
            self.fail("enclose", f"{self.enclose} is a guard already")
        self.enclosed = enclosed


def schematic(case, by_cell):
    enclosed = case.enclosed
    if enclosed.kind != "mirror":
        case.fail("enclose", f"only a mirror case can be enclosed, not {case.enclose}")
    if case.deep_nwell:
        if enclosed.type != "n":
            case.fail("enclose", f"a deep n-well isolates the body of an n mirror, "
                      f"and {case.enclose} is type {enclosed.type}")
        return TEMPLATES["dnwell"], {"enclose": case.enclose}
    body = {"n": "p", "p": "n"}[enclosed.type]
    if case.ring != body:
        case.fail("ring", f"the ring is the body of {case.enclose}, so it needs ring = \"{body}\", "
                  f"not \"{case.ring}\"")
    return TEMPLATES["ring"], {"enclose": case.enclose}


def devices(case):
    from gamutcells import primitives

    return primitives.KINDS[case.enclosed.kind].devices(case.enclosed)


# ------------------------------------------------------------------ rings


def closed_ring(region):
    """True when the merged shapes form exactly one polygon with exactly one hole."""
    polygons = list(region.merged().each())
    return len(polygons) == 1 and polygons[0].holes() == 1


def ring(canvas, kind, hole, width=RING_WIDTH):
    """A closed tap ring around hole (a db.Box), contacts along its whole length.

    kind p is a p+ substrate tap, kind n an n+ tap that needs an n-well drawn
    by the caller. Returns the ring's outer box.
    """
    outer = hole.enlarged(width, width)
    canvas.top.shapes(canvas.layer(tech.TAP)).insert(db.Region(outer) - db.Region(hole))
    implant = tech.PSDM if kind == "p" else tech.NSDM
    grown = db.Region(outer.enlarged(tech.IMPLANT_ENC, tech.IMPLANT_ENC)) - db.Region(hole.enlarged(-tech.IMPLANT_ENC, -tech.IMPLANT_ENC))
    canvas.top.shapes(canvas.layer(implant)).insert(grown)
    for spec, inset in ((tech.LI1, 40), (tech.MET1, 40)):
        metal = db.Region(outer.enlarged(-inset, -inset)) - db.Region(hole.enlarged(inset, inset))
        canvas.top.shapes(canvas.layer(spec)).insert(metal)

    # contacts along the bottom and top edges, then the sides between them
    middle = width // 2
    for y in (outer.bottom + middle, outer.top - middle):
        layout.contact_row(canvas, tech.LICON, outer.left + tech.TAP_LICON_ENC, outer.right - tech.TAP_LICON_ENC,
                           y, tech.LICON_SIZE, tech.LICON_PITCH)
        layout.contact_row(canvas, tech.MCON, outer.left + 120, outer.right - 120, y, tech.MCON_SIZE, tech.MCON_PITCH)
    for x in (outer.left + middle, outer.right - middle):
        for cut, size, pitch in ((tech.LICON, tech.LICON_SIZE, tech.LICON_PITCH), (tech.MCON, tech.MCON_SIZE, tech.MCON_PITCH)):
            low, high = outer.bottom + width + pitch - size, outer.top - width - pitch + size
            layout.contact_row(canvas, cut, low, high, x, size, pitch, vertical=True)
    return outer


def build(case, device_gds):
    """Wrap the enclosed case in its ring, and in deep n-well when asked."""
    from gamutcells import primitives

    canvas = layout.Canvas(case.cell)
    inner = primitives.KINDS[case.enclosed.kind].build(case.enclosed, device_gds)
    cell = canvas.adopt(inner)
    canvas.place(cell, 0, 0)
    bbox = inner.bbox()
    spacing = layout.snap(case.spacing * 1000)

    edge = bbox.enlarged(spacing, spacing)
    if case.deep_nwell:
        well = canvas.child(f"{case.ring_cell}_nwell")
        dnwell = edge.enlarged(NWRING_WIDTH - NWRING_OUTSIDE, NWRING_WIDTH - NWRING_OUTSIDE)
        canvas.box(tech.DNWELL, dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
        nwell_outer = dnwell.enlarged(NWRING_OUTSIDE, NWRING_OUTSIDE)
        well.top.shapes(well.layer(tech.NWELL)).insert(db.Region(nwell_outer) - db.Region(edge))
        tap_hole = edge.enlarged((NWRING_WIDTH - RING_WIDTH) // 2, (NWRING_WIDTH - RING_WIDTH) // 2)
        ring(well, "n", tap_hole)
        canvas.place(well.top, 0, 0)
        edge = nwell_outer.enlarged(spacing, spacing)

    outer_ring = canvas.child(case.ring_cell)
    outer = ring(outer_ring, case.ring, edge)
    if case.ring == "n":
        well = db.Region(outer.enlarged(tech.NWELL_ENC_PDIFF, tech.NWELL_ENC_PDIFF)) - db.Region(edge.enlarged(-tech.NWELL_ENC_PDIFF, -tech.NWELL_ENC_PDIFF))
        outer_ring.top.shapes(outer_ring.layer(tech.NWELL)).insert(well)
    canvas.place(outer_ring.top, 0, 0)

    margin = tech.HVI_ENC + tech.NWELL_ENC_PDIFF
    hvi = outer.enlarged(margin, margin)
    canvas.box(tech.HVI, hvi.left, hvi.bottom, hvi.right, hvi.top)

    # ports: the enclosed cell's, the rings', and the body only where it is isolated
    for text, (spec, x, y) in inner.ports.items():
        if text == "BODY" and not case.deep_nwell:
            continue
        canvas.label(spec, text, x, y)
    canvas.label(tech.MET1, "RING", outer.left + RING_WIDTH // 2, outer.center().y)
    if case.deep_nwell:
        canvas.label(tech.MET1, "NWRING", tap_hole.left - RING_WIDTH // 2, tap_hole.center().y)
    return canvas
