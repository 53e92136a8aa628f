"""Reference of the DAC core: stacked diodes fed by IREF, series resistors and decoupled bias."""

from dataclasses import dataclass

from cirmap import cells as registry
from cirmap import tech
from cirmap.blocks.dac.tile import PIN_LENGTH, draw_lsb_array, drain_tracks, vbp_spine
from cirmap.blocks.dac.unit import LSB_CELL
from cirmap.circuit import Circuit, Sites
from cirmap.devices import DrawnResistor, GuardRing, Mos, Resistor, Tap
from cirmap.geometry import Box
from cirmap.primitives.array import tap_spacing
from cirmap.primitives.capacitor import RAIL as CAPACITOR_RAIL
from cirmap.primitives.capacitor import Grid, gate_gap
from cirmap.primitives.capacitor import grid as capacitor_grid
from cirmap.primitives.ring import draw as draw_ring
from cirmap.primitives.wires import label, via1
from cirmap.route.draw import branch_pitch
from cirmap.shapes import draw_box

REFERENCE_UNITS = 4
REFERENCE_CORE = (8, 4)

# A wide, short cascode in the reference lifts VBC, so the array's LSB cells and cascodes
# share the headroom about evenly.
REFERENCE_CASCODE = (4.0, 0.5)

# About 1.1 MOhm each at tt by the kit's models, in an odd number of stripes so that the heads
# sit at opposite ends. VBP takes rppd, which spreads 1.26 times over its corners and
# temperature against rhigh's 2.44, because with rhigh the bias settled too slowly at wcs and
# -40 C. VBC's slower settling sets no row, so it keeps the shorter rhigh.
VBP_RESISTOR = ("rppd", 0.5, 34.8, 60)
VBC_RESISTOR = ("rhigh", 0.5, 30.25, 10)
DECOUPLING = (10.0, 10.0)
VBP_CAPACITORS = 12
VBC_CAPACITORS = 5
# IREF follows VDD through these at 1 MHz, so that the 100 fF the pin may carry to VSS draws
# its current from them rather than from the reference diodes.
IREF_CAPACITORS = 5

BUS_WIDTH = 0.5
CASCODE_PITCH = 2.5
GAP = 2.0
VBC_COLUMNS = 2
VBP_COLUMNS = 4
STRIP = 1.0
SHIELD_WIDTH = 0.4
RAIL_WIDTH = 0.4
# room between the groups of the layout
SPACE = 1.0
# room above the cascode row and above the VDD rail
WIDE_SPACE = 1.5
# a bias pin's via sits this far over M1.b above the VDD rail
PIN_VIA_RISE = 0.3
# the capacitors' plates are joined this far in from their rails' right ends
JOIN_INSET = 0.3

PORTS = (("VDD", "supply"), ("VSS", "ground"), ("IREF", "input"), ("VBP", "output"),
         ("VBC", "output"))


def describe(name):
    circuit = Circuit(name, PORTS, sites=Sites(*REFERENCE_CORE, _sites()))
    cell = Mos("pmosHV", *LSB_CELL)
    columns, rows = REFERENCE_CORE

    # reference cells and dummy ring
    for row in range(rows):
        for column in range(columns):
            circuit.add(f"M{column}_{row}", cell, d="VBPR", g="VBPR", s="VDD", b="VDD")
    for row in range(rows + 2):
        for column in range(columns + 2):
            if column in (0, columns + 1) or row in (0, rows + 1):
                circuit.add(f"MD{column}_{row}", cell, d="VDD", g="VDD", s="VDD", b="VDD")

    # diode-connected cascodes, one a reference unit
    cascode = Mos("pmosHV", *REFERENCE_CASCODE)
    for index in range(REFERENCE_UNITS):
        circuit.add(f"MC{index}", cascode, d="IREF", g="IREF", s="VBPR", b="VDD")

    # Series resistors to the array's bias. Their bodies sit in the n-well on VDD, because the
    # poly's capacitance to the substrate would bring VDD ripple onto VBP.
    circuit.add("RSP", Resistor(*VBP_RESISTOR), p="VBPR", n="VBP", b="VDD")
    circuit.add("RSC", Resistor(*VBC_RESISTOR), p="IREF", n="VBC", b="VDD")

    # decoupling to VDD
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


