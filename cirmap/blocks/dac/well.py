"""Supply of the switches' quiet well: VDD through rhigh, held by MOS capacitance to VSS."""

from dataclasses import dataclass

from cirmap import cells as registry
from cirmap import tech
from cirmap.circuit import Circuit
from cirmap.devices import GuardRing, Mos, Resistor, Tap
from cirmap.geometry import Box
from cirmap.primitives.capacitor import RAIL, grid
from cirmap.primitives.ring import draw as draw_ring
from cirmap.primitives.ring import substrate_space
from cirmap.primitives.wires import label, strap, via1, via1_on_strip
from cirmap.shapes import draw_box

# about 2.5 MOhm against about 4 pF, a corner near 16 kHz
WELL_RESISTOR = (0.5, 37.95, 19)
CAPACITOR = (10.0, 10.0)

# The resistor alone gives the well no DC strength: 1 uA drawn from VDDQ at ss pulls it under
# OUTP. A diode from VDD clamps VDDQ about one threshold under VDD, and 10 by 0.5 um keeps
# 1 uA in weak inversion, so VDDQ stays near 2.27 V at ss and -40 C.
CLAMP = (10.0, 0.5)
CAPACITORS = 9
COLUMNS = 3

PORTS = (("VDD", "supply"), ("VSS", "ground"), ("VDDQ", "output"))


def describe(name):
    circuit = Circuit(name, PORTS)
    circuit.add("RQ", Resistor("rhigh", *WELL_RESISTOR), p="VDD", n="VDDQ", b="VDD")
    circuit.add("MQ", Mos("pmosHV", *CLAMP), d="VDDQ", g="VDDQ", s="VDD", b="VDD")
    capacitor = Mos("nmosHV", *CAPACITOR)
    for index in range(CAPACITORS):
        circuit.add(f"CQ{index}", capacitor, d="VSS", g="VDDQ", s="VSS", b="VSS")
    circuit.add("T1", Tap("ntap1", 1.0, 1.0), tie="VDD")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    return circuit


@dataclass(frozen=True)
class Drawn:
    resistor: object
    tie: object
    clamp: object
    well: Box
    grid: object
    oxide: Box
    strip: object
    ring: object


def draw(layout, circuit, x=0.0, y=0.0):
    """Resistor in its n-well on the left, capacitors in three rows on the substrate to its right."""
    cell = layout.create_cell(circuit.name)
    resistor, tie, clamp, well = place_resistor(cell, circuit, x, y)
    capacitors, oxide, strip = place_capacitors(cell, circuit, well, y)
    substrate, _ = draw_ring(cell, Box.union([well, oxide] + clamp.shapes["ThickGateOx"]
                                             + capacitors.plate_rails + capacitors.gate_rails).snapped())
    drawn = Drawn(resistor, tie, clamp, well, capacitors, oxide, strip, substrate)
    wire_vss(cell, drawn)
    wire_vddq(cell, drawn)
    pins(cell, drawn)
    return cell


def place_resistor(cell, circuit, x, y):
    """The resistor, its well tie and clamp, and the n-well round them, with VDD from the head
    to the tie."""
    layout = cell.layout()
    resistor = circuit.instance("RQ").master.draw(cell, x, y)
    tie = circuit.instance("T1").master

    # the ring's implant kept EXTB.c from the resistor's EXTBlock
    outline = resistor.outline
    margin = tech.snap_up(max(tech.rule("NW_e"),
                              tech.rule("EXTB_c") + tech.rule("pSD_c") - substrate_space()))
    well = outline.grown(margin)

    # The deck adds a buried layer 1 um inside a wide NWell, and the tie's own nBuLay beside it
    # left a notch under NBL.a, so the tie sits wholly inside that generated layer.
    buried = Box.union(tie.footprint(layout)["nBuLay"])
    inset = tech.snap_up(tech.rule("NBL_a") - buried.x1)
    tie_x = tech.snap(outline.x1 - max(tech.rule("Sal_d"), tech.rule("pSD_d")) - tie.w)
    drawn_tie = tie.draw(cell, tie_x, tech.snap(well.y1 + inset))
    clamp = place_clamp(cell, circuit, outline, drawn_tie)
    well = Box.union([well, drawn_tie.activ.grown(inset)] + clamp.shapes["NWell"]).snapped()
    draw_box(cell, "NWell", well)

    # VDD head to tie
    head = resistor.pins["p"]
    metal = drawn_tie.pins["tie"]
    strap(cell, "Metal1", Box(metal.x1, head.y1, metal.x2, metal.y2))
    strap(cell, "Metal1", Box(metal.x1, head.y1, head.x2, head.y2))
    return resistor, drawn_tie, clamp, well


