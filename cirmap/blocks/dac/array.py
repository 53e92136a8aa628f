"""The DAC's current-source array: LSB tiles in common-centroid order, routed to the S nets."""

from functools import lru_cache

from cirmap import cells as registry
from cirmap import tech
from cirmap.blocks.dac import tile as lsb
from cirmap.blocks.dac.segmentation import UNIT_CELLS
from cirmap.blocks.dac.unit import LSB_CELL
from cirmap.circuit import Circuit, Sites
from cirmap.devices import GuardRing, Mos
from cirmap.geometry import Box
from cirmap.primitives import array as grid
from cirmap.primitives import ring
from cirmap.primitives.wires import label, via1
from cirmap.shapes import draw_box

CORE = (16, 16)

# abutment pitch of the 0.6 by 10 um tile; draw() refuses a tile that differs
TILE_PITCH = (10.89, 1.33)
SPINE_WIDTH = 0.38
SHIELD_WIDTH = 0.4


def unit_net(unit):
    return f"S{unit}"


@lru_cache(maxsize=None)
def placement():
    from cirmap.place import centroid

    return centroid.place(UNIT_CELLS, CORE[0], CORE[1], pitch=TILE_PITCH, spares=1)


def switching_order():
    """Thermometer units in the order that the decoder turns them on."""
    return tuple(placement().order)


def nets_of(columns, rows, unit_at):
    """Drain net of every core site: a unit's S net, or VDD for a spare."""
    nets = {}
    for column in range(columns):
        for row in range(rows):
            unit = unit_at(column, row)
            nets[(column, row)] = "VDD" if unit is None else unit_net(unit)
    return nets


def _describe(name, ports, nets, columns, rows, guard_ring):
    circuit = Circuit(name, ports, sites=Sites(columns, rows, nets))
    cell = Mos("pmosHV", *LSB_CELL)
    for (column, row), net in sorted(nets.items(), key=lambda item: (item[0][1], item[0][0])):
        circuit.add(f"M{column}_{row}", cell, d=net, g="VBP", s="VDD", b="VDD")

    # dummy ring, one site around the core, sites counted from the ring's corner
    for row in range(rows + 2):
        for column in range(columns + 2):
            if column in (0, columns + 1) or row in (0, rows + 1):
                circuit.add(f"MD{column}_{row}", cell, d="VDD", g="VDD", s="VDD", b="VDD")
    if guard_ring:
        circuit.add("G1", GuardRing("substrate"), tie="VSS")
    return circuit


def lsb_tiles(layout):
    geometry, tiles = lsb.draw_tiles(layout, *LSB_CELL)
    pitch = (geometry.box.width, geometry.box.height)
    if pitch != TILE_PITCH:
        raise ValueError(f"the LSB tile abuts at {pitch} um, not the placer's {TILE_PITCH}")
    return geometry, tiles


def drain_tracks(cell, array, geometry, tile, nets, bottom):
    """Jog every core drain to a Metal1 track over its column's gates, down to y = bottom.

    Returns the tracks as (x, net) in column order.
    """
    columns = array.columns - 2
    width = lsb.via_width()
    end = tech.rule("Vn_c1")
    tracks = []
    for column in range(columns):
        # one track for each net in the column, the net of the highest tile first
        rows = sorted((r for (c, r) in nets if c == column and nets[(c, r)] != "VDD"),
                      reverse=True)
        order = []
        for row in rows:
            if nets[(column, row)] not in order:
                order.append(nets[(column, row)])
        if len(order) > len(geometry.slots):
            raise ValueError(f"column {column} needs {len(order)} drain tracks and has "
                             f"{len(geometry.slots)}")
        origin = array.tile_origin(tile, column + 1, 0)
        for slot, net in zip(geometry.slots, order):
            x = tech.snap(origin[0] + slot)
            top = None
            for row in rows:
                if nets[(column, row)] != net:
                    continue
                jog = array.placed(tile, Box(0, geometry.jog[0], 0, geometry.jog[1]),
                                   column + 1, row + 1)
                drain = array.placed(tile, geometry.drain_via, column + 1, row + 1)
                via = lsb.via_cut(x, jog.cy)
                draw_box(cell, "Via1", via)
                draw_box(cell, "Metal2", Box(via.x1 - end, jog.y1, drain.x2 + end, jog.y2))
                top = max(top or via.y2, via.y2)
            reach = tech.snap(top + tech.rule("V1_c1"))
            draw_box(cell, "Metal1", Box(x - width / 2, bottom, x + width / 2, reach))
            tracks.append((x, net))
    return tracks