@dataclass(frozen=True)
class _Bias:
    iref: Box
    follow: Grid
    vbc: Grid
    vbp: Grid
    vbc_resistor: DrawnResistor
    vbp_resistor: DrawnResistor


def draw(layout, circuit, x=0.0, y=0.0):
    """Reference cells in the array's tiles and dummy ring, VBPR gathered on a Metal2 bus below
    them; under it the cascodes and IREF on the left, and each series resistor above its
    decoupling, VBC's on the left and VBP's on the right. One n-well on VDD holds it all."""
    cell = layout.create_cell(circuit.name)
    geometry, tiles, array = draw_lsb_array(layout, cell, circuit.sites, x, y)
    bus, tracks = _vbpr_bus(cell, array, geometry, tiles["active"], circuit.sites.nets)
    iref = _cascodes(cell, circuit, bus, tracks)
    bias = _resistors_and_decoupling(layout, cell, circuit, array.bounds, bus, iref)
    vdd, drop = _vdd_rail(cell, array, bias)
    pins = _bias_columns(cell, bias, vdd)
    substrate = _well_and_ring(cell, array, vdd, drop)
    _pins(cell, array, pins, vdd, bias.iref, substrate)
    return cell


def _vbpr_bus(cell, array, geometry, tile, nets):
    """The drain tracks and the gate spine onto a Metal2 bus under the bottom taps."""
    taps_low = min(t.pins["tie"].y1 for t in array.taps)
    bus = Box(array.bounds.x1, taps_low - SPACE - BUS_WIDTH, array.bounds.x2,
              taps_low - SPACE).snapped()
    tracks = drain_tracks(cell, array, geometry, tile, nets, bus.cy)
    spine = vbp_spine(cell, array, geometry, tile, bus.y1)
    for x_track, _ in tracks:
        via1(cell, x_track, bus.cy)
    bus = draw_box(cell, "Metal2", Box(spine.x1, bus.y1, bus.x2, bus.y2))
    return bus, tracks


def _cascodes(cell, circuit, bus, tracks):
    """Cascodes under the bus, sources up to it, gates and drains on the IREF rail below them.
    Returns the rail."""
    cascode = circuit.instance("MC0").master
    count = sum(1 for i in circuit.instances if i.name.startswith("MC"))
    top = tech.snap(bus.y1 - WIDE_SPACE)
    left = tech.snap(tracks[0][0] + SPACE)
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
    oxide = Box.union([b for mos, _ in drawn for b in mos.shapes["ThickGateOx"]])
    draw_box(cell, "ThickGateOx", oxide)
    pads_low = min(pad.y1 for _, pad in drawn)
    return draw_box(cell, "Metal1", Box(drawn[0][1].x1, pads_low - RAIL_WIDTH,
                                        drawn[-1][0].pins["d"].x2, pads_low))


def _resistors_and_decoupling(layout, cell, circuit, bounds, bus, iref):
    """IREF's capacitors on the far left, then VBC's resistor and decoupling, then VBP's. The
    resistors are upside down, so that the first head meets its bias node above, and each
    shares its decoupling's top."""
    vbp_device, vbc_device = circuit.instance("RSP").master, circuit.instance("RSC").master
    vbp_body, vbp_outline = _resistor_outline(layout, vbp_device)
    vbc_body, vbc_outline = _resistor_outline(layout, vbc_device)
    device = circuit.instance("CP0").master
    plate, tie_space = _plate(layout, device)

    # IREF decoupling
    top = tech.snap(iref.y1 - SPACE)
    follow = _decoupling(cell, device, IREF_CAPACITORS, VBC_COLUMNS, tech.snap(bounds.x1 + SPACE),
                         top, plate, tie_space)
    wide = tech.rule("M1_e")
    follow_column = Box(tech.snap(follow.plate_rails[0].x2 + wide), follow.gate_rails[0].y1,
                        tech.snap(follow.plate_rails[0].x2 + wide + RAIL_WIDTH), iref.y2)
    draw_box(cell, "Metal1", follow_column)
    for gate in follow.gate_rails:
        draw_box(cell, "Metal1", Box(gate.x2, gate.y1, follow_column.x2, gate.y2))

    # VBC and VBP decoupling
    rsc_x = tech.snap(max(follow.outline.x2, follow_column.x2) + GAP - vbc_outline.x1)
    vbc_x = tech.snap(rsc_x + vbc_outline.x2 + GAP)
    vbc = _decoupling(cell, device, VBC_CAPACITORS, VBC_COLUMNS, vbc_x, top, plate, tie_space)
    rsp_x = tech.snap(vbc.outline.x2 + GAP - vbp_outline.x1)
    vbp_x = tech.snap(rsp_x + vbp_outline.x2 + GAP)
    vbp = _decoupling(cell, device, VBP_CAPACITORS, VBP_COLUMNS, vbp_x, top, plate, tie_space)
    banks_top = min(vbc.outline.y2, vbp.outline.y2)

    # resistors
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
    return _Bias(iref, follow, vbc, vbp, vbc_resistor, vbp_resistor)


