"""The cascode bank and the switch bank that sit between the array's S exits and the outputs."""

from cirmap import cells as registry
from cirmap import tech
from cirmap.blocks.dac.segmentation import UNITS
from cirmap.blocks.dac.switch import SWITCH
from cirmap.blocks.dac.unit import CASCODE
from cirmap.circuit import Circuit
from cirmap.devices import GuardRing, Mos
from cirmap.geometry import Box
from cirmap.primitives import capacitor, ring
from cirmap.primitives.array import tap_spacing, well_tap
from cirmap.primitives.wires import label, via1, via1_on_strip
from cirmap.route.draw import trunk_width
from cirmap.shapes import draw_box

# The array's 34 S exits lie along a line of this slope, but come in pairs 1.7 to 3 um apart
# with gaps of 8 to 10 um between, so the units sit on the fitted pitch and the core's channel
# takes the rest (at most about 4.1 um)
UNIT_PITCH = 5.77
LINE_WIDTH = 0.4
# space between the trunks and the VSS lines; sidewall capacitance falls as 1 / space
TRUNK_SPACE = 2.0
# The well reaches this far below the cascodes, so that the gate poly's fringe stays on it, but
# only as fingers round each device, so that the drains' fringe falls on the substrate. Magic
# spreads an edge's fringe over 8 um, and the ring keeps this clearance from the well.
FINGER_DEPTH = 1.0
RING_CLEARANCE = 2.0
# OUTN's drop sits this far beyond its strip, away from the SN gate's column
OUTN_STEP = 0.4
VDDQ_WIDTH = 0.2
TRUNK_CLEARANCE = 0.3


