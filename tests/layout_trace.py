# ----------------------------------------------------------------------------
# layout_trace.py : metal nets and port labels of a drawn block, for its tests
# ----------------------------------------------------------------------------
import klayout.db as db

from gamutcells import tech

METALS = [tech.LI1, tech.MET1, tech.MET2, tech.MET3, tech.MET4]
CUTS   = [tech.MCON, tech.VIA1, tech.VIA2, tech.VIA3]


def trace(layout, top):
    """Metal nets from li1 to met4, and a probe of the net under a point."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [l2n.make_layer(layout.layer(*spec), f"m{index}") for index, spec in enumerate(METALS)]
    cuts = [l2n.make_layer(layout.layer(*spec), f"c{index}") for index, spec in enumerate(CUTS)]

    # a via3 on a MiM top plate lands on capm, not on the bottom plate's met3
    capm = l2n.make_layer(layout.layer(*tech.CAPM), "capm")
    cuts[-1] = cuts[-1] - capm
    l2n.register(cuts[-1], "c3_plain")
    for metal in metals:
        l2n.connect(metal)
    for index, cut in enumerate(cuts):
        l2n.connect(cut)
        l2n.connect(cut, metals[index])
        l2n.connect(cut, metals[index + 1])
    l2n.extract_netlist()

    # a net wholly inside one part is otherwise numbered within that part's own circuit
    l2n.netlist().flatten()

    def probe(spec, point):
        net = l2n.probe_net(metals[METALS.index(spec)], point)
        return None if net is None else net.cluster_id

    return probe


def labels(layout, cell, trans=db.Trans()):
    """Every port label of a cell as (text, metal, point), in the coordinates trans gives."""
    found = []
    for spec, label in tech.LABELS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, spec, trans * (shape.text.trans * db.Point())))
    return found