def _vdd_rail(cell, array, bias):
    """A VDD rail under everything, a drop to it down the right edge from the array's top bus,
    and every decoupling's first plate rail down onto it. Returns the rail and the drop."""
    bounds = array.bounds
    low = min(bias.vbc_resistor.outline.y1, bias.vbp_resistor.outline.y1, bias.vbc.outline.y1,
              bias.vbp.outline.y1)
    rail_top = tech.snap(low - WIDE_SPACE)
    drop_x = tech.snap(max(bounds.x2, bias.vbp.outline.x2) + SPACE)
    drop = draw_box(cell, "Metal1", Box(drop_x, rail_top - RAIL_WIDTH, drop_x + RAIL_WIDTH,
                                        array.bus.y2))
    draw_box(cell, "Metal1", Box(array.bus.x2, array.bus.y1, drop.x2, array.bus.y2))
    vdd = draw_box(cell, "Metal1", Box(bounds.x1, rail_top - RAIL_WIDTH, drop.x2, rail_top))
    for bank in (bias.follow, bias.vbc, bias.vbp):
        first = bank.plate_rails[0]
        draw_box(cell, "Metal1", Box(first.x1, vdd.y2, first.x2, first.y1))
    return vdd, drop


def _bias_columns(cell, bias, vdd):
    """Each resistor's far head to its decoupling's gates through a column on the left of them.
    Returns the columns' x by net."""
    pins = {}
    wide = tech.rule("M1_e")
    for net, resistor, bank in (("VBC", bias.vbc_resistor, bias.vbc),
                                ("VBP", bias.vbp_resistor, bias.vbp)):
        head = resistor.pins["n"]
        column = Box(tech.snap(bank.plate_rails[0].x1 - wide - RAIL_WIDTH), vdd.y2 + wide,
                     tech.snap(bank.plate_rails[0].x1 - wide), bank.gate_rails[-1].y2)
        draw_box(cell, "Metal1", column)
        draw_box(cell, "Metal1", Box(head.x1, head.y1, column.x2, head.y2))
        for gate in bank.gate_rails:
            draw_box(cell, "Metal1", Box(column.x1, gate.y1, gate.x1, gate.y2))
        pins[net] = tech.snap(column.cx)
    return pins


def _well_and_ring(cell, array, vdd, drop):
    """An n-well on VDD over everything, inside the p+ ring. Thick oxide is drawn only where the
    MOS devices are."""
    well = Box(array.well.x1, tech.snap(vdd.y1 - tech.rule("NW_e")),
               max(array.well.x2, tech.snap(drop.x2 + tech.rule("NW_e"))), array.well.y2).snapped()
    draw_box(cell, "NWell", well)
    substrate, _ = draw_ring(cell, well)
    return substrate


