# ----------------------------------------------------------------------------
# amp.py : layout of gc_integrator_amp from its bias and M1 parts
# ----------------------------------------------------------------------------
from gamutcells.blocks import assembly

CELL  = "gc_integrator_amp"
PORTS = ["IREF", "G", "OUT", "PDAC", "NDAC", "VDD", "VSS"]

# M1 is placed inside its own p+ ring, so G reaches no junction outside it.
GUARD = {"name": "m1", "enclose": "gc_pair_m1", "ring": "p", "sensitive": ["INP"]}

# ------------------------------------------------------------------ parts
PARTS = [
    ("nbias",   "gc_mirror_nbias"),
    ("pbias",   "gc_mirror_pbias"),
    ("m1",      "gc_guard_m1"),
    ("cascode", "gc_switch_m1_cascode"),
    ("vcasn",   "gc_switch_vcasn"),
    ("lines",   "gc_mim_line_caps"),
]

# Two rows of nearly equal width, M1 with its cascode and diode below the mirrors
# and the cascode gate lines' capacitors.
ROWS = [
    ["m1", "cascode", "vcasn"],
    ["pbias", "nbias", "lines"],
]

# ------------------------------------------------------------------ nets
# The cascode gate of nbias is tied to its input, and side B of M1 is held off
# with every terminal on VSS, so LVS drops it as a shorted dummy. The dummies of
# both switch cells have their gate CLKB on VSS.
NETS = {
    "IREF":  ["nbias.IN", "nbias.VB"],
    "G":     ["m1.INP"],
    "OUT":   ["pbias.OUT2", "cascode.A"],
    "PDAC":  ["nbias.OUT1"],
    "NDAC":  ["pbias.OUT1"],
    "VDD":   ["pbias.RAIL", "pbias.BODY", "lines.BOT2"],
    "VSS":   ["nbias.RAIL", "nbias.BODY", "m1.RING", "m1.TAIL", "m1.INN", "m1.OUTN",
              "cascode.CLKB", "cascode.BODY", "vcasn.B", "vcasn.CLKB", "vcasn.BODY", "lines.BOT1", "lines.BODY"],
    "PIN":   ["nbias.OUT2", "pbias.IN"],
    "PVB":   ["nbias.OUT3", "pbias.VB", "lines.TOP2"],
    "XD":    ["m1.OUTP", "cascode.B"],
    "VCASN": ["pbias.OUT3", "cascode.CLK", "vcasn.A", "vcasn.CLK", "lines.TOP1"],
}


def cells():
    """The part cells the amplifier places, the guard's enclosed pair among them."""
    return [cell for _, cell in PARTS] + [GUARD["enclose"]]


def build(canvases):
    """Draw the amplifier from the part canvases, keyed by cell name."""
    missing = [cell for _, cell in PARTS if cell not in canvases]
    if missing:
        raise assembly.AssemblyError(f"{CELL}: no drawn part {missing}")
    parts = [(name, canvases[cell]) for name, cell in PARTS]
    return assembly.assemble(CELL, parts, NETS, PORTS, rows=ROWS)