# cascode bank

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
    device = circuit.instance("MC0").master
    tie = well_tap()
    space2 = tech.rule("Mn_e")
    via_half = tech.rule("V1_a") / 2 + tech.rule("V1_c1")

    # devices, dummies at both ends
    names = ["MCL"] + [f"MC{unit}" for unit in range(UNITS)] + ["MCR"]
    drawn = []
    for site, name in enumerate(names):
        mos = device.draw(cell, tech.snap(x + site * UNIT_PITCH), y)
        # the contact sits at the source end of the gate, away from the drain
        near = mos.gate.x1 + tech.rule("Cnt_a") / 2 + tech.rule("Cnt_d")
        reach = mos.pins["s"].x2 + tech.rule("M1_b") + via_half
        mos.gate_contact(cell, "top", tech.snap_up(max(near, reach)), stretch="y")
        drawn.append((name, mos))
    activ = Box.union(mos.activ for _, mos in drawn)
    pad_top = max(mos.pins["g"].y2 for _, mos in drawn)
    strip_top = max(mos.pins["s"].y2 for _, mos in drawn)

    # VBC between two VDD lines, above the gate pads
    lower = Box(activ.x1, tech.snap(pad_top + 0.1), activ.x2, tech.snap(pad_top + 0.1 + LINE_WIDTH))
    vbc = Box(activ.x1, tech.snap(lower.y2 + space2), activ.x2,
              tech.snap(lower.y2 + space2 + LINE_WIDTH))
    upper = Box(activ.x1, tech.snap(vbc.y2 + space2), activ.x2,
                tech.snap(vbc.y2 + space2 + LINE_WIDTH))
    source_via_y = tech.snap(upper.y2 + space2 + via_half)
    if lower.y1 < strip_top:
        raise ValueError("the lower VDD line would cover the drain strips")

    # well ties between every two devices, above the fingers of the well
    ties = []
    notch_top = tech.snap(activ.y2 + 0.1)
    tie_y = tech.snap(notch_top + tech.rule("NW_e1"))
    for (_, left), (_, right) in zip(drawn, drawn[1:]):
        middle = tech.snap((left.activ.x2 + right.activ.x1) / 2)
        placed = tie.draw(cell, tech.snap(middle - tie.w / 2), tie_y)
        gap = min(placed.activ.x1 - left.activ.x2, right.activ.x1 - placed.activ.x2)
        if gap < tap_spacing(layout) - 1e-9:
            raise ValueError(f"a well tie comes {gap:.3f} um from a cascode's Activ")
        column = Box(middle - LINE_WIDTH / 2, placed.pins["tie"].y1, middle + LINE_WIDTH / 2,
                     upper.y2)
        draw_box(cell, "Metal1", column)
        for line in (lower, upper):
            via1(cell, middle, tech.snap(line.cy))
        ties.append(placed)

    # gates up to VBC, sources up to the pins, drains down to the pins
    width = trunk_width()
    sources, drains = {}, {}
    for name, mos in drawn:
        pad, source, drain = mos.pins["g"], mos.pins["s"], mos.pins["d"]
        gate_x = tech.snap(pad.cx)
        draw_box(cell, "Metal1", Box(pad.x1, pad.y1, pad.x2, tech.snap(vbc.cy + via_half)))
        via1(cell, gate_x, tech.snap(vbc.cy))
        if name in ("MCL", "MCR"):
            # a dummy's source and drain meet under its Activ, and its drain rises to the lower
            # VDD line, clear of the gate's own rise
            bottom = Box(source.x1, tech.snap(source.y1 - tech.rule("M1_a")), drain.x2, source.y1)
            draw_box(cell, "Metal1", bottom)
            draw_box(cell, "Metal1", Box(drain.x1, drain.y1, drain.x2, tech.snap(lower.cy)))
            via1(cell, tech.snap(drain.cx), tech.snap(lower.cy))
            continue
        unit = int(name[2:])
        draw_box(cell, "Metal1", Box(source.x1, source.y1, source.x2, source_via_y))
        via1(cell, tech.snap(source.cx), source_via_y)
        sources[unit] = tech.snap(source.cx)
        # the drain leaves on Metal2 straight from its strip, which keeps Metal1 off the well
        cut = via1_on_strip(cell, drain.cx, tech.snap(drain.cy))
        drains[unit] = (tech.snap(drain.cx), tech.snap(cut.y2 + tech.rule("Vn_c1")))

    # VDD lines and VBC, on Metal2
    for line in (lower, vbc, upper):
        draw_box(cell, "Metal2", line)

    # one n-well on VDD in thick oxide: a band under the lines and ties, and a finger down round
    # each cascode. A p+ ring on VSS closes round it.
    margin = tech.rule("NW_c1")
    band = Box(tech.snap(activ.x1 - margin), notch_top, tech.snap(activ.x2 + margin),
               tech.snap(source_via_y + via_half + 0.1 + RING_CLEARANCE))
    band = Box.union([band] + [t.activ.grown(tech.rule("NW_e1")) for t in ties]).snapped()
    fingers = [Box(tech.snap(mos.activ.x1 - margin), tech.snap(mos.activ.y1 - FINGER_DEPTH),
                   tech.snap(mos.activ.x2 + margin), notch_top) for _, mos in drawn]
    for piece in [band] + fingers:
        draw_box(cell, "NWell", piece)
        draw_box(cell, "ThickGateOx", piece)
    # the S pins leave over the well, which reaches up to the ring
    well = Box.union([band] + fingers)
    clear = well.grown(RING_CLEARANCE)
    substrate, _ = ring.draw(cell, Box(clear.x1, clear.y1, clear.x2, well.y2))
    outer = substrate.outer

    # pins cross the ring on Metal2: S up, D down, VBC and VDD to the left
    for unit, x_source in sources.items():
        stub = draw_box(cell, "Metal2", Box(x_source - width / 2, source_via_y, x_source + width / 2,
                                            outer.y2))
        label(cell, "Metal2", f"S{unit}", Box(stub.x1, outer.y2 - 0.5, stub.x2, outer.y2))
    for unit, (x_drain, y_via) in drains.items():
        stub = draw_box(cell, "Metal2", Box(x_drain - width / 2, outer.y1, x_drain + width / 2, y_via))
        label(cell, "Metal2", f"D{unit}", Box(stub.x1, outer.y1, stub.x2, outer.y1 + 0.5))
    for net, line in (("VDD", lower), ("VBC", vbc), ("VDD", upper)):
        wire = draw_box(cell, "Metal2", Box(outer.x1, line.y1, line.x1, line.y2))
        label(cell, "Metal2", net, Box(outer.x1, wire.y1, outer.x1 + 0.5, wire.y2))
    label(cell, "Metal1", "VSS", substrate.metal[1])
    return cell


registry.register(
    "dac_cascode_bank", "34 sg13_hv_pmos cascodes of {0[0]:g} by {0[1]:g} um at a {1:g} um pitch with "
    "a dummy at each end, VBC between VDD lines, in a p+ guard ring".format(CASCODE, UNIT_PITCH),
    describe_cascodes, draw_cascodes, lambda: "dac_cascode_bank")


