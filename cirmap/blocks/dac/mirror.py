"""Reference of the DAC core: stacked diodes fed by IREF, series resistors and decoupled bias."""

from cirmap import cells as registry
from cirmap import tech
from cirmap.blocks.dac import array as current_array
from cirmap.blocks.dac.unit import LSB_CELL
from cirmap.circuit import Circuit, Sites
from cirmap.devices import GuardRing, Mos, Resistor, Tap
from cirmap.geometry import Box
from cirmap.primitives import array as grid
from cirmap.primitives import capacitor, ring
from cirmap.primitives.wires import label, via1
from cirmap.route.draw import branch_pitch
from cirmap.shapes import draw_box

REFERENCE_UNITS = 4
REFERENCE_CORE = (8, 4)

# a wide, short cascode in the reference lifts VBC, so the array's LSB cells and cascodes
# share the headroom about evenly
REFERENCE_CASCODE = (4.0, 0.5)

# about 1.1 MOhm each at tt by the kit's models, in an odd number of stripes so that the heads
# sit at opposite ends. VBP takes rppd, which spreads 1.26 times over its corners and
# temperature against rhigh's 2.44, because with rhigh the bias settled too slowly at wcs and
# -40 C; VBC's slower settling sets no row, so it keeps the shorter rhigh.
VBP_RESISTOR = ("rppd", 0.5, 34.8, 60)
VBC_RESISTOR = ("rhigh", 0.5, 30.25, 10)
DECOUPLING = (10.0, 10.0)
VBP_CAPACITORS = 12
VBC_CAPACITORS = 5
# IREF follows VDD through these at 1 MHz, so that the 100 fF the pin may carry to VSS draws
# its current from them rather than from the reference diodes
IREF_CAPACITORS = 5

PORTS = (("VDD", "supply"), ("VSS", "ground"), ("IREF", "input"), ("VBP", "output"),
         ("VBC", "output"))


def describe(name):
    circuit = Circuit(name, PORTS, sites=Sites(*REFERENCE_CORE, _sites()))
    cell = Mos("pmosHV", *LSB_CELL)
    columns, rows = REFERENCE_CORE

    # reference cells, diode-connected on VBPR, and the array's dummy ring around them
    for row in range(rows):
        for column in range(columns):
            circuit.add(f"M{column}_{row}", cell, d="VBPR", g="VBPR", s="VDD", b="VDD")
    for row in range(rows + 2):
        for column in range(columns + 2):
            if column in (0, columns + 1) or row in (0, rows + 1):
                circuit.add(f"MD{column}_{row}", cell, d="VDD", g="VDD", s="VDD", b="VDD")

    # one diode-connected cascode for each reference unit of 8 cells
    cascode = Mos("pmosHV", *REFERENCE_CASCODE)
    for index in range(REFERENCE_UNITS):
        circuit.add(f"MC{index}", cascode, d="IREF", g="IREF", s="VBPR", b="VDD")

    # series resistors to the array's bias. Their bodies sit in the n-well on VDD, because
    # the poly's capacitance to the substrate would bring VDD ripple onto VBP.
    circuit.add("RSP", Resistor(*VBP_RESISTOR), p="VBPR", n="VBP", b="VDD")
    circuit.add("RSC", Resistor(*VBC_RESISTOR), p="IREF", n="VBC", b="VDD")

    # decoupling to VDD, so that the bias follows the supply
    capacitor = Mos("pmosHV", *DECOUPLING)
    for index in range(VBP_CAPACITORS):
        circuit.add(f"CP{index}", capacitor, d="VDD", g="VBP", s="VDD", b="VDD")
    for index in range(VBC_CAPACITORS):
        circuit.add(f"CC{index}", capacitor, d="VDD", g="VBC", s="VDD", b="VDD")
    for index in range(IREF_CAPACITORS):
        circuit.add(f"CI{index}", capacitor, d="VDD", g="IREF", s="VDD", b="VDD")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    return circuit


def _sites():
    columns, rows = REFERENCE_CORE
    return {(column, row): "VBPR" for column in range(columns) for row in range(rows)}


BUS_WIDTH = 0.5
CASCODE_PITCH = 2.5
GAP = 2.0
VBC_COLUMNS = 2
VBP_COLUMNS = 4
STRIP = 1.0
SHIELD_WIDTH = 0.4
RAIL_WIDTH = 0.4