def place_clamp(cell, circuit, outline, tie):
    """The clamp above the tie, its thick oxide clear of the resistor and the tie, gate and
    drain joined above it and the source down to the tie."""
    device = circuit.instance("MQ").master
    footprint = device.footprint(cell.layout())
    activ = Box.union(footprint["Activ"])
    oxide = Box.union(footprint["ThickGateOx"])
    implant = Box.union(footprint["pSD"])
    right = max(oxide.x2 - activ.x2, implant.x2 - activ.x2 + tech.rule("EXTB_c"))
    x = tech.snap(outline.x1 - tech.snap_up(right) - activ.width)
    y = tech.snap(tie.activ.y2 + tech.snap_up(tech.rule("TGO_b") + activ.y1 - oxide.y1))
    clamp = device.draw(cell, x, y)

    # diode
    pad = clamp.gate_contact(cell, "top")
    drain = clamp.pins["d"]
    draw_box(cell, "Metal1", Box(pad.x1, pad.y1, drain.x2, pad.y2))
    draw_box(cell, "Metal1", Box(drain.x1, drain.y2, drain.x2, pad.y1))

    # source to VDD
    source = clamp.pins["s"]
    metal = tie.pins["tie"]
    draw_box(cell, "Metal1", Box(source.x1, metal.y1, source.x2, source.y1))
    draw_box(cell, "Metal1", Box(source.x1, metal.y1, metal.x2, metal.y2))
    return clamp


def place_capacitors(cell, circuit, well, y):
    """Capacitor rows right of the well, in one thick oxide, with a substrate tie strip."""
    layout = cell.layout()
    device = circuit.instance("CQ0").master
    count = sum(1 for i in circuit.instances if i.master == device)

    probe = device.footprint(layout)
    endcap = Box.union(probe["Activ"]).y1 - Box.union(probe["GatPoly"]).y1
    implant = Box.union(Tap("ptap1", 1.0, 1.0).footprint(layout)["pSD"]).y1
    tie_space = tech.snap_up(max(endcap + tech.rule("Gat_d"), tech.rule("pSD_j1") - implant))
    strip_height = tech.device_length("ptap1_minLW")
    plate = tech.snap_up(strip_height + 2 * tie_space)
    left = tech.snap(well.x2 + tech.rule("NW_d") + RAIL + 2 * tech.rule("M1_e"))
    capacitors = grid(cell, device, count, COLUMNS, left, y, plate=plate)
    oxide = Box.union(b for d in capacitors.devices for b in d.shapes["ThickGateOx"]).snapped()
    draw_box(cell, "ThickGateOx", oxide)

    # The middle row would reach about 22 um from the ring, over LU.b, so a substrate tie
    # runs under the plate rail that the upper two rows share.
    strip_y = tech.snap(capacitors.rows[1][0].activ.y2 + tie_space)
    strip_x = capacitors.activ.x1
    substrate_tie = Tap("ptap1", tech.snap(capacitors.activ.x2 - strip_x), strip_height)
    strip = substrate_tie.draw(cell, strip_x, strip_y)
    return capacitors, oxide, strip


def wire_vss(cell, drawn):
    """The first plate rail to the bottom band, the tie strip and its rail to the right band."""
    inner = drawn.ring.inner
    bottom = drawn.grid.plate_rails[0]
    draw_box(cell, "Metal1", Box(bottom.x1, inner.y1, bottom.x2, bottom.y1))
    shared = drawn.grid.plate_rails[1]
    draw_box(cell, "Metal1", Box(shared.x2, shared.y1, inner.x2, shared.y2))
    activ = drawn.strip.activ
    draw_box(cell, "Activ", Box(activ.x2, activ.y1, inner.x2, activ.y2))
    implant = Box.union(drawn.strip.shapes["pSD"])
    draw_box(cell, "pSD", Box(implant.x1, implant.y1, inner.x2, implant.y2))


def wire_vddq(cell, drawn):
    """A column left of the capacitors joins both gate rails and the resistor's head."""
    column = vddq_column(drawn)
    head = drawn.resistor.pins["n"]
    strap(cell, "Metal1", column)
    strap(cell, "Metal1", Box(head.x1, head.y1, column.x2, head.y2))
    for rail in drawn.grid.gate_rails:
        draw_box(cell, "Metal1", Box(column.x1, rail.y1, rail.x1, rail.y2))

    # across the resistor to the clamp's drain on Metal2
    drain = drawn.clamp.pins["d"]
    y = tech.snap(drain.cy)
    cut = via1_on_strip(cell, drain.cx, y)
    _, landing = via1(cell, column.cx, y)
    height = max(landing.height, tech.rule("Mn_a"))
    strap(cell, "Metal2", Box(cut.x1, tech.snap(y - height / 2), landing.x2,
                              tech.snap(y + height / 2)))


def vddq_column(drawn):
    right = tech.snap(drawn.grid.plate_rails[0].x1 - tech.rule("M1_e"))
    head = drawn.resistor.pins["n"]
    return Box(right - RAIL, head.y1, right, drawn.grid.gate_rails[-1].y2)


def pins(cell, drawn):
    label(cell, "Metal1", "VDD", drawn.tie.pins["tie"])
    label(cell, "Metal1", "VSS", drawn.ring.metal[1])
    label(cell, "Metal1", "VDDQ", vddq_column(drawn))


registry.register(
    "dac_well_supply", "rhigh and a diode-connected pmosHV clamp from VDD to VDDQ in an n-well on "
    "VDD and nmosHV capacitors from VDDQ to VSS, in a p+ guard ring", describe, draw, lambda: "dac_well_supply")


def well_supply():
    return registry.cell("dac_well_supply")

registry.publish("dac_well_supply")