def vbp_spine(cell, array, geometry, tile, bottom):
    """VBP bands of every row joined on Metal2 left of the array, and run down to y = bottom."""
    bounds = array.bounds
    space = tech.rule("Mn_b")
    right = tech.snap(bounds.x1 + _spine_inset(geometry) - space)
    spine = draw_box(cell, "Metal2", Box(right - SPINE_WIDTH, bottom, right, bounds.y2))
    for row in range(array.rows):
        band = array.placed(tile, Box(0, geometry.vbp[0], 0, geometry.vbp[1]), 0, row)
        draw_box(cell, "Metal2", Box(spine.x1, band.y1, bounds.x1, band.y2))
    return spine


def _spine_inset(geometry):
    """Where the dummy tiles' drain jogs start, inside the array's left edge."""
    return lsb.via_cut(geometry.strip.cx, 0).x1 - tech.rule("Vn_c1") - geometry.box.x1


def describe(name):
    nets = nets_of(CORE[0], CORE[1], placement().unit_at)
    return _describe(name, _array_ports(), nets, CORE[0], CORE[1], guard_ring=True)


def draw(layout, circuit, x=0.0, y=0.0):
    """Tiles, dummy ring and taps; drain tracks into a channel under the array that merges them
    into the S nets; a VBP spine on the left; all inside one n-well and a p+ ring on VSS."""
    from cirmap.route import channel
    from cirmap.route.draw import branch_pitch, draw_channel, track_pitch, trunk_width

    cell = layout.create_cell(circuit.name)
    geometry, tiles = lsb_tiles(layout)
    sites = circuit.sites
    spares = {site for site, net in sites.nets.items() if net == "VDD"}
    array = grid.draw(cell, tiles["active"], tiles["dummy"], sites.columns, sites.rows, x, y,
                      tile_at=lambda c, r: tiles["spare"] if (c, r) in spares else None)
    top_y = array.bounds.y1
    tracks = drain_tracks(cell, array, geometry, tiles["active"], sites.nets, top_y)

    # channel: the tracks come in from the top, the S nets leave at the bottom
    units = [net for net in circuit.ports if net.startswith("S")]
    keep_out = [t.pins["tie"] for t in array.taps if t.activ.y2 < top_y]
    exits = _exit_columns([x_track for x_track, _ in tracks], keep_out, len(units),
                          array.bounds, branch_pitch())
    columns = sorted([(x_track, net, None) for x_track, net in tracks]
                     + [(x_exit, None, net) for x_exit, net in zip(exits, units)])
    routed = channel.route([c[1] for c in columns], [c[2] for c in columns])
    via, end = tech.rule("V1_a"), tech.rule("V1_c1")
    bottom_y = tech.snap(top_y - 2 * tech.rule("Mn_b") - trunk_width()
                         - (max(routed.tracks, 1) - 1) * track_pitch())
    # a Metal2 VDD shield under the lowest trunk, then the exits' Via1 below it
    # a wide line keeps Mn.e, not Mn.b, from its neighbour
    shield_top = tech.snap(bottom_y - (tech.rule("Mn_e") - tech.rule("Mn_b")))
    shield_y = tech.snap(shield_top - SHIELD_WIDTH)
    pins_y = tech.snap(shield_y - tech.rule("Mn_e") - via - 2 * end - tech.rule("Vn_c1"))
    drawn = draw_channel(cell, routed, [c[0] for c in columns], top_y, pins_bottom_y=pins_y)
    if abs(drawn["bottom_y"] - bottom_y) > 1e-6:
        raise ValueError(f"the channel ends at {drawn['bottom_y']}, not at {bottom_y}")

    # VDD shields on Metal1 below the channel and beside the array, joined to the top bus, so
    # that the S trunks and the VBP spine face VDD rather than the ring
    width = trunk_width()
    space, shield = tech.rule("M1_b"), SHIELD_WIDTH
    bounds, bus = array.bounds, array.bus
    bottom = Box(bounds.x1, pins_y - space - shield, bounds.x2, pins_y - space).snapped()
    # the spine's own shield runs on Metal2 outside it, over a Metal1 shield wide enough to take
    # its vias
    space2 = tech.rule("Mn_e")
    spine_right = tech.snap(bounds.x1 + _spine_inset(geometry) - tech.rule("Mn_b"))
    outside = Box(spine_right - SPINE_WIDTH - space2 - shield, bottom.y1,
                  spine_right - SPINE_WIDTH - space2, bus.y2).snapped()
    left_tap = min(t.pins["tie"].x1 for t in array.taps)
    left = Box(min(left_tap - space - shield, outside.x1), bottom.y1, left_tap - space,
               bus.y2).snapped()
    drain = max(array.placed(tiles["dummy"], geometry.drain_pad, array.columns - 1, 0).x2,
                bounds.x2 - tech.rule("Act_b") / 2)
    right = Box(drain + space, bottom.y1, drain + space + shield, bus.y2).snapped()
    for box in (Box(left.x1, bottom.y1, right.x2, bottom.y2), left, right,
                Box(left.x1, bus.y1, bus.x1, bus.y2), Box(bus.x2, bus.y1, right.x2, bus.y2)):
        draw_box(cell, "Metal1", box)
    draw_box(cell, "Metal2", Box(spine_right + space2, shield_y, right.x2, shield_top))
    via1(cell, right.cx, (shield_y + shield_top) / 2)
    draw_box(cell, "Metal2", outside)
    for y_via in (bus.cy, bottom.cy):
        via1(cell, outside.cx, y_via)

    # one n-well over array, channel, spine and shields, so that S and VBP run over VDD's well;
    # the ring closes around it, and the spine and the exits cross the ring on Metal2
    margin = tech.rule("NW_e")
    well = Box(min(array.well.x1, left.x1 - margin), bottom.y1 - margin,
               max(array.well.x2, right.x2 + margin), array.well.y2).snapped()
    draw_box(cell, "NWell", well)
    draw_box(cell, "ThickGateOx", well)
    substrate, _ = ring.draw(cell, well)
    edge = substrate.outer.y1
    spine = vbp_spine(cell, array, geometry, tiles["active"], edge)

    # S exits: Via1 at the branch end, Metal2 down across the ring
    for x_exit, net in zip(exits, units):
        cut = lsb.via_cut(x_exit, pins_y + end + via / 2)
        draw_box(cell, "Via1", cut)
        stub = Box(x_exit - width / 2, edge, x_exit + width / 2, cut.y2 + tech.rule("Vn_c1"))
        draw_box(cell, "Metal2", stub)
        label(cell, "Metal2", net, Box(stub.x1, edge, stub.x2, edge + 0.5))

    label(cell, "Metal2", "VBP", Box(spine.x1, edge, spine.x2, edge + 0.5))
    label(cell, "Metal1", "VDD", array.bus)
    label(cell, "Metal1", "VSS", substrate.metal[1])
    return cell


