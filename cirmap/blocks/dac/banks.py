"""The cascode bank and the switch bank that sit between the array's S exits and the outputs."""

from dataclasses import dataclass

from cirmap import cells as registry
from cirmap import tech
from cirmap.blocks.dac.segmentation import UNITS
from cirmap.blocks.dac.switch import SWITCH
from cirmap.blocks.dac.tile import PIN_LENGTH, via_width
from cirmap.blocks.dac.unit import CASCODE
from cirmap.circuit import Circuit
from cirmap.devices import GuardRing, Mos
from cirmap.geometry import Box
from cirmap.primitives.array import tap_spacing, well_tap
from cirmap.primitives.capacitor import column_pitch
from cirmap.primitives.ring import band_width, substrate_space
from cirmap.primitives.ring import draw as draw_ring
from cirmap.primitives.wires import label, via1, via1_on_strip
from cirmap.route.draw import trunk_width
from cirmap.shapes import draw_box

# The array's 34 S exits lie along a line of this slope, but come in pairs 1.7 to 3 um apart
# with gaps of 8 to 10 um between, so the units sit on the fitted pitch and the core's channel
# takes the rest (at most about 4.1 um).
UNIT_PITCH = 5.77
LINE_WIDTH = 0.4
# Sidewall capacitance falls as 1 / space, so the trunks keep this far from the VSS lines.
TRUNK_SPACE = 2.0
# The cascodes' well reaches this far below them, so that the gate poly's fringe stays on it,
# but only as fingers round each device, so that the drains' fringe falls on the substrate.
# Magic spreads an edge's fringe over 8 um, and the ring keeps this clearance from the well.
FINGER_DEPTH = 1.0
RING_CLEARANCE = 2.0
# margin past a pad or an Activ edge where no rule sets one
MARGIN = 0.1
# OUTN's drop beside its strip
OUTN_STEP = 0.4
VDDQ_WIDTH = 0.2
# trunks below the gate pads and the ties' well
TRUNK_CLEARANCE = 0.3
# Vias on the switch strips sit high, clear of the gate pads' corners, with the cut this far
# under the Activ's top edge.
STRIP_VIA_INSET = 0.005
# VDDQ's via in from the line's left end
VDDQ_VIA_INSET = 0.3


def _via_half():
    """Half the height of a Via1's Metal1 pad."""
    return tech.rule("V1_a") / 2 + tech.rule("V1_c1")


def _well_ties(layout, cell, neighbours, y, part):
    """A well tie at y midway between the Activ of each two neighbours, as (x, tie)."""
    tie = well_tap()
    ties = []
    for left, right in neighbours:
        middle = tech.snap((left.activ.x2 + right.activ.x1) / 2)
        placed = tie.draw(cell, tech.snap(middle - tie.w / 2), y)
        gap = min(placed.activ.x1 - left.activ.x2, right.activ.x1 - placed.activ.x2)
        if gap < tap_spacing(layout) - 1e-9:
            raise ValueError(f"a well tie comes {gap:.3f} um from a {part}'s Activ")
        ties.append((middle, placed))
    return ties


def _left_pin(cell, layer, net, line, x_end, outer):
    """A wire at the height of line from x_end left across the ring, pinned at the cell's edge."""
    wire = draw_box(cell, layer, Box(outer.x1, line.y1, x_end, line.y2))
    label(cell, layer, net, Box(outer.x1, wire.y1, outer.x1 + PIN_LENGTH, wire.y2))


# cascode bank

@dataclass(frozen=True)
class _CascodeRow:
    devices: tuple
    activ: Box
    lower: Box
    vbc: Box
    upper: Box
    source_via_y: float
    notch_top: float


def describe_cascodes(name):
    ports = [("VDD", "supply"), ("VSS", "ground"), ("VBC", "input")]
    ports += [(f"S{unit}", "inout") for unit in range(UNITS)]
    ports += [(f"D{unit}", "inout") for unit in range(UNITS)]
    circuit = Circuit(name, ports)
    device = Mos("pmosHV", *CASCODE)
    circuit.add("MCL", device, d="VDD", g="VBC", s="VDD", b="VDD")
    for unit in range(UNITS):
        circuit.add(f"MC{unit}", device, d=f"D{unit}", g="VBC", s=f"S{unit}", b="VDD")
    circuit.add("MCR", device, d="VDD", g="VBC", s="VDD", b="VDD")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    return circuit