def draw(layout, circuit, x=0.0, y=0.0):
    """Reference cells in the array's tiles and dummy ring, VBPR gathered on a Metal2 bus below
    them; under it the cascodes and IREF on the left, and each series resistor above its
    decoupling, VBC's on the left and VBP's on the right. One n-well on VDD holds it all."""
    cell = layout.create_cell(circuit.name)
    geometry, tiles = current_array.lsb_tiles(layout)
    sites = circuit.sites
    array = grid.draw(cell, tiles["active"], tiles["dummy"], sites.columns, sites.rows, x, y)
    bounds = array.bounds
    space1, space2 = tech.rule("M1_b"), tech.rule("Mn_b")

    # VBPR bus under the bottom taps: drain tracks and the gate spine
    taps_low = min(t.pins["tie"].y1 for t in array.taps)
    bus = Box(bounds.x1, taps_low - 1.0 - BUS_WIDTH, bounds.x2, taps_low - 1.0).snapped()
    tracks = current_array.drain_tracks(cell, array, geometry, tiles["active"], sites.nets, bus.cy)
    spine = current_array.vbp_spine(cell, array, geometry, tiles["active"], bus.y1)
    for x_track, _ in tracks:
        via1(cell, x_track, bus.cy)
    bus = draw_box(cell, "Metal2", Box(spine.x1, bus.y1, bus.x2, bus.y2))

    # cascodes, sources up to the bus, gates and drains on the IREF rail below them
    cascode = circuit.instance("MC0").master
    count = sum(1 for i in circuit.instances if i.name.startswith("MC"))
    top = tech.snap(bus.y1 - 1.5)
    left = tech.snap(tracks[0][0] + 1.0)
    drawn = []
    for index in range(count):
        mos = cascode.draw(cell, left + index * CASCODE_PITCH, top - cascode.w)
        if any(abs(mos.pins["s"].cx - x_track) < branch_pitch() for x_track, _ in tracks):
            raise ValueError(f"cascode {index}'s source via would meet a drain track's")
        pad = mos.gate_contact(cell, "bottom")
        source = mos.pins["s"]
        draw_box(cell, "Metal1", Box(source.x1, source.y2, source.x2, bus.cy))
        via1(cell, tech.snap(source.cx), bus.cy)
        drain = mos.pins["d"]
        draw_box(cell, "Metal1", Box(pad.x1, pad.y1, drain.x2, pad.y2))
        draw_box(cell, "Metal1", Box(drain.x1, pad.y1, drain.x2, drain.y1))
        drawn.append((mos, pad))
    draw_box(cell, "ThickGateOx", Box.union([b for mos, _ in drawn for b in mos.shapes["ThickGateOx"]]))
    pads_low = min(pad.y1 for _, pad in drawn)
    iref = draw_box(cell, "Metal1", Box(drawn[0][1].x1, pads_low - RAIL_WIDTH,
                                        drawn[-1][0].pins["d"].x2, pads_low))

    # series resistors upside down, so that the first head meets its bias node above, each
    # beside its decoupling, whose top it shares: IREF's capacitors on the far left, then VBC's
    # resistor and decoupling, then VBP's
    vbp_device, vbc_device = circuit.instance("RSP").master, circuit.instance("RSC").master
    vbp_body, vbp_outline = _resistor_outline(layout, vbp_device)
    vbc_body, vbc_outline = _resistor_outline(layout, vbc_device)
    device = circuit.instance("CP0").master
    plate, tie_space = _plate(layout, device)
    top = tech.snap(iref.y1 - 1.0)
    follow = _decoupling(cell, device, IREF_CAPACITORS, VBC_COLUMNS, tech.snap(bounds.x1 + 1.0),
                         top, plate, tie_space)
    wide = tech.rule("M1_e")
    follow_column = Box(tech.snap(follow.plate_rails[0].x2 + wide), follow.gate_rails[0].y1,
                        tech.snap(follow.plate_rails[0].x2 + wide + RAIL_WIDTH), iref.y2)
    draw_box(cell, "Metal1", follow_column)
    for gate in follow.gate_rails:
        draw_box(cell, "Metal1", Box(gate.x2, gate.y1, follow_column.x2, gate.y2))
    rsc_x = tech.snap(max(follow.outline.x2, follow_column.x2) + GAP - vbc_outline.x1)
    vbc_x = tech.snap(rsc_x + vbc_outline.x2 + GAP)
    vbc = _decoupling(cell, device, VBC_CAPACITORS, VBC_COLUMNS, vbc_x, top, plate, tie_space)
    rsp_x = tech.snap(vbc.outline.x2 + GAP - vbp_outline.x1)
    vbp_x = tech.snap(rsp_x + vbp_outline.x2 + GAP)
    vbp = _decoupling(cell, device, VBP_CAPACITORS, VBP_COLUMNS, vbp_x, top, plate, tie_space)
    banks_top = min(vbc.outline.y2, vbp.outline.y2)

    vbc_resistor = vbc_device.draw(cell, rsc_x, tech.snap(banks_top - (vbc_outline.y2 - vbc_body.y1)),
                                   flipped=True)
    head = vbc_resistor.pins["p"]
    draw_box(cell, "Metal1", Box(head.x1, head.y2, head.x2, iref.y2))
    iref = draw_box(cell, "Metal1", Box(min(follow_column.x1, iref.x1), iref.y1,
                                        max(head.x2, iref.x2), iref.y2))
    vbp_resistor = vbp_device.draw(cell, rsp_x, tech.snap(banks_top - (vbp_outline.y2 - vbp_body.y1)),
                                   flipped=True)
    head = vbp_resistor.pins["p"]
    draw_box(cell, "Metal1", Box(head.x1, head.y2, head.x2, bus.cy))
    via1(cell, tech.snap(head.cx), bus.cy)

    # VDD rail under everything, and a drop down the right edge from the array's top bus
    low = min(vbc_resistor.outline.y1, vbp_resistor.outline.y1, vbc.outline.y1, vbp.outline.y1)
    rail_top = tech.snap(low - 1.5)
    drop_x = tech.snap(max(bounds.x2, vbp.outline.x2) + 1.0)
    drop = draw_box(cell, "Metal1", Box(drop_x, rail_top - RAIL_WIDTH, drop_x + RAIL_WIDTH,
                                        array.bus.y2))
    draw_box(cell, "Metal1", Box(array.bus.x2, array.bus.y1, drop.x2, array.bus.y2))
    vdd = draw_box(cell, "Metal1", Box(bounds.x1, rail_top - RAIL_WIDTH, drop.x2, rail_top))
    for bank in (follow, vbc, vbp):
        first = bank.plate_rails[0]
        draw_box(cell, "Metal1", Box(first.x1, vdd.y2, first.x2, first.y1))

    # each resistor's far head to its decoupling's gates, and out as a pin between VDD wires
    pins = {}
    for net, resistor_drawn, bank in (("VBC", vbc_resistor, vbc), ("VBP", vbp_resistor, vbp)):
        head = resistor_drawn.pins["n"]
        wide = tech.rule("M1_e")
        column = Box(tech.snap(bank.plate_rails[0].x1 - wide - RAIL_WIDTH), vdd.y2 + wide,
                     tech.snap(bank.plate_rails[0].x1 - wide), bank.gate_rails[-1].y2)
        draw_box(cell, "Metal1", column)
        draw_box(cell, "Metal1", Box(head.x1, head.y1, column.x2, head.y2))
        for gate in bank.gate_rails:
            draw_box(cell, "Metal1", Box(column.x1, gate.y1, gate.x1, gate.y2))
        pins[net] = tech.snap(column.cx)

    # n-well on VDD over everything, thick oxide only where the MOS devices are
    well = Box(array.well.x1, tech.snap(vdd.y1 - tech.rule("NW_e")),
               max(array.well.x2, tech.snap(drop.x2 + tech.rule("NW_e"))), array.well.y2).snapped()
    draw_box(cell, "NWell", well)
    substrate, _ = ring.draw(cell, well)
    edge = substrate.outer.y1

    # pins cross the ring on Metal2, each between two VDD wires
    width = tech.rule("Mn_a") * 2
    for net, x_pin in pins.items():
        cut_y = tech.snap(vdd.y2 + space1 + 0.3)
        via1(cell, x_pin, cut_y)
        wire = draw_box(cell, "Metal2", Box(x_pin - width / 2, edge, x_pin + width / 2,
                                            cut_y + 0.2))
        label(cell, "Metal2", net, Box(wire.x1, edge, wire.x2, edge + 0.5))
        for side in (-1, 1):
            x_shield = tech.snap(x_pin + side * (width + space2 + SHIELD_WIDTH / 2))
            via1(cell, x_shield, vdd.cy)
            shield = draw_box(cell, "Metal2", Box(x_shield - SHIELD_WIDTH / 2, edge,
                                                  x_shield + SHIELD_WIDTH / 2, vdd.y2))
            label(cell, "Metal2", "VDD", Box(shield.x1, edge, shield.x2, edge + 0.5))

    # IREF leaves on Metal2 to the left
    via1(cell, tech.snap(iref.x1 + 0.2), iref.cy)
    wire = draw_box(cell, "Metal2", Box(substrate.outer.x1, iref.cy - width / 2,
                                        tech.snap(iref.x1 + 0.4), iref.cy + width / 2))
    label(cell, "Metal2", "IREF", Box(substrate.outer.x1, wire.y1, substrate.outer.x1 + 0.5, wire.y2))

    label(cell, "Metal1", "VDD", array.bus)
    label(cell, "Metal1", "VSS", substrate.metal[1])
    return cell


