# ----------------------------------------------------------------------------
# amp.py : gc_integrator_amp, M1 with its cascoded load and bias
# ----------------------------------------------------------------------------
from gamutcells.blocks.record import Bench, Block

# The cascode gate of nbias is tied to its input, and side B of M1 is held off
# with every terminal on VSS, so LVS drops it as a shorted dummy. The dummies of
# both switch cells have their gate CLKB on VSS. M1 stands inside its own p+ ring,
# so G reaches no junction outside it. The ring keeps the 1 um it was signed off with,
# above the 0.5 um least that a guard takes by default.
BLOCK = Block(
    cell="gc_integrator_amp",
    parts=(
        ("nbias",   "gc_mirror_nbias"),
        ("pbias",   "gc_mirror_pbias"),
        ("m1",      "gc_guard_m1"),
        ("cascode", "gc_switch_m1_cascode"),
        ("vcasn",   "gc_switch_vcasn"),
        ("lines",   "gc_mim_line_caps"),
    ),
    # two rows of nearly equal width, M1 with its cascode and diode below the
    # mirrors and the cascode gate lines' capacitors
    rows=(
        ("m1", "cascode", "vcasn"),
        ("pbias", "nbias", "lines"),
    ),
    nets={
        "IREF":  ["nbias.IN", "nbias.VB"],
        "G":     ["m1.INP"],
        "OUT":   ["pbias.OUT2", "cascode.A"],
        "PDAC":  ["nbias.OUT1"],
        "NDAC":  ["pbias.OUT1"],
        "VDD":   ["pbias.RAIL", "pbias.BODY", "lines.BOT2"],
        "VSS":   ["nbias.RAIL", "nbias.BODY", "m1.RING", "m1.TAIL", "m1.INN", "m1.OUTN",
                  "cascode.CLKB", "cascode.BODY", "vcasn.B", "vcasn.CLKB", "vcasn.BODY", "lines.BOT1",
                  "lines.BODY"],
        "PIN":   ["nbias.OUT2", "pbias.IN"],
        "PVB":   ["nbias.OUT3", "pbias.VB", "lines.TOP2"],
        "XD":    ["m1.OUTP", "cascode.B"],
        "VCASN": ["pbias.OUT3", "cascode.CLK", "vcasn.A", "vcasn.CLK", "lines.TOP1"],
    },
    guards=(
        {"name": "m1", "enclose": "gc_pair_m1", "ring": "p", "spacing": 1.0, "sensitive": ["INP"]},
    ),
    sensitive=("G",),
    benches=(
        Bench("openloop", "gc_integrator_amp"),
        Bench("psrr", "gc_integrator_amp"),
    ),
)