def draw_cascodes(layout, circuit, x=0.0, y=0.0):
    """One row of cascodes with a well tie between every two, gates up to VBC on Metal2 between
    two VDD lines, sources up to the S pins and drains down to the D pins."""
    cell = layout.create_cell(circuit.name)
    row = _place_cascodes(cell, circuit, x, y)
    ties = _cascode_ties(layout, cell, row)
    sources, drains = _wire_cascodes(cell, row)
    for line in (row.lower, row.vbc, row.upper):
        draw_box(cell, "Metal2", line)
    substrate = _cascode_well_and_ring(cell, row, ties)
    _cascode_pins(cell, row, sources, drains, substrate)
    return cell


def _place_cascodes(cell, circuit, x, y):
    device = circuit.instance("MC0").master
    space2 = tech.rule("Mn_e")
    via_half = _via_half()

    # devices, dummies at both ends
    names = ["MCL"] + [f"MC{unit}" for unit in range(UNITS)] + ["MCR"]
    devices = []
    for site, name in enumerate(names):
        mos = device.draw(cell, tech.snap(x + site * UNIT_PITCH), y)
        # gate contact at the source end, away from the drain
        near = mos.gate.x1 + tech.rule("Cnt_a") / 2 + tech.rule("Cnt_d")
        reach = mos.pins["s"].x2 + tech.rule("M1_b") + via_half
        mos.gate_contact(cell, "top", tech.snap_up(max(near, reach)), stretch="y")
        devices.append((name, mos))
    activ = Box.union(mos.activ for _, mos in devices)
    pad_top = max(mos.pins["g"].y2 for _, mos in devices)
    strip_top = max(mos.pins["s"].y2 for _, mos in devices)

    # VBC between two VDD lines, above the gate pads
    lower = Box(activ.x1, tech.snap(pad_top + MARGIN), activ.x2,
                tech.snap(pad_top + MARGIN + LINE_WIDTH))
    vbc = Box(activ.x1, tech.snap(lower.y2 + space2), activ.x2,
              tech.snap(lower.y2 + space2 + LINE_WIDTH))
    upper = Box(activ.x1, tech.snap(vbc.y2 + space2), activ.x2,
                tech.snap(vbc.y2 + space2 + LINE_WIDTH))
    source_via_y = tech.snap(upper.y2 + space2 + via_half)
    if lower.y1 < strip_top:
        raise ValueError("the lower VDD line would cover the drain strips")
    notch_top = tech.snap(activ.y2 + MARGIN)
    return _CascodeRow(tuple(devices), activ, lower, vbc, upper, source_via_y, notch_top)


def _cascode_ties(layout, cell, row):
    """Well ties between every two cascodes, above the well's fingers, up to both VDD lines."""
    neighbours = [(left, right) for (_, left), (_, right) in zip(row.devices, row.devices[1:])]
    tie_y = tech.snap(row.notch_top + tech.rule("NW_e1"))
    ties = _well_ties(layout, cell, neighbours, tie_y, "cascode")
    for middle, placed in ties:
        column = Box(middle - LINE_WIDTH / 2, placed.pins["tie"].y1, middle + LINE_WIDTH / 2,
                     row.upper.y2)
        draw_box(cell, "Metal1", column)
        for line in (row.lower, row.upper):
            via1(cell, middle, tech.snap(line.cy))
    return [placed for _, placed in ties]