def _resistor_outline(layout, device):
    """The body and the outline of all the PCell's layers, from its footprint."""
    footprint = device.footprint(layout)
    body = Box.union(footprint["PolyRes"])
    outline = Box.union([b for name in ("PolyRes", "pSD", "nSD", "SalBlock", "EXTBlock", "GatPoly",
                                        "Metal1") for b in footprint[name]])
    return body, outline


def _plate(layout, device):
    """Width of a plate rail that holds a well tie strip, and the tie's space to the gates' Activ."""
    probe = device.footprint(layout)
    endcap = Box.union(probe["Activ"]).y1 - Box.union(probe["GatPoly"]).y1
    tie_space = tech.snap_up(max(endcap + tech.rule("Gat_d"), grid.tap_spacing(layout)))
    return tech.snap_up(STRIP + 2 * tie_space), tie_space


def _decoupling(cell, device, count, columns, x, top, plate, tie_space):
    """Capacitors in rows under top, with a well tie strip in every plate rail and the plates
    joined on Metal2 at the right, all in one thick oxide."""
    rows = -(-count // columns)
    gates = -(-rows // 2)
    plates = rows // 2 + 1
    height = rows * device.w + (gates - (rows % 2)) * capacitor.gate_gap() + plates * plate
    if rows % 2:
        height += tech.rule("M1_b") + capacitor.RAIL
    drawn = capacitor.grid(cell, device, count, columns, x, tech.snap(top - height + plate),
                           plate=plate)
    if drawn.outline.y2 > top + 1e-6:
        raise ValueError(f"the capacitors reach {drawn.outline.y2}, over {top}")

    # one implant over two rows that share a gate rail, which leaves no notch between them
    for number in range(0, len(drawn.rows) - 1, 2):
        pair = drawn.rows[number] + drawn.rows[number + 1]
        draw_box(cell, "pSD", Box.union([b for d in pair for b in d.shapes["pSD"]]))

    # tie strips: under the first row, and in every rail that two rows share
    for number, row in enumerate(drawn.rows):
        if number == 0:
            y_strip = row[0].activ.y1 - tie_space - STRIP
        elif number % 2 == 1:
            y_strip = row[0].activ.y2 + tie_space
        else:
            continue
        near = row if number % 2 == 0 or number + 1 >= len(drawn.rows) else \
            max(row, drawn.rows[number + 1], key=len)
        strip = Tap("ntap1", tech.snap(max(d.activ.x2 for d in near) - x), STRIP)
        strip.draw(cell, x, tech.snap(y_strip))

    x_join = tech.snap(min(rail.x2 for rail in drawn.plate_rails) - 0.3)
    for rail in drawn.plate_rails:
        via1(cell, x_join, tech.snap(rail.cy))
    low, high = drawn.plate_rails[0], drawn.plate_rails[-1]
    draw_box(cell, "Metal2", Box(x_join - 0.2, low.cy - 0.2, x_join + 0.2, high.cy + 0.2).snapped())
    oxide = Box.union([b for d in drawn.devices for b in d.shapes["ThickGateOx"]]
                      + [r.grown(0, tech.rule("NW_e1")) for r in drawn.plate_rails])
    draw_box(cell, "ThickGateOx", oxide)
    return drawn


registry.register(
    "dac_mirror", "32 reference LSB cells on stacked diodes with four 4 by 0.5 um cascodes, "
    "rhigh to VBP and VBC, decoupled to VDD, in a p+ guard ring", describe, draw,
    lambda: "dac_mirror")


def mirror():
    return registry.cell("dac_mirror")

registry.publish("dac_mirror")
