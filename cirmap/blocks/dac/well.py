"""Supply of the switches' quiet well: VDD through rhigh, held by MOS capacitance to VSS."""

from cirmap import cells as registry
from cirmap import tech
from cirmap.circuit import Circuit
from cirmap.devices import GuardRing, Mos, Resistor, Tap
from cirmap.geometry import Box
from cirmap.primitives import capacitor, ring
from cirmap.primitives.wires import label, strap
from cirmap.shapes import draw_box

# about 2.5 MOhm against about 4 pF, a corner near 16 kHz
WELL_RESISTOR = (0.5, 37.95, 19)
CAPACITOR = (10.0, 10.0)
CAPACITORS = 9
COLUMNS = 3

PORTS = (("VDD", "supply"), ("VSS", "ground"), ("VDDQ", "output"))


def describe(name):
    circuit = Circuit(name, PORTS)
    circuit.add("RQ", Resistor("rhigh", *WELL_RESISTOR), p="VDD", n="VDDQ", b="VDD")
    capacitor = Mos("nmosHV", *CAPACITOR)
    for index in range(CAPACITORS):
        circuit.add(f"CQ{index}", capacitor, d="VSS", g="VDDQ", s="VSS", b="VSS")
    circuit.add("T1", Tap("ntap1", 1.0, 1.0), tie="VDD")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    return circuit


def draw(layout, circuit, x=0.0, y=0.0):
    """Resistor in its n-well on the left, capacitors in three rows on the substrate to its right."""
    cell = layout.create_cell(circuit.name)
    resistor = circuit.instance("RQ").master
    tie = circuit.instance("T1").master
    device = circuit.instance("CQ0").master
    count = sum(1 for i in circuit.instances if i.master == device)
    wide_space = tech.rule("M1_e")

    # resistor, and the ring's implant kept EXTB.c from its EXTBlock
    drawn = resistor.draw(cell, x, y)
    outline = drawn.outline
    margin = tech.snap_up(max(tech.rule("NW_e"), tech.rule("EXTB_c") + tech.rule("pSD_c")
                              - ring.substrate_space()))
    well = outline.grown(margin)

    # The deck adds a buried layer 1 um inside a wide NWell, and the tie's own nBuLay beside it
    # left a notch under NBL.a, so the tie sits wholly inside that generated layer.
    footprint = tie.footprint(layout)
    buried = Box.union(footprint["nBuLay"])
    inset = tech.snap_up(tech.rule("NBL_a") - buried.x1)
    tie_x = tech.snap(outline.x1 - max(tech.rule("Sal_d"), tech.rule("pSD_d")) - tie.w)
    tie_y = tech.snap(well.y1 + inset)
    drawn_tie = tie.draw(cell, tie_x, tie_y)
    well = Box.union([well, drawn_tie.activ.grown(inset)]).snapped()
    draw_box(cell, "NWell", well)

    # VDD head to the tie
    head = drawn.pins["p"]
    metal = drawn_tie.pins["tie"]
    strap(cell, "Metal1", Box(metal.x1, head.y1, metal.x2, metal.y2))
    strap(cell, "Metal1", Box(metal.x1, head.y1, head.x2, head.y2))

    # capacitors right of the well
    probe = device.footprint(layout)
    endcap = Box.union(probe["Activ"]).y1 - Box.union(probe["GatPoly"]).y1
    implant = Box.union(Tap("ptap1", 1.0, 1.0).footprint(layout)["pSD"]).y1
    tie_space = tech.snap_up(max(endcap + tech.rule("Gat_d"), tech.rule("pSD_j1") - implant))
    strip_height = tech.device_length("ptap1_minLW")
    plate = tech.snap_up(strip_height + 2 * tie_space)
    connector_width = capacitor.RAIL
    left = tech.snap(well.x2 + tech.rule("NW_d") + connector_width + 2 * wide_space)
    grid = capacitor.grid(cell, device, count, COLUMNS, left, y, plate=plate)
    oxide = Box.union(b for d in grid.devices for b in d.shapes["ThickGateOx"]).snapped()
    draw_box(cell, "ThickGateOx", oxide)

    # The middle row would reach about 22 um from the ring, over LU.b, so a substrate tie
    # runs under the plate rail that the upper two rows share.
    strip_y = tech.snap(grid.rows[1][0].activ.y2 + tie_space)
    strip_x = grid.activ.x1
    substrate_tie = Tap("ptap1", tech.snap(grid.activ.x2 - strip_x), strip_height)
    strip = substrate_tie.draw(cell, strip_x, strip_y)

    # guard ring
    around = Box.union([well, oxide] + grid.plate_rails + grid.gate_rails).snapped()
    substrate, _ = ring.draw(cell, around)

    # VSS: the first plate rail to the bottom band, the tie strip and its rail to the right band
    bottom = grid.plate_rails[0]
    draw_box(cell, "Metal1", Box(bottom.x1, substrate.inner.y1, bottom.x2, bottom.y1))
    shared = grid.plate_rails[1]
    draw_box(cell, "Metal1", Box(shared.x2, shared.y1, substrate.inner.x2, shared.y2))
    draw_box(cell, "Activ", Box(strip.activ.x2, strip.activ.y1, substrate.inner.x2, strip.activ.y2))
    implant = Box.union(strip.shapes["pSD"])
    draw_box(cell, "pSD", Box(implant.x1, implant.y1, substrate.inner.x2, implant.y2))

    # VDDQ: a column left of the capacitors joins both gate rails and the resistor's head
    column_x2 = tech.snap(grid.plate_rails[0].x1 - wide_space)
    head = drawn.pins["n"]
    column = Box(column_x2 - connector_width, head.y1, column_x2, grid.gate_rails[-1].y2)
    strap(cell, "Metal1", column)
    strap(cell, "Metal1", Box(head.x1, head.y1, column.x2, head.y2))
    for rail in grid.gate_rails:
        draw_box(cell, "Metal1", Box(column.x1, rail.y1, rail.x1, rail.y2))

    # ports
    label(cell, "Metal1", "VDD", drawn_tie.pins["tie"])
    label(cell, "Metal1", "VSS", substrate.metal[1])
    label(cell, "Metal1", "VDDQ", column)
    return cell


registry.register(
    "dac_well_supply", "rhigh from VDD to VDDQ in an n-well on VDD and nmosHV capacitors from "
    "VDDQ to VSS, in a p+ guard ring", describe, draw, lambda: "dac_well_supply")


def well_supply():
    return registry.cell("dac_well_supply")

registry.publish("dac_well_supply")