def _wire_cascodes(cell, row):
    """Gates up to VBC, sources up to their vias and drains onto theirs. Returns the sources'
    x and the drains' x and top by unit."""
    via_half = _via_half()
    sources, drains = {}, {}
    for name, mos in row.devices:
        pad, source, drain = mos.pins["g"], mos.pins["s"], mos.pins["d"]
        gate_x = tech.snap(pad.cx)
        draw_box(cell, "Metal1", Box(pad.x1, pad.y1, pad.x2, tech.snap(row.vbc.cy + via_half)))
        via1(cell, gate_x, tech.snap(row.vbc.cy))
        if name in ("MCL", "MCR"):
            # dummies: source and drain on VDD
            bottom = Box(source.x1, tech.snap(source.y1 - tech.rule("M1_a")), drain.x2, source.y1)
            draw_box(cell, "Metal1", bottom)
            draw_box(cell, "Metal1", Box(drain.x1, drain.y1, drain.x2, tech.snap(row.lower.cy)))
            via1(cell, tech.snap(drain.cx), tech.snap(row.lower.cy))
            continue
        unit = int(name[2:])
        draw_box(cell, "Metal1", Box(source.x1, source.y1, source.x2, row.source_via_y))
        via1(cell, tech.snap(source.cx), row.source_via_y)
        sources[unit] = tech.snap(source.cx)
        # The drain leaves on Metal2 straight from its strip, to keep Metal1 off the well.
        cut = via1_on_strip(cell, drain.cx, tech.snap(drain.cy))
        drains[unit] = (tech.snap(drain.cx), tech.snap(cut.y2 + tech.rule("Vn_c1")))
    return sources, drains


def _cascode_well_and_ring(cell, row, ties):
    """One n-well on VDD in thick oxide, a band under the lines and ties with a finger down
    round each cascode, inside a p+ ring on VSS."""
    margin = tech.rule("NW_c1")
    activ = row.activ
    band = Box(tech.snap(activ.x1 - margin), row.notch_top, tech.snap(activ.x2 + margin),
               tech.snap(row.source_via_y + _via_half() + MARGIN + RING_CLEARANCE))
    band = Box.union([band] + [t.activ.grown(tech.rule("NW_e1")) for t in ties]).snapped()
    fingers = [Box(tech.snap(mos.activ.x1 - margin), tech.snap(mos.activ.y1 - FINGER_DEPTH),
                   tech.snap(mos.activ.x2 + margin), row.notch_top) for _, mos in row.devices]
    for piece in [band] + fingers:
        draw_box(cell, "NWell", piece)
        draw_box(cell, "ThickGateOx", piece)

    # The ring keeps its clearance at the sides and below only, so that the S pins leave over
    # the well.
    well = Box.union([band] + fingers)
    clear = well.grown(RING_CLEARANCE)
    substrate, _ = draw_ring(cell, Box(clear.x1, clear.y1, clear.x2, well.y2))
    return substrate


def _cascode_pins(cell, row, sources, drains, substrate):
    """S up and D down across the ring on Metal2, VBC and VDD to the left."""
    width = trunk_width()
    outer = substrate.outer
    for unit, x_source in sources.items():
        stub = draw_box(cell, "Metal2", Box(x_source - width / 2, row.source_via_y,
                                            x_source + width / 2, outer.y2))
        label(cell, "Metal2", f"S{unit}", Box(stub.x1, outer.y2 - PIN_LENGTH, stub.x2, outer.y2))
    for unit, (x_drain, y_via) in drains.items():
        stub = draw_box(cell, "Metal2", Box(x_drain - width / 2, outer.y1, x_drain + width / 2, y_via))
        label(cell, "Metal2", f"D{unit}", Box(stub.x1, outer.y1, stub.x2, outer.y1 + PIN_LENGTH))
    for net, line in (("VDD", row.lower), ("VBC", row.vbc), ("VDD", row.upper)):
        _left_pin(cell, "Metal2", net, line, line.x1, outer)
    label(cell, "Metal1", "VSS", substrate.metal[1])


registry.register(
    "dac_cascode_bank", "{0} sg13_hv_pmos cascodes of {1[0]:g} by {1[1]:g} um at a {2:g} um pitch "
    "with a dummy at each end, VBC between VDD lines, in a p+ guard ring".format(
        UNITS, CASCODE, UNIT_PITCH),
    describe_cascodes, draw_cascodes, lambda: "dac_cascode_bank")


# switch bank

@dataclass(frozen=True)
class _SwitchRow:
    pairs: tuple
    activ: Box
    pad_low: float
    vddq: Box
    outp: Box
    outn: Box
    shields: tuple
    gate_via_y: float
    strip_via_y: float


