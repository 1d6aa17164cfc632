# ----------------------------------------------------------------------------
# guard.py : guard ring and deep n-well enclosure
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from gamutcells import case_base, layout, tech

RING_WIDTH      = 600
NWRING_WIDTH    = 2000
NWRING_OUTSIDE  = tech.NWELL_OVER_DNWELL_OUT
NWRING_TAP_IN   = (NWRING_WIDTH - RING_WIDTH) // 2
LEAST_SPACING   = 500
RINGS           = {False: ["RING"], True: ["NWRING", "RING"]}
PIN_SYMBOLS     = {"I": "ipin.sym", "O": "opin.sym", "B": "iopin.sym"}
PIN_PITCH       = 40

# ------------------------------------------------------------------ ring nets
# Each primitive module's taps(case) names the port on its p-substrate tap and
# the port on its n-well tap. What the guard makes of them:
#
#   guard                          substrate port        n-well port          other ports
#   p+ ring RING                   joined to RING        passes through       pass through
#   n+ ring RING in its n-well     passes through        passes through       pass through
#   deep n-well, n-well ring       isolated p-well,      joined to NWRING     pass through
#   NWRING, p+ ring RING           passes through
#
# A joined port is no port of the guard: the enclosed cell's pin is tied to the
# ring's net in the schematic and its label is left out of the layout. Every
# other port of the enclosed cell is a port of the guard under its own name.
# An n-well drawn inside the deep n-well merges with it in Magic's extraction,
# so a pfet there has NWRING for its body.


# ------------------------------------------------------------------ case
@dataclass
class Case(case_base.Case):
    name: str
    enclose: str
    ring: str = "p"
    deep_nwell: bool = False
    spacing: float = None
    sensitive: list[str] = field(default_factory=list)
    enclosed: object = field(default=None, init=False, repr=False, compare=False)

    kind = "guard"

    @property
    def ring_cell(self):
        return f"gc_guard_ring_{self.name}"

    @property
    def drawn_spacing(self):
        """The case's own spacing in um, or else the least that the enclosed cell allows."""
        return self.spacing if self.spacing is not None else least_spacing(self) / 1000

    @property
    def ring_cells(self):
        """Every ring cell the guard places, outermost last."""
        return ([f"{self.ring_cell}_nwell"] if self.deep_nwell else []) + [self.ring_cell]

    def check(self):
        if self.ring not in ("p", "n"):
            self.fail("ring", f"must be p (p+ tap) or n (n+ tap in n-well), not {self.ring!r}")
        if self.spacing is not None and self.spacing < LEAST_SPACING / 1000:
            self.fail("spacing", f"{self.spacing:g} um is below the {LEAST_SPACING / 1000:g} um least")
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


def taps(case):
    """The enclosed cell's tap ports; a kind without taps() cannot be enclosed."""
    module = case.enclosed.module
    if not hasattr(module, "taps"):
        case.fail("enclose", f"a {case.enclosed.kind} cell names no tap ports, so {case.enclose} cannot be enclosed")
    return module.taps(case.enclosed)


def nets(case, ports):
    """The guard's net of each port of the enclosed cell."""
    found = taps(case)
    for role, port in found.items():
        if port is not None and port not in ports:
            case.fail("enclose", f"the {role} tap {port} of {case.enclose} is none of its ports {list(ports)}")

    joined = {}
    if case.deep_nwell:
        if found["well"] is not None:
            joined[found["well"]] = "NWRING"
    elif case.ring == "p" and found["substrate"] is not None:
        joined[found["substrate"]] = "RING"

    result = {port: joined.get(port, port) for port in ports}
    for port in ports:
        if port in RINGS[case.deep_nwell] and port not in joined:
            case.fail("enclose", f"{case.enclose} has a port {port}, the name of a ring of the guard")
    return result


def ports(case, pins):
    """The guard's ports: the enclosed cell's that are not joined to a ring, then the rings."""
    mapped = nets(case, pins)
    return [pin for pin in pins if mapped[pin] == pin] + RINGS[case.deep_nwell]


def schematic(case, by_cell):
    case.fail("enclose", "a guard has no template to copy; gamutcells.schematic.write_wrapper "
              "writes its schematic from the netlist of the enclosed cell")


def devices(case):
    return case.enclosed.module.devices(case.enclosed)