def _exit_columns(taken, keep_out, count, bounds, pitch):
    """Columns for the exits, spread evenly along the array, pitch from every other column and
    clear of the bottom taps' Metal1."""
    clearance = tech.rule("M1_b") + tech.snap_up(tech.rule("V1_a") + 2 * tech.rule("V1_c")) / 2
    used = list(taken)
    step = tech.rule("grid") * 10
    chosen = []
    for index in range(count):
        target = bounds.x1 + (index + 0.5) * bounds.width / count
        for offset in range(0, int(bounds.width / step)):
            found = None
            for candidate in (target + offset * step, target - offset * step):
                candidate = tech.snap(candidate)
                if not (bounds.x1 + pitch <= candidate <= bounds.x2 - pitch):
                    continue
                if any(abs(candidate - other) < pitch - 1e-9 for other in used):
                    continue
                if any(box.x1 - clearance < candidate < box.x2 + clearance for box in keep_out):
                    continue
                found = candidate
                break
            if found is not None:
                break
        else:
            raise ValueError(f"no free column for exit {index}")
        used.append(found)
        chosen.append(found)
    if chosen != sorted(chosen):
        raise ValueError("the exits came out of order; the array has too few free columns")
    return chosen


def _array_ports():
    return [("VDD", "supply"), ("VSS", "ground"), ("VBP", "input")] + \
        [(unit_net(unit), "inout") for unit in range(len(UNIT_CELLS))]