def describe_switches(name):
    ports = [("VDDQ", "supply"), ("VSS", "ground"), ("OUTP", "output"), ("OUTN", "output")]
    ports += [(f"D{unit}", "inout") for unit in range(UNITS)]
    ports += [(f"SP{unit}", "input") for unit in range(UNITS)]
    ports += [(f"SN{unit}", "input") for unit in range(UNITS)]
    circuit = Circuit(name, ports)
    device = Mos("pmosHV", *SWITCH)
    circuit.add("MPL", device, d="VDDQ", g="VDDQ", s="VDDQ", b="VDDQ")
    circuit.add("MNL", device, d="VDDQ", g="VDDQ", s="VDDQ", b="VDDQ")
    for unit in range(UNITS):
        circuit.add(f"MP{unit}", device, d="OUTP", g=f"SP{unit}", s=f"D{unit}", b="VDDQ")
        circuit.add(f"MN{unit}", device, d="OUTN", g=f"SN{unit}", s=f"D{unit}", b="VDDQ")
    circuit.add("MPR", device, d="VDDQ", g="VDDQ", s="VDDQ", b="VDDQ")
    circuit.add("MNR", device, d="VDDQ", g="VDDQ", s="VDDQ", b="VDDQ")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    return circuit


def drain_offset(layout):
    """Where a cascode's drain strip sits in its site, from the site's left edge."""
    footprint = Mos("pmosHV", *CASCODE).footprint(layout)
    return tech.snap(max(footprint["Metal1"], key=lambda b: b.x1).cx)


def draw_switches(layout, circuit, x=0.0, y=0.0):
    """Switch pairs sharing their source diffusion under each cascode's drain, the drains in
    from the top, the OUTP and OUTN trunks below the pairs with a VSS line under each, and the
    gates down past them to the SP and SN pins."""
    cell = layout.create_cell(circuit.name)
    row = _place_switches(layout, cell, circuit, x, y)
    ties = _switch_ties(layout, cell, row)
    gates, drains = _wire_switches(cell, row)
    substrate = _switch_well_and_ring(cell, row, ties)
    _switch_lines(cell, row, substrate)
    _switch_pins(cell, row, gates, drains, substrate)
    return cell


def _place_switches(layout, cell, circuit, x, y):
    device = circuit.instance("MP0").master

    # pairs under the cascode drains
    footprint = device.footprint(layout)
    pitch = column_pitch(layout, device)
    shared = max(footprint["Metal1"], key=lambda b: b.x1).cx
    offset = drain_offset(layout)
    sites = ["L"] + [str(unit) for unit in range(UNITS)] + ["R"]
    pairs = []
    for site, name in enumerate(sites):
        left_x = tech.snap(x + site * UNIT_PITCH + offset - shared)
        positive = device.draw(cell, left_x, y)
        negative = device.draw(cell, tech.snap(left_x + pitch), y)
        for mos in (positive, negative):
            mos.gate_contact(cell, "bottom", stretch="y")
        if abs(positive.pins["d"].cx - negative.pins["s"].cx) > 1e-6:
            raise ValueError("the switch pair's source strips do not coincide")
        pairs.append((name, positive, negative))
    activ = Box.union([p.activ for _, p, _ in pairs] + [n.activ for _, _, n in pairs])
    pad_low = min(mos.pins["g"].y1 for _, p, n in pairs for mos in (p, n))
    strip_top = max(mos.pins["s"].y2 for _, p, n in pairs for mos in (p, n))

    # VDDQ line, and the trunks and VSS lines below
    space1, space2 = tech.rule("M1_b"), tech.rule("Mn_e")
    vddq = Box(activ.x1, tech.snap(strip_top + space1), activ.x2,
               tech.snap(strip_top + space1 + VDDQ_WIDTH))
    levels = []
    tie_low = tech.snap(activ.y1 - tech.rule("NW_e1"))
    top = tech.snap(min(pad_low, tie_low) - TRUNK_CLEARANCE)
    for _ in range(4):
        levels.append(Box(activ.x1, tech.snap(top - LINE_WIDTH), activ.x2, top))
        top = tech.snap(top - LINE_WIDTH - TRUNK_SPACE)
    gate_via_y = tech.snap(levels[3].y1 - space2 - _via_half())
    strip_via_y = tech.snap(activ.y2 - tech.rule("V1_a") / 2 - STRIP_VIA_INSET)
    return _SwitchRow(tuple(pairs), activ, pad_low, vddq, levels[0], levels[2],
                      (levels[1], levels[3]), gate_via_y, strip_via_y)


