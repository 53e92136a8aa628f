"""A guard-ringed PMOS, the small instance on which the ring primitive is signed off."""

from cirmap import cells as registry
from cirmap import tech
from cirmap.circuit import Circuit
from cirmap.devices import GuardRing, Mos
from cirmap.geometry import Box
from cirmap.primitives.array import tap_spacing, well_tap
from cirmap.primitives.ring import draw as draw_ring
from cirmap.primitives.wires import label, strap, via1
from cirmap.shapes import draw_box

DEVICE = (1.0, 1.0)


def ringed_name(nwell):
    return "ringed_pmos_pn" if nwell else "ringed_pmos_p"


def describe(name, nwell):
    circuit = Circuit(name, [("D", "output"), ("G", "input"), ("VDD", "supply"), ("VSS", "ground")])
    circuit.add("M1", Mos("pmosHV", *DEVICE), d="D", g="G", s="VDD", b="VDD")
    circuit.add("T1", well_tap(), tie="VDD")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    if nwell:
        circuit.add("G2", GuardRing("nwell"), tie="VDD")
    return circuit


def draw(layout, circuit, x=0.0, y=0.0):
    cell = layout.create_cell(circuit.name)
    device = circuit.instance("M1").master
    tie = circuit.instance("T1").master
    mos = device.draw(cell, x, y)
    pad = mos.gate_contact(cell, "top")

    # well tie left of the source
    margin = tap_spacing(layout)
    drawn_tie = tie.draw(cell, tech.snap(mos.activ.x1 - margin - tie.w), mos.activ.y1)
    source = mos.pins["s"]
    strap(cell, "Metal1", Box(drawn_tie.pins["tie"].x1, source.y1, source.x2, source.y2))

    # n-well and thick oxide
    outline = mos.shapes["NWell"] + [drawn_tie.activ.grown(tech.rule("NW_e1"))]
    well = Box.union(outline).snapped()
    draw_box(cell, "NWell", well)
    draw_box(cell, "ThickGateOx", well)

    nwell = any(isinstance(i.master, GuardRing) and i.master.kind == "nwell"
                for i in circuit.instances)
    substrate, nwell_ring = draw_ring(cell, well, nwell=nwell)
    if nwell_ring is not None:
        # n-well ring to VDD on Metal2, across the p+ ring
        inner = drawn_tie.pins["tie"]
        outer = nwell_ring.metal[2]
        _, start = via1(cell, inner.cx, inner.cy)
        _, end = via1(cell, outer.cx, inner.cy)
        draw_box(cell, "Metal2", Box(end.x1, start.y1, start.x2, start.y2))

    label(cell, "Metal1", "D", mos.pins["d"])
    label(cell, "Metal1", "G", pad)
    label(cell, "Metal1", "VDD", drawn_tie.pins["tie"])
    label(cell, "Metal1", "VSS", substrate.metal[1])
    return cell


registry.register(
    "ringed_pmos", "a {0[0]:g} by {0[1]:g} um sg13_hv_pmos and its n-well tie in a p+ guard "
    "ring, with an n-well ring outside it when nwell is set (nwell={{nwell}})".format(DEVICE),
    describe, draw, ringed_name, nwell=False)
registry.publish("ringed_pmos")
registry.publish("ringed_pmos", nwell=True)