def describe(case):
    """One sentence on the rings around the enclosed cell."""
    if case.deep_nwell:
        return (f"{case.enclose} sits in an isolated p-well in deep n-well with an n-well ring (NWRING), "
                f"inside a p+ ring (RING) {case.drawn_spacing:g} um from it.")
    kind = "p+ substrate" if case.ring == "p" else "n+ n-well"
    return f"{case.enclose} is enclosed by a {kind} ring (RING) {case.drawn_spacing:g} um from it."


# ------------------------------------------------------------------ wrapper schematic
def _header(name, description, source):
    rule = "* " + "-" * 76
    return [f"v {{xschem version=3.4.7 file_version=1.2\n{rule}\n* {name} : {description}\n{rule}\n"
            f"* generated by gamutcells/primitives/guard.py from {source}, do not edit\n}}", "G {}"]


def _pin_places(pins):
    """Inputs on the left, every other pin on the right."""
    left = [name for name, kind in pins if kind == "I"]
    right = [name for name, kind in pins if kind != "I"]
    where = {name: (-90, PIN_PITCH * index) for index, name in enumerate(left)}
    where.update({name: (90, PIN_PITCH * index) for index, name in enumerate(right)})
    return where


def _symbol(case, pins, path):
    """The enclosed cell as a symbol, its pins in the order of its .subckt line."""
    where = _pin_places(pins)
    bottom = max(y for _, y in where.values()) + PIN_PITCH - 10
    lines = _header(path.name, f"{case.enclose} inside {case.cell}", f"the netlist of {case.enclose}")
    lines += [f'K {{type=subcircuit\nformat="@name @pinlist @cell"\ntemplate="name=x1 cell={case.enclose}"\n'
              "spice_primitive=true\n}", "V {}", "S {}", "E {}",
              "L 4 -70 -30 70 -30 {}", f"L 4 70 -30 70 {bottom} {{}}",
              f"L 4 70 {bottom} -70 {bottom} {{}}", f"L 4 -70 {bottom} -70 -30 {{}}"]
    direction = {"I": "in", "O": "out", "B": "inout"}
    for name, kind in pins:
        x, y = where[name]
        edge = -70 if x < 0 else 70
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction[kind]}}}")
        lines.append(f"T {{{name}}} {edge + (5 if x < 0 else -5)} {y - 7.5} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}")
    lines += ["T {@name} -70 -50 0 0 0.25 0.25 {}", f"T {{@cell}} -70 {bottom + 5} 0 0 0.2 0.2 {{layer=13}}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def wrapper(case, pins, folder):
    """Write the guard's schematic and the enclosed cell's symbol into folder; returns the schematic.

    pins lists (name, direction) of the enclosed cell in the order of its
    .subckt line, with direction I, O or B as in its PININFO.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = [name for name, _ in pins]
    mapped = nets(case, names)
    order = ports(case, names)
    symbol = _symbol(case, pins, folder / f"{case.cell}_enclosed.sym")

    # a wire from every pin of the enclosed cell, ending on a pin of the guard or on a label
    kinds = dict(pins)
    where = _pin_places(pins)
    wires, placed, labels = [], {}, []
    for name in names:
        x, y = where[name]
        end = x - 70 if x < 0 else x + 70
        net = mapped[name]
        wires.append(f"N {min(x, end)} {y} {max(x, end)} {y} {{lab={net}}}")
        if net in placed:
            labels.append(f"C {{lab_pin.sym}} {end} {y} 0 {0 if x < 0 else 1} {{name=l{len(labels) + 1} lab={net}}}")
        else:
            placed[net] = (PIN_SYMBOLS[kinds[name] if net == name else "B"], end, y)

    # rings that no enclosed pin joins get a pin of their own below
    y = max(y for _, y in where.values()) + 2 * PIN_PITCH
    for net in RINGS[case.deep_nwell]:
        if net not in placed:
            wires.append(f"N -200 {y} -160 {y} {{lab={net}}}")
            placed[net] = ("iopin.sym", -160, y)
            y += PIN_PITCH

    # xschem lists the ports of a schematic in the order of its pin instances
    lines = _header(f"{case.cell}.sch", f"{case.enclose} inside its guard rings", f"the netlist of {case.enclose}")
    lines += ["K {}", "V {}", "S {}", "E {}"] + wires
    lines.append(f"C {{{symbol.resolve()}}} 0 0 0 0 {{name=x1\ncell={case.enclose}}}")
    for index, net in enumerate(order):
        symbol_name, x, y = placed[net]
        lines.append(f"C {{{symbol_name}}} {x} {y} 0 0 {{name=p{index + 1} lab={net}}}")
    lines += labels
    sch = folder / f"{case.cell}.sch"
    sch.write_text("\n".join(lines) + "\n")
    return sch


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


# ------------------------------------------------------------------ spacing rules
# The kit's rules between a shape of the enclosed cell and a shape of a ring,
# in nm. A rule of 0 only forbids overlap.
RULES = [
    # enclosed  ring     nm     rule
    ("nwell",   "nwell", 2000, "nwell.8"),
    ("ndiff",   "nwell", 340,  "diff/tap.9"),
    ("ptap",    "nwell", 130,  "diff/tap.11"),
    ("nwell",   "ptap",  130,  "diff/tap.11"),
    ("pdiff",   "ptap",  760,  "diff/tap.20"),
    ("ntap",    "ptap",  760,  "diff/tap.20"),
    ("ptap",    "ntap",  760,  "diff/tap.20"),
    ("ndiff",   "ptap",  370,  "diff/tap.15b"),
    ("ndiff",   "ntap",  270,  "diff/tap.3"),
    ("pdiff",   "ntap",  270,  "diff/tap.3"),
    ("ptap",    "ptap",  270,  "diff/tap.3"),
    ("ntap",    "ntap",  270,  "diff/tap.3"),
    ("poly",    "ptap",  55,   "poly.5"),
    ("poly",    "ntap",  55,   "poly.5"),
    ("li",      "li",    170,  "li.3"),
    ("met1",    "met1",  140,  "met1.2"),
    ("nsdm",    "psdm",  0,    "nsdm_psdm_overlap"),
    ("psdm",    "nsdm",  0,    "nsdm_psdm_overlap"),
]

SHAPES = {"nwell": "n-well", "ndiff": "n+ diffusion", "pdiff": "p+ diffusion", "ptap": "p+ tap",
          "ntap": "n+ tap", "poly": "poly", "li": "li1", "met1": "met1", "nsdm": "n+ implant",
          "psdm": "p+ implant"}

# Where each layer of the innermost ring starts, in nm outward from the hole that
# the spacing leaves around the enclosed cell
RING_EDGES = {
    "p":    {"ptap": 0, "psdm": -tech.IMPLANT_ENC, "li": 40, "met1": 40},
    "n":    {"ntap": 0, "nwell": -tech.NWELL_ENC_PDIFF, "nsdm": -tech.IMPLANT_ENC, "li": 40, "met1": 40},
    "deep": {"nwell": 0, "ntap": NWRING_TAP_IN, "nsdm": NWRING_TAP_IN - tech.IMPLANT_ENC,
             "li": NWRING_TAP_IN + 40, "met1": NWRING_TAP_IN + 40},
}


def cell_edges(case):
    """Least distance in nm from the enclosed cell's edge to each of its layers.

    layout.wells draws the high-voltage marker, which is the cell's edge, 0.53 um
    outside every device and tap, and a p cell's n-well a further HVI_ENC inside
    the marker. A MiM array has no layer of the rules.
    """
    found = taps(case)
    if found["substrate"] is None and found["well"] is None:
        return {}
    well = found["well"] is not None
    inner = tech.NWELL_ENC_PDIFF + 200 + (tech.HVI_ENC if well else 0)
    edges = {layer: inner for layer in ("ndiff", "pdiff", "ptap", "ntap", "poly", "li", "met1")}
    edges.update(nsdm=inner - tech.IMPLANT_ENC, psdm=inner - tech.IMPLANT_ENC)
    if well:
        edges["nwell"] = tech.HVI_ENC
    return edges


def least_spacing(case):
    """The least spacing in nm that keeps every rule between the innermost ring and the enclosed cell."""
    ring_edges = RING_EDGES["deep" if case.deep_nwell else case.ring]
    edges = cell_edges(case)
    least = LEAST_SPACING
    for enclosed, ring_layer, distance, _ in RULES:
        if enclosed in edges and ring_layer in ring_edges:
            least = max(least, distance - edges[enclosed] - ring_edges[ring_layer])
    return -(-least // tech.GRID) * tech.GRID


def _shapes(layout_, cells):
    """The rule layers of cells, their diffusion and taps split by n-well."""
    def drawn(spec):
        region = db.Region()
        for cell in cells:
            region += db.Region(cell.begin_shapes_rec(layout_.layer(*spec)))
        return region

    nwell, diff, tap = drawn(tech.NWELL), drawn(tech.DIFF), drawn(tech.TAP)
    return {"nwell": nwell, "ndiff": diff - nwell, "pdiff": diff & nwell, "ptap": tap - nwell,
            "ntap": tap & nwell, "poly": drawn(tech.POLY), "li": drawn(tech.LI1), "met1": drawn(tech.MET1),
            "nsdm": drawn(tech.NSDM), "psdm": drawn(tech.PSDM)}


def _check_rules(case, canvas, inner):
    """Refuse a spacing that brings a ring nearer the enclosed cell than a rule allows.

    An n-well that touches the ring's n-well would also join the enclosed well
    to the ring's net, so touching is refused for every rule above 0.
    """
    enclosed = _shapes(inner.layout, [inner.top])
    rings = _shapes(canvas.layout, [canvas.layout.cell(name) for name in case.ring_cells])
    for enclosed_layer, ring_layer, distance, rule in RULES:
        near, far = enclosed[enclosed_layer], rings[ring_layer]
        if near.is_empty() or far.is_empty():
            continue
        if distance == 0:
            if (near & far).is_empty():
                continue
            case.fail("spacing", f"{case.drawn_spacing:g} um lays the ring's {SHAPES[ring_layer]} over the "
                      f"{SHAPES[enclosed_layer]} of {case.enclose} ({rule})")
        if near.interacting(far).is_empty():
            pairs = list(near.separation_check(far, distance).each())
            if not pairs:
                continue
            gap = f"{min(pair.distance() for pair in pairs) / 1000:g} um"
        else:
            gap = "no gap"
        case.fail("spacing", f"{case.drawn_spacing:g} um leaves {gap} between the {SHAPES[enclosed_layer]} of "
                  f"{case.enclose} and the ring's {SHAPES[ring_layer]}, under the {distance / 1000:g} um "
                  f"of {rule}")


def build(case, device_gds):
    """Wrap the enclosed case in its ring, and in deep n-well when asked."""
    canvas = layout.Canvas(case.cell)
    inner = case.enclosed.module.build(case.enclosed, device_gds)
    cell = canvas.adopt(inner)
    canvas.place(cell, 0, 0)
    bbox = inner.bbox()
    spacing = layout.snap(case.drawn_spacing * 1000)

    edge = bbox.enlarged(spacing, spacing)
    if case.deep_nwell:
        well = canvas.child(f"{case.ring_cell}_nwell")
        dnwell = edge.enlarged(NWRING_WIDTH - NWRING_OUTSIDE, NWRING_WIDTH - NWRING_OUTSIDE)
        canvas.box(tech.DNWELL, dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
        nwell_outer = dnwell.enlarged(NWRING_OUTSIDE, NWRING_OUTSIDE)
        well.top.shapes(well.layer(tech.NWELL)).insert(db.Region(nwell_outer) - db.Region(edge))
        tap_hole = edge.enlarged(NWRING_TAP_IN, NWRING_TAP_IN)
        ring(well, "n", tap_hole)
        canvas.place(well.top, 0, 0)
        edge = nwell_outer.enlarged(spacing, spacing)

    outer_ring = canvas.child(case.ring_cell)
    outer = ring(outer_ring, case.ring, edge)
    if case.ring == "n":
        well = db.Region(outer.enlarged(tech.NWELL_ENC_PDIFF, tech.NWELL_ENC_PDIFF)) - db.Region(edge.enlarged(-tech.NWELL_ENC_PDIFF, -tech.NWELL_ENC_PDIFF))
        outer_ring.top.shapes(outer_ring.layer(tech.NWELL)).insert(well)
    canvas.place(outer_ring.top, 0, 0)
    _check_rules(case, canvas, inner)

    margin = tech.HVI_ENC + tech.NWELL_ENC_PDIFF
    hvi = outer.enlarged(margin, margin)
    canvas.box(tech.HVI, hvi.left, hvi.bottom, hvi.right, hvi.top)

    # ports: the enclosed cell's that keep their name, then the rings'
    mapped = nets(case, list(inner.ports))
    for text, (spec, x, y) in inner.ports.items():
        if mapped[text] == text:
            canvas.label(spec, text, x, y)
    canvas.label(tech.MET1, "RING", outer.left + RING_WIDTH // 2, outer.center().y)
    if case.deep_nwell:
        canvas.label(tech.MET1, "NWRING", tap_hole.left - RING_WIDTH // 2, tap_hole.center().y)
    return canvas
