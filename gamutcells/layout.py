# ----------------------------------------------------------------------------
# layout.py : klayout.db placement, straps, routing, taps and labels
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

import klayout.db as db

from gamutcells import tech

# ------------------------------------------------------------------ routing grid in nm
TRACK_WIDTH  = 300
TRACK_PITCH  = 600
STUB_WIDTH   = 290
BAND_GAP     = 500
DEVICE_GAP   = 600
RISER_WIDTH  = 400
RISER_PITCH  = 800
RISER_GAP    = 800
RISER_MIN_LENGTH = 800
TAP_HEIGHT   = 600
TAP_GAP      = 800


def snap(value):
    return int(round(value / tech.GRID)) * tech.GRID


def split_fingers(w, fingers, max_finger_w, step=1):
    """The least finger count, a multiple of step and at least fingers, whose finger is at most max_finger_w um.

    A finger taller than its row's tap reach fails the latch-up rule, so
    generators split wide devices rather than refuse them.
    """
    count = max(fingers, 1)
    while w / count > max_finger_w + 1e-9 or count % step:
        count += 1
    return count


class Canvas:
    """One top cell being drawn, with its subcells and labels."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = tech.DBU
        self.layout = layout
        self.top = self.layout.create_cell(name)
        self.name = name
        self.ports = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty box on {spec}: {x1},{y1} {x2},{y2}")
        self.top.shapes(self.layer(spec)).insert(db.Box(x1, y1, x2, y2))
        return db.Box(x1, y1, x2, y2)

    def label(self, spec, text, x, y):
        """A port label on the label purpose of a metal, over a drawn shape of it."""
        point = db.Point(snap(x), snap(y))
        drawn = db.Region(self.top.begin_shapes_rec(self.layer(spec)))
        if not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))):
            raise ValueError(f"label {text} at {point} lies on no {spec} shape")
        self.top.shapes(self.layer(tech.LABELS[spec])).insert(db.Text(text, db.Trans(point)))
        self.ports.setdefault(text, (spec, point.x, point.y))

    def read_cell(self, path, name):
        """Copy a cell of another GDS (a Magic device) into this layout, once."""
        existing = self.layout.cell(name)
        if existing is not None:
            return existing
        other = db.Layout()
        other.read(str(path))
        source = other.cell(name)
        if source is None:
            raise ValueError(f"{path} holds no cell {name}")
        target = self.layout.create_cell(name)
        target.copy_tree(source)
        return target

    def child(self, name):
        """A canvas drawing into a new cell of the same layout."""
        return Canvas(name, self.layout)

    def adopt(self, other):
        """Copy the top cell of another canvas, with its subcells, into this layout."""
        existing = self.layout.cell(other.name)
        if existing is not None:
            raise ValueError(f"cell {other.name} is already in {self.name}")
        target = self.layout.create_cell(other.name)
        target.copy_tree(other.top)
        return target

    def place(self, cell, x, y, flip=False, mirror=False):
        """Place cell at x, y; flip mirrors it top to bottom, mirror left to right."""
        if flip and mirror:
            rotation = db.Trans.R180
        else:
            rotation = db.Trans.M0 if flip else db.Trans.M90 if mirror else db.Trans.R0
        transform = db.Trans(rotation, snap(x), snap(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), transform))
        return transform

    def bbox(self):
        return self.top.bbox()

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)


# ------------------------------------------------------------------ contacts and vias
def contact_row(canvas, cut, x1, x2, y, size, pitch, vertical=False):
    """Cuts of one size centred on y, evenly spread between x1 and x2; vertical swaps x and y."""
    count = max(1, int((x2 - x1 - size) // pitch) + 1)
    span = (count - 1) * pitch + size
    start = (x1 + x2 - span) / 2
    for index in range(count):
        low = start + index * pitch
        if vertical:
            canvas.box(cut, y - size / 2, low, y + size / 2, low + size)
        else:
            canvas.box(cut, low, y - size / 2, low + size, y + size / 2)


def via1(canvas, x, y):
    half = tech.VIA1_SIZE / 2
    canvas.box(tech.VIA1, x - half, y - half, x + half, y + half)


def via2(canvas, x, y):
    half = tech.VIA2_SIZE / 2
    canvas.box(tech.VIA2, x - half, y - half, x + half, y + half)


def tap_strip(canvas, kind, x1, x2, y):
    """A horizontal substrate (kind p) or well (kind n) tap from li1 up to met1, centred on y."""
    top, bottom = y + TAP_HEIGHT / 2, y - TAP_HEIGHT / 2
    canvas.box(tech.TAP, x1, bottom, x2, top)
    implant = tech.PSDM if kind == "p" else tech.NSDM
    canvas.box(implant, x1 - tech.IMPLANT_ENC, bottom - tech.IMPLANT_ENC, x2 + tech.IMPLANT_ENC, top + tech.IMPLANT_ENC)
    contact_row(canvas, tech.LICON, x1 + tech.TAP_LICON_ENC, x2 - tech.TAP_LICON_ENC, y, tech.LICON_SIZE, tech.LICON_PITCH)
    canvas.box(tech.LI1, x1 + 40, y - 165, x2 - 40, y + 165)
    contact_row(canvas, tech.MCON, x1 + 120, x2 - 120, y, tech.MCON_SIZE, tech.MCON_PITCH)
    canvas.box(tech.MET1, x1 + 40, y - 150, x2 - 40, y + 150)
    return db.Box(snap(x1), snap(bottom), snap(x2), snap(top))


def wells(canvas, kind, width, height, x0=0, y0=0):
    """High-voltage marker over the whole cell, and for p devices one n-well under it."""
    margin = tech.NWELL_ENC_PDIFF + 200
    if kind == "p":
        canvas.box(tech.NWELL, x0 - margin, y0 - margin, x0 + width + margin, y0 + height + margin)
        margin += tech.HVI_ENC
    canvas.box(tech.HVI, x0 - margin, y0 - margin, x0 + width + margin, y0 + height + margin)


def tap_reach(cell, layout, step=10):
    """The greatest distance in um from any diffusion under cell to the centre of its nearest tap contact.

    Contacts are grown square, as Magic's latch-up rule grows them, and the
    reach is found to within step nm. A cell with diffusion and no tap
    contact has no reach and raises.
    """
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF))).merged()
    taps = db.Region(cell.begin_shapes_rec(layout.layer(*tech.TAP)))
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LICON))).inside(taps)
    if diffusion.is_empty():
        return 0.0
    if cuts.is_empty():
        raise ValueError(f"{cell.name} has diffusion and no tap contact")
    centres = db.Region([db.Box(polygon.bbox().center(), polygon.bbox().center()).enlarged(1, 1)
                         for polygon in cuts.each()])
    low, high = 0, step
    while not (diffusion - centres.sized(high, high, 2)).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if (diffusion - centres.sized(middle, middle, 2)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


# ------------------------------------------------------------------ device views
@dataclass
class DeviceView:
    """Where a Magic device keeps its stripes and gate pads, in its own nm."""
    cell: object
    stripes: list            # met1 boxes over source and drain, left to right
    pads: list               # met1 boxes over gate contacts, left to right
    core: db.Box             # diffusion, poly, li1 and met1
    implants: dict           # layer: bbox of that layer

    @classmethod
    def read(cls, canvas, path, name):
        cell = canvas.read_cell(path, name)
        met1 = [shape.box for shape in cell.shapes(canvas.layer(tech.MET1)).each() if shape.is_box()]
        stripes = sorted((box for box in met1 if box.height() > box.width()), key=lambda box: box.left)
        pads = sorted((box for box in met1 if box.height() <= box.width()), key=lambda box: box.left)
        core = db.Box()
        for spec in (tech.DIFF, tech.POLY, tech.LI1, tech.MET1):
            core += cell.bbox(canvas.layer(spec))
        implants = {}
        for spec in (tech.NSDM, tech.PSDM, tech.HVNTM):
            bbox = cell.bbox(canvas.layer(spec))
            if not bbox.empty():
                implants[spec] = bbox
        if not stripes or not pads:
            raise ValueError(f"{name}: no met1 stripes or gate pads found in {path}")
        if any(pad.bottom < max(stripe.top for stripe in stripes) for pad in pads):
            raise ValueError(f"{name}: gate pads are expected above the stripes")
        return cls(cell, stripes, pads, core, implants)


@dataclass
class Slot:
    """One device in a row: the net of each gate pad and each stripe, left to right.

    gate is one net for every finger, or a list with one net a finger.
    """
    view: DeviceView
    gate: object
    stripes: list

    def __post_init__(self):
        if len(self.stripes) != len(self.view.stripes):
            raise ValueError(f"{len(self.stripes)} stripe nets given for a device with {len(self.view.stripes)} stripes")
        if isinstance(self.gate, str):
            self.gate = [self.gate] * len(self.view.pads)
        if len(self.gate) != len(self.view.pads):
            raise ValueError(f"{len(self.gate)} gate nets given for a device with {len(self.view.pads)} fingers")


@dataclass
class Band:
    """Horizontal met2 tracks, one a net, counted outward from the row."""
    nets: list
    y0: int = 0
    direction: int = 1
    tracks: dict = field(default_factory=dict)

    def height(self):
        return BAND_GAP + len(self.nets) * TRACK_PITCH if self.nets else 0

    def y(self, net):
        index = self.nets.index(net)
        return self.y0 + self.direction * (BAND_GAP + TRACK_PITCH * index + TRACK_PITCH / 2)


class Row:
    """Devices side by side, gate pads on one side and stripes led out on the other."""

    def __init__(self, slots, gate_up=True, sd_nets=None, gate_nets=None):
        if not slots:
            raise ValueError("a row needs at least one device")
        self.slots = slots
        self.gate_up = gate_up
        wanted_sd = [net for slot in slots for net in slot.stripes]
        wanted_gate = [net for slot in slots for net in slot.gate]
        self.sd_band = Band(_ordered(sd_nets, wanted_sd))
        self.gate_band = Band(_ordered(gate_nets, wanted_gate))
        self.pitch = max(slot.view.core.width() for slot in slots) + DEVICE_GAP
        self.core_bottom = min(slot.view.core.bottom for slot in slots)
        self.core_top = max(slot.view.core.top for slot in slots)

    def width(self):
        return self.pitch * len(self.slots)

    def height(self):
        return self.sd_band.height() + (self.core_top - self.core_bottom) + self.gate_band.height()

    def draw(self, canvas, x0, y0):
        """Draw with the row's lower edge at y0 and first device's left edge at x0."""
        core = self.core_top - self.core_bottom
        lower, upper = (self.sd_band, self.gate_band) if self.gate_up else (self.gate_band, self.sd_band)
        lower.direction, upper.direction = -1, 1
        core_y0 = y0 + lower.height()
        lower.y0 = core_y0
        upper.y0 = core_y0 + core
        self.bottom, self.top = y0, y0 + self.height()
        self.left = x0

        # device origin so the core spans core_y0 .. core_y0 + core whichever way it faces
        origin_y = core_y0 - self.core_bottom if self.gate_up else core_y0 + self.core_top
        self.placed = []
        for index, slot in enumerate(self.slots):
            centre = x0 + index * self.pitch + self.pitch / 2
            origin_x = centre - slot.view.core.center().x
            transform = canvas.place(slot.view.cell, origin_x, origin_y, flip=not self.gate_up)
            self.placed.append((slot, transform))

        self._implants(canvas)
        crossings = []
        for slot, transform in self.placed:
            for net, stripe in zip(slot.stripes, slot.view.stripes):
                box = transform * stripe
                crossings.append(self._stub(canvas, box, self.sd_band, net, away=not self.gate_up))
            for net, pad in zip(slot.gate, slot.view.pads):
                box = transform * pad
                crossings.append(self._stub(canvas, box, self.gate_band, net, away=self.gate_up))
        self._tracks(canvas, self.sd_band, crossings)
        self._tracks(canvas, self.gate_band, crossings)
        return self

    def _implants(self, canvas):
        """Row-wide implant covers, so neighbours' implants merge and keep no narrow gaps."""
        covers = {}
        for slot, transform in self.placed:
            for spec, bbox in slot.view.implants.items():
                covers[spec] = covers.get(spec, db.Box()) + transform * bbox
        for spec, bbox in covers.items():
            canvas.box(spec, bbox.left, bbox.bottom, bbox.right, bbox.top)

    def _stub(self, canvas, box, band, net, away):
        """A met1 stub from a stripe or pad to its track, with a via1 on the track."""
        y = band.y(net)
        x = box.center().x
        reach = tech.VIA1_SIZE / 2 + tech.VIA1_MET_ENC
        if away:
            canvas.box(tech.MET1, x - STUB_WIDTH / 2, box.top - 10, x + STUB_WIDTH / 2, y + reach)
        else:
            canvas.box(tech.MET1, x - STUB_WIDTH / 2, y - reach, x + STUB_WIDTH / 2, box.bottom + 10)
        via1(canvas, x, y)
        return band, net, x

    def _tracks(self, canvas, band, crossings):
        for net in band.nets:
            xs = [x for owner, name, x in crossings if owner is band and name == net]
            left = min(xs) - TRACK_WIDTH / 2 - tech.VIA1_MET_ENC
            right = max(xs) + TRACK_WIDTH / 2 + tech.VIA1_MET_ENC
            band.tracks[net] = [left, right, band.y(net)]