# small array of the primitives, signed off alone

def small_name(columns, rows):
    from cirmap.geometry import require_count

    # the registry names a cell before it describes it, so the counts are checked here
    require_count("lsb_array columns", columns, 1)
    require_count("lsb_array rows", rows, 1)
    return f"lsb_array_c{columns}r{rows}"


def _small_nets(columns, rows):
    return {(c, r): f"D{c}_{r}" for c in range(columns) for r in range(rows)}


def describe_small(name, columns, rows):
    nets = _small_nets(columns, rows)
    ports = [("VDD", "supply"), ("VBP", "input")] + [(net, "output") for net in nets.values()]
    return _describe(name, ports, nets, columns, rows, guard_ring=False)


def draw_small(layout, circuit, x=0.0, y=0.0):
    """Every core drain on its own track, pinned below the bottom taps."""
    cell = layout.create_cell(circuit.name)
    sites = circuit.sites
    geometry, tiles = lsb_tiles(layout)
    array = grid.draw(cell, tiles["active"], tiles["dummy"], sites.columns, sites.rows, x, y)
    bottom = tech.snap(min(t.activ.y1 for t in array.taps) - 1.0)
    tracks = drain_tracks(cell, array, geometry, tiles["active"], sites.nets, bottom)
    spine = vbp_spine(cell, array, geometry, tiles["active"], bottom)

    width = lsb.via_width()
    label(cell, "Metal1", "VDD", array.bus)
    label(cell, "Metal2", "VBP", Box(spine.x1, bottom, spine.x2, bottom + 0.5))
    for x_track, net in tracks:
        label(cell, "Metal1", net, Box(x_track - width / 2, bottom, x_track + width / 2, bottom + 0.5))
    return cell


registry.register(
    "dac_array", "16 x 16 LSB cells of 0.6 by 10 um in common-centroid order with a dummy ring, "
    "routed to 34 S nets, in a p+ guard ring", describe, draw, lambda: "dac_array")

registry.register(
    "lsb_array", "{columns} x {rows} LSB tiles inside a ring of dummies, each drain pinned",
    describe_small, draw_small, small_name, columns=2, rows=2)
registry.publish("lsb_array")
registry.publish("dac_array")


def print_placement():
    """The site map and switching order, for a designer to look at."""
    from cirmap.place.centroid import site_map, worst_inl

    placed = placement()
    print(site_map(placed))
    print("order", " ".join(str(unit) for unit in placed.order))
    print(f"worst INL under unit quadratic gradients {worst_inl(placed, placed.order):.4f} LSB")