def _switch_ties(layout, cell, row):
    """Well ties between every two pairs, up to the VDDQ line."""
    neighbours = [(left, right) for (_, _, left), (_, right, _) in zip(row.pairs, row.pairs[1:])]
    ties = _well_ties(layout, cell, neighbours, row.activ.y1, "switch")
    for middle, placed in ties:
        draw_box(cell, "Metal1", Box(middle - LINE_WIDTH / 2, placed.pins["tie"].y1,
                                     middle + LINE_WIDTH / 2, row.vddq.y2))
    draw_box(cell, "Metal1", row.vddq)
    return [placed for _, placed in ties]


def _wire_switches(cell, row):
    """Every pair's gates, outputs and drain. Returns the gates' x by pin and the drains' x
    and bottom by unit."""
    gates, drains = {}, {}
    for name, positive, negative in row.pairs:
        if name in ("L", "R"):
            _tie_dummy_pair(cell, row, positive, negative)
            continue
        unit = int(name)
        for mos, net in ((positive, "SP"), (negative, "SN")):
            gates[f"{net}{unit}"] = _gate_down(cell, mos, row.gate_via_y)
        _outputs_down(cell, row, positive.pins["s"], negative.pins["d"])

        # drain onto the shared strip
        source = positive.pins["d"]
        via1_on_strip(cell, source.cx, row.strip_via_y)
        drains[unit] = (tech.snap(source.cx),
                        tech.snap(row.strip_via_y - tech.rule("V1_a") / 2 - tech.rule("Vn_c1")))
    return gates, drains


def _tie_dummy_pair(cell, row, positive, negative):
    """Every strip of a dummy pair and both its gates on VDDQ, the gates through a bar under
    them."""
    outer_strips = (positive.pins["s"], negative.pins["d"])
    source = positive.pins["d"]
    bar = Box(outer_strips[0].x1, tech.snap(row.pad_low - tech.rule("M1_a")),
              outer_strips[1].x2, row.pad_low)
    draw_box(cell, "Metal1", bar)
    for strip in outer_strips:
        draw_box(cell, "Metal1", Box(strip.x1, bar.y1, strip.x2, row.vddq.y1))
    draw_box(cell, "Metal1", Box(source.x1, source.y1, source.x2, row.vddq.y1))


def _gate_down(cell, mos, gate_via_y):
    """A gate down past the trunks to its via. Returns the via's x."""
    pad = mos.pins["g"]
    thin = tech.rule("M1_a") / 2
    draw_box(cell, "Metal1", Box(tech.snap(pad.cx - thin), tech.snap(gate_via_y - _via_half()),
                                 tech.snap(pad.cx + thin), pad.y2))
    via1(cell, tech.snap(pad.cx), gate_via_y)
    return tech.snap(pad.cx)


def _outputs_down(cell, row, positive_strip, negative_strip):
    """OUTP drops on Metal2 to its trunk on Metal3 just below, which has less fringe than
    Metal2 and crosses the gates two layers up. OUTN steps out on Metal1 at the top of its
    strip, away from its gate and the drain's via, and drops under OUTP, because Metal1 beside
    a gate's column would take its sidewall capacitance all the way down."""
    width = trunk_width()
    narrow = via_width()
    via_half = _via_half()
    outp, outn, strip_via_y = row.outp, row.outn, row.strip_via_y

    # OUTP
    via1_on_strip(cell, positive_strip.cx, strip_via_y)
    size = tech.rule("Vn_a")
    cut = Box(positive_strip.cx - size / 2, outp.cy - size / 2,
              positive_strip.cx + size / 2, outp.cy + size / 2).snapped()
    draw_box(cell, "Via2", cut)
    draw_box(cell, "Metal3", cut.grown(tech.rule("Vn_c"), tech.rule("Vn_c1")))
    draw_box(cell, "Metal2", Box(positive_strip.cx - width / 2,
                                 tech.snap(cut.y1 - tech.rule("Vn_c1")),
                                 positive_strip.cx + width / 2, strip_via_y))

    # OUTN
    step_x = tech.snap(negative_strip.x2 + OUTN_STEP)
    draw_box(cell, "Metal1", Box(negative_strip.x1, tech.snap(negative_strip.y2 - narrow),
                                 tech.snap(step_x + narrow / 2), negative_strip.y2))
    draw_box(cell, "Metal1", Box(tech.snap(step_x - narrow / 2), tech.snap(outn.cy - via_half),
                                 tech.snap(step_x + narrow / 2), negative_strip.y2))
    via1(cell, step_x, tech.snap(outn.cy))