def _pins(cell, array, pins, vdd, iref, substrate):
    """VBC and VBP down across the ring on Metal2, each between two VDD wires, and IREF out to
    the left."""
    edge = substrate.outer.y1
    space1, space2 = tech.rule("M1_b"), tech.rule("Mn_b")
    width = tech.rule("Mn_a") * 2
    for net, x_pin in pins.items():
        cut_y = tech.snap(vdd.y2 + space1 + PIN_VIA_RISE)
        via1(cell, x_pin, cut_y)
        wire = draw_box(cell, "Metal2", Box(x_pin - width / 2, edge, x_pin + width / 2,
                                            cut_y + width / 2))
        label(cell, "Metal2", net, Box(wire.x1, edge, wire.x2, edge + PIN_LENGTH))
        for side in (-1, 1):
            x_shield = tech.snap(x_pin + side * (width + space2 + SHIELD_WIDTH / 2))
            via1(cell, x_shield, vdd.cy)
            shield = draw_box(cell, "Metal2", Box(x_shield - SHIELD_WIDTH / 2, edge,
                                                  x_shield + SHIELD_WIDTH / 2, vdd.y2))
            label(cell, "Metal2", "VDD", Box(shield.x1, edge, shield.x2, edge + PIN_LENGTH))

    # IREF
    outer = substrate.outer
    via1(cell, tech.snap(iref.x1 + width / 2), iref.cy)
    wire = draw_box(cell, "Metal2", Box(outer.x1, iref.cy - width / 2, tech.snap(iref.x1 + width),
                                        iref.cy + width / 2))
    label(cell, "Metal2", "IREF", Box(outer.x1, wire.y1, outer.x1 + PIN_LENGTH, wire.y2))

    label(cell, "Metal1", "VDD", array.bus)
    label(cell, "Metal1", "VSS", substrate.metal[1])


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
    tie_space = tech.snap_up(max(endcap + tech.rule("Gat_d"), tap_spacing(layout)))
    return tech.snap_up(STRIP + 2 * tie_space), tie_space


def _decoupling(cell, device, count, columns, x, top, plate, tie_space):
    """Capacitors in rows under top, with a well tie strip in every plate rail and the plates
    joined on Metal2 at the right, all in one thick oxide."""
    rows = -(-count // columns)
    gates = -(-rows // 2)
    plates = rows // 2 + 1
    height = rows * device.w + (gates - (rows % 2)) * gate_gap() + plates * plate
    if rows % 2:
        height += tech.rule("M1_b") + CAPACITOR_RAIL
    drawn = capacitor_grid(cell, device, count, columns, x, tech.snap(top - height + plate),
                           plate=plate)
    if drawn.outline.y2 > top + 1e-6:
        raise ValueError(f"the capacitors reach {drawn.outline.y2}, over {top}")

    # One implant covers two rows that share a gate rail, which leaves no notch between them.
    for number in range(0, len(drawn.rows) - 1, 2):
        pair = drawn.rows[number] + drawn.rows[number + 1]
        draw_box(cell, "pSD", Box.union([b for d in pair for b in d.shapes["pSD"]]))

    # tie strips under the first row and in every shared plate rail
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

    # plates joined on Metal2
    x_join = tech.snap(min(rail.x2 for rail in drawn.plate_rails) - JOIN_INSET)
    for rail in drawn.plate_rails:
        via1(cell, x_join, tech.snap(rail.cy))
    low, high = drawn.plate_rails[0], drawn.plate_rails[-1]
    half = RAIL_WIDTH / 2
    join = Box(x_join - half, low.cy - half, x_join + half, high.cy + half).snapped()
    draw_box(cell, "Metal2", join)
    oxide = Box.union([b for d in drawn.devices for b in d.shapes["ThickGateOx"]]
                      + [r.grown(0, tech.rule("NW_e1")) for r in drawn.plate_rails])
    draw_box(cell, "ThickGateOx", oxide)
    return drawn


registry.register(
    "dac_mirror", "{0} reference LSB cells on stacked diodes with {1} cascodes of {2[0]:g} by "
    "{2[1]:g} um, {3} to VBP and {4} to VBC, decoupled to VDD, in a p+ guard ring".format(
        REFERENCE_CORE[0] * REFERENCE_CORE[1], REFERENCE_UNITS, REFERENCE_CASCODE,
        VBP_RESISTOR[0], VBC_RESISTOR[0]),
    describe, draw, lambda: "dac_mirror")


def mirror():
    return registry.cell("dac_mirror")


# The reference unit is signed off alone, because the unit8 bench mirrors from it.
registry.publish("dac_unit", cells=8, cascode=REFERENCE_CASCODE)
registry.publish("dac_mirror")