def _ordered(preferred, wanted):
    """Nets in the order asked, then any others in order of first use."""
    order = list(preferred or [])
    for net in wanted:
        if net not in order:
            order.append(net)
    unused = [net for net in order if net not in wanted]
    if unused:
        raise ValueError(f"band tracks asked for nets no device uses: {unused}")
    return order


# ------------------------------------------------------------------ tracks and risers
class Router:
    """Draws every band track, and met3 risers on the right joining a net's tracks."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = []          # [net, left, right, y]

    def add_band(self, band):
        for net, (left, right, y) in band.tracks.items():
            self.tracks.append([net, left, right, y])

    def add_track(self, net, left, right, y):
        self.tracks.append([net, left, right, y])

    def draw(self, x_start, extra=()):
        """Risers start at x_start; a net gets one when it has two tracks or is named in extra."""
        nets = []
        for net, *_ in self.tracks:
            if net not in nets:
                nets.append(net)
        riser_nets = [net for net in nets
                      if sum(1 for track in self.tracks if track[0] == net) > 1 or net in extra]
        self.risers = {}
        for index, net in enumerate(riser_nets):
            x = x_start + index * RISER_PITCH + RISER_WIDTH / 2
            ys = [track[3] for track in self.tracks if track[0] == net]
            half = TRACK_WIDTH / 2 + 50
            low, high = min(ys) - half, max(ys) + half
            if high - low < RISER_MIN_LENGTH:
                low, high = (low + high - RISER_MIN_LENGTH) / 2, (low + high + RISER_MIN_LENGTH) / 2
            self.canvas.box(tech.MET3, x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
            for track in self.tracks:
                if track[0] == net:
                    track[2] = max(track[2], x + RISER_WIDTH / 2)
                    track[1] = min(track[1], x - RISER_WIDTH / 2)
                    via2(self.canvas, x, track[3])
            self.risers[net] = x
        for net, left, right, y in self.tracks:
            self.canvas.box(tech.MET2, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        return x_start + len(riser_nets) * RISER_PITCH

    def track_of(self, net):
        for track in self.tracks:
            if track[0] == net:
                return track
        raise KeyError(net)