def _switch_well_and_ring(cell, row, ties):
    """An n-well on VDDQ round the pairs and ties, and the p+ ring on VSS round everything."""
    # Each tie's well is drawn apart, so that the well keeps to the pairs' height under the
    # drains.
    margin = tech.rule("NW_c1")
    pieces = [row.activ.grown(margin).snapped()] + [t.activ.grown(tech.rule("NW_e1")).snapped()
                                                    for t in ties]
    for piece in pieces:
        draw_box(cell, "NWell", piece)
        draw_box(cell, "ThickGateOx", piece)
    well = Box.union(pieces)

    # The drains' edge keeps half of NW.b1 from the well, so that it stays NW.b1 from the
    # cascode bank's VDD well where the two meet.
    reach = tech.snap_up(max(tech.rule("NW_b1") / 2 - substrate_space() - band_width(), 0))
    around = Box(well.x1, tech.snap(row.gate_via_y - _via_half() - MARGIN), well.x2,
                 well.y2 + reach)
    substrate, _ = draw_ring(cell, around)
    return substrate


def _switch_lines(cell, row, substrate):
    """VSS lines ended on the ring's sides, and the trunks and VDDQ out to the left across it."""
    outer, inner = substrate.outer, substrate.inner
    for line in row.shields:
        draw_box(cell, "Metal2", Box(outer.x1, line.y1, outer.x2, line.y2))
        for x_via in ((outer.x1 + inner.x1) / 2, (outer.x2 + inner.x2) / 2):
            via1(cell, tech.snap(x_via), tech.snap(line.cy))
    for net, line, layer in (("OUTP", row.outp, "Metal3"), ("OUTN", row.outn, "Metal2")):
        draw_box(cell, layer, line)
        _left_pin(cell, layer, net, line, line.x2, outer)
    vddq = row.vddq
    x_vddq = tech.snap(vddq.x1 + VDDQ_VIA_INSET)
    via1(cell, x_vddq, tech.snap(vddq.cy))
    _left_pin(cell, "Metal2", "VDDQ", vddq, tech.snap(x_vddq + _via_half()), outer)


def _switch_pins(cell, row, gates, drains, substrate):
    """Gates down across the ring to the SP and SN pins, drains up to the D pins."""
    width = trunk_width()
    outer = substrate.outer
    for net, x_gate in gates.items():
        stub = draw_box(cell, "Metal2", Box(x_gate - width / 2, outer.y1, x_gate + width / 2,
                                            row.gate_via_y))
        label(cell, "Metal2", net, Box(stub.x1, outer.y1, stub.x2, outer.y1 + PIN_LENGTH))
    for unit, (x_drain, y_low) in drains.items():
        stub = draw_box(cell, "Metal2", Box(x_drain - width / 2, y_low, x_drain + width / 2, outer.y2))
        label(cell, "Metal2", f"D{unit}", Box(stub.x1, outer.y2 - PIN_LENGTH, stub.x2, outer.y2))
    label(cell, "Metal1", "VSS", substrate.metal[1])


registry.register(
    "dac_switch_bank", "{0} switch pairs of sg13_hv_pmos {1[0]:g} by {1[1]:g} um in an n-well on "
    "VDDQ, the OUTP trunk on Metal3 and OUTN on Metal2 beside VSS lines, in a p+ guard "
    "ring".format(UNITS, SWITCH),
    describe_switches, draw_switches, lambda: "dac_switch_bank")


def cascode_bank():
    return registry.cell("dac_cascode_bank")


def switch_bank():
    return registry.cell("dac_switch_bank")


registry.publish("dac_cascode_bank")
registry.publish("dac_switch_bank")