# switch bank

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
    device = circuit.instance("MP0").master
    tie = well_tap()
    space1, space2 = tech.rule("M1_b"), tech.rule("Mn_e")
    cut_size = tech.rule("V1_a")
    via_half = cut_size / 2 + tech.rule("V1_c1")
    narrow = tech.snap_up(cut_size + 2 * tech.rule("V1_c"))
    width = trunk_width()

    # the pair's shared strip falls on the cascode drain's column
    footprint = device.footprint(layout)
    pitch = capacitor.column_pitch(layout, device)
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

    # VDDQ on Metal1 above the pairs; below them OUTP, then OUTN between VSS lines
    vddq = Box(activ.x1, tech.snap(strip_top + space1), activ.x2,
               tech.snap(strip_top + space1 + VDDQ_WIDTH))
    levels = []
    # OUTP runs clear of the well and its ties, whose well reaches NW.e1 below them
    tie_low = tech.snap(activ.y1 - tech.rule("NW_e1"))
    top = tech.snap(min(pad_low, tie_low) - TRUNK_CLEARANCE)
    for _ in range(4):
        levels.append(Box(activ.x1, tech.snap(top - LINE_WIDTH), activ.x2, top))
        top = tech.snap(top - LINE_WIDTH - TRUNK_SPACE)
    outp, outn = levels[0], levels[2]
    shields = (levels[1], levels[3])
    gate_via_y = tech.snap(levels[3].y1 - space2 - via_half)
    # vias on the strips sit high, clear of the gate pads' corners
    strip_via_y = tech.snap(activ.y2 - cut_size / 2 - 0.005)

    # well ties between every two pairs, up to the VDDQ line
    ties = []
    for (_, _, left), (_, right, _) in zip(pairs, pairs[1:]):
        middle = tech.snap((left.activ.x2 + right.activ.x1) / 2)
        placed = tie.draw(cell, tech.snap(middle - tie.w / 2), activ.y1)
        gap = min(placed.activ.x1 - left.activ.x2, right.activ.x1 - placed.activ.x2)
        if gap < tap_spacing(layout) - 1e-9:
            raise ValueError(f"a well tie comes {gap:.3f} um from a switch's Activ")
        draw_box(cell, "Metal1", Box(middle - LINE_WIDTH / 2, placed.pins["tie"].y1,
                                     middle + LINE_WIDTH / 2, vddq.y2))
        ties.append(placed)
    draw_box(cell, "Metal1", vddq)

    # wiring of each pair
    gates, drains = {}, {}
    for name, positive, negative in pairs:
        outer_strips = (positive.pins["s"], negative.pins["d"])
        source = positive.pins["d"]
        if name in ("L", "R"):
            # dummies: every strip and both gates on VDDQ, the gates through a bar under them
            bar = Box(outer_strips[0].x1, tech.snap(pad_low - tech.rule("M1_a")),
                      outer_strips[1].x2, pad_low)
            draw_box(cell, "Metal1", bar)
            for strip in outer_strips:
                draw_box(cell, "Metal1", Box(strip.x1, bar.y1, strip.x2, vddq.y1))
            draw_box(cell, "Metal1", Box(source.x1, source.y1, source.x2, vddq.y1))
            continue
        unit = int(name)

        # gates down past the trunks to their pins
        for mos, net in ((positive, "SP"), (negative, "SN")):
            pad = mos.pins["g"]
            thin = tech.rule("M1_a") / 2
            draw_box(cell, "Metal1", Box(tech.snap(pad.cx - thin), tech.snap(gate_via_y - via_half),
                                         tech.snap(pad.cx + thin), pad.y2))
            via1(cell, tech.snap(pad.cx), gate_via_y)
            gates[f"{net}{unit}"] = tech.snap(pad.cx)

        # OUTP drops on Metal2 to its trunk on Metal3 just below, which has less fringe than
        # Metal2 and crosses the gates two layers up. OUTN steps out on Metal1 at the top of
        # its strip, away from its gate and the drain's via, and drops under OUTP, because
        # Metal1 beside a gate's column would take its sidewall capacitance all the way down.
        positive_strip, negative_strip = outer_strips
        via1_on_strip(cell, positive_strip.cx, strip_via_y)
        cut = Box(positive_strip.cx - cut_size / 2, outp.cy - cut_size / 2,
                  positive_strip.cx + cut_size / 2, outp.cy + cut_size / 2).snapped()
        draw_box(cell, "Via2", cut)
        draw_box(cell, "Metal3", cut.grown(tech.rule("Vn_c"), tech.rule("Vn_c1")))
        draw_box(cell, "Metal2", Box(positive_strip.cx - width / 2,
                                     tech.snap(cut.y1 - tech.rule("Vn_c1")),
                                     positive_strip.cx + width / 2, strip_via_y))
        step_x = tech.snap(negative_strip.x2 + OUTN_STEP)
        draw_box(cell, "Metal1", Box(negative_strip.x1, tech.snap(negative_strip.y2 - narrow),
                                     tech.snap(step_x + narrow / 2), negative_strip.y2))
        draw_box(cell, "Metal1", Box(tech.snap(step_x - narrow / 2), tech.snap(outn.cy - via_half),
                                     tech.snap(step_x + narrow / 2), negative_strip.y2))
        via1(cell, step_x, tech.snap(outn.cy))

        # the drain comes in on Metal2 straight onto the shared strip
        via1_on_strip(cell, source.cx, strip_via_y)
        drains[unit] = (tech.snap(source.cx), tech.snap(strip_via_y - cut_size / 2 - tech.rule("Vn_c1")))

    # n-well on VDDQ round the pairs and ties, and the p+ ring on VSS round everything
    margin = tech.rule("NW_c1")
    # each tie's well drawn apart, so that the well keeps to the pairs' height under the drains
    pieces = [activ.grown(margin).snapped()] + [t.activ.grown(tech.rule("NW_e1")).snapped()
                                                for t in ties]
    for piece in pieces:
        draw_box(cell, "NWell", piece)
        draw_box(cell, "ThickGateOx", piece)
    well = Box.union(pieces)
    # the drains' edge keeps half of NW.b1 from the well, so that it stays NW.b1 from the
    # cascode bank's VDD well where the two meet
    reach = tech.snap_up(max(tech.rule("NW_b1") / 2 - ring.substrate_space() - ring.band_width(), 0))
    around = Box(well.x1, tech.snap(gate_via_y - via_half - 0.1), well.x2, well.y2 + reach)
    substrate, _ = ring.draw(cell, around)
    outer, inner = substrate.outer, substrate.inner

    # VSS lines end on the ring's sides; the trunks and VDDQ leave to the left across it
    for line in shields:
        draw_box(cell, "Metal2", Box(outer.x1, line.y1, outer.x2, line.y2))
        for x_via in ((outer.x1 + inner.x1) / 2, (outer.x2 + inner.x2) / 2):
            via1(cell, tech.snap(x_via), tech.snap(line.cy))
    for net, line, layer in (("OUTP", outp, "Metal3"), ("OUTN", outn, "Metal2")):
        draw_box(cell, layer, line)
        wire = draw_box(cell, layer, Box(outer.x1, line.y1, line.x2, line.y2))
        label(cell, layer, net, Box(outer.x1, wire.y1, outer.x1 + 0.5, wire.y2))
    x_vddq = tech.snap(vddq.x1 + 0.3)
    via1(cell, x_vddq, tech.snap(vddq.cy))
    wire = draw_box(cell, "Metal2", Box(outer.x1, vddq.y1, tech.snap(x_vddq + via_half), vddq.y2))
    label(cell, "Metal2", "VDDQ", Box(outer.x1, wire.y1, outer.x1 + 0.5, wire.y2))

    # pins: gates down across the ring, drains up
    for net, x_gate in gates.items():
        stub = draw_box(cell, "Metal2", Box(x_gate - width / 2, outer.y1, x_gate + width / 2,
                                            gate_via_y))
        label(cell, "Metal2", net, Box(stub.x1, outer.y1, stub.x2, outer.y1 + 0.5))
    for unit, (x_drain, y_low) in drains.items():
        stub = draw_box(cell, "Metal2", Box(x_drain - width / 2, y_low, x_drain + width / 2, outer.y2))
        label(cell, "Metal2", f"D{unit}", Box(stub.x1, outer.y2 - 0.5, stub.x2, outer.y2))
    label(cell, "Metal1", "VSS", substrate.metal[1])
    return cell


registry.register(
    "dac_switch_bank", "34 switch pairs of sg13_hv_pmos {0[0]:g} by {0[1]:g} um in an n-well on "
    "VDDQ, the OUTP trunk on Metal3 and OUTN on Metal2 beside VSS lines, in a p+ guard "
    "ring".format(SWITCH),
    describe_switches, draw_switches, lambda: "dac_switch_bank")


def cascode_bank():
    return registry.cell("dac_cascode_bank")


def switch_bank():
    return registry.cell("dac_switch_bank")


registry.publish("dac_cascode_bank")
registry.publish("dac_switch_bank")
