"""The DAC's current-source array: LSB tiles in common-centroid order, routed to the S nets."""

from dataclasses import dataclass
from functools import lru_cache

from cirmap import cells as registry
from cirmap import tech
from cirmap.blocks.dac.segmentation import UNIT_CELLS
from cirmap.blocks.dac.tile import (PIN_LENGTH, SPINE_WIDTH, TILE_PITCH, LsbGeometry,
                                    draw_lsb_array, drain_tracks, spine_right, vbp_spine, via_cut,
                                    via_width)
from cirmap.blocks.dac.unit import LSB_CELL
from cirmap.circuit import Circuit, Sites
from cirmap.devices import GuardRing, Mos
from cirmap.geometry import Box
from cirmap.primitives.array import Array
from cirmap.primitives.ring import draw as draw_ring
from cirmap.primitives.wires import label, via1
from cirmap.route.channel import route
from cirmap.route.draw import branch_pitch, draw_channel, track_pitch, trunk_width
from cirmap.shapes import draw_box

CORE = (16, 16)
SHIELD_WIDTH = 0.4
# the small array's pins end this far under its bottom taps
SMALL_PIN_DROP = 1.0


def unit_net(unit):
    return f"S{unit}"


@lru_cache(maxsize=None)
def placement():
    from cirmap.place.centroid import place

    return place(UNIT_CELLS, CORE[0], CORE[1], pitch=TILE_PITCH, spares=1)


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


def describe(name):
    nets = nets_of(CORE[0], CORE[1], placement().unit_at)
    return _describe(name, _array_ports(), nets, CORE[0], CORE[1], guard_ring=True)


@dataclass(frozen=True)
class _Placed:
    geometry: LsbGeometry
    tiles: dict
    array: Array
    tracks: tuple


def draw(layout, circuit, x=0.0, y=0.0):
    """Tiles, dummy ring and taps; drain tracks into a channel under the array that merges them
    into the S nets; a VBP spine on the left; all inside one n-well and a p+ ring on VSS."""
    cell = layout.create_cell(circuit.name)
    geometry, tiles, array = draw_lsb_array(layout, cell, circuit.sites, x, y)
    tracks = drain_tracks(cell, array, geometry, tiles["active"], circuit.sites.nets,
                          array.bounds.y1)
    placed = _Placed(geometry, tiles, array, tuple(tracks))

    units = [net for net in circuit.ports if net.startswith("S")]
    exits, pins_y, shield_y, shield_top = _channel(cell, placed, units)
    left, right, bottom = _shields(cell, placed, pins_y, shield_y, shield_top)
    substrate = _well_and_ring(cell, array, left, right, bottom)
    _pins(cell, placed, zip(exits, units), pins_y, substrate)
    return cell


def _channel(cell, placed, units):
    """The channel under the array that takes the drain tracks in at the top and gives the S
    nets out at the bottom. Returns the exits' columns, the y of their pins and the Metal2
    shield's bottom and top."""
    array = placed.array
    top_y = array.bounds.y1
    keep_out = [t.pins["tie"] for t in array.taps if t.activ.y2 < top_y]
    exits = _exit_columns([x_track for x_track, _ in placed.tracks], keep_out, len(units),
                          array.bounds, branch_pitch())
    columns = sorted([(x_track, net, None) for x_track, net in placed.tracks]
                     + [(x_exit, None, net) for x_exit, net in zip(exits, units)])
    routed = route([c[1] for c in columns], [c[2] for c in columns])
    via, end = tech.rule("V1_a"), tech.rule("V1_c1")
    bottom_y = tech.snap(top_y - 2 * tech.rule("Mn_b") - trunk_width()
                         - (max(routed.tracks, 1) - 1) * track_pitch())

    # The VDD shield under the lowest trunk is a wide line, so it keeps Mn.e, not Mn.b, from it.
    shield_top = tech.snap(bottom_y - (tech.rule("Mn_e") - tech.rule("Mn_b")))
    shield_y = tech.snap(shield_top - SHIELD_WIDTH)
    pins_y = tech.snap(shield_y - tech.rule("Mn_e") - via - 2 * end - tech.rule("Vn_c1"))
    drawn = draw_channel(cell, routed, [c[0] for c in columns], top_y, pins_bottom_y=pins_y)
    if abs(drawn["bottom_y"] - bottom_y) > 1e-6:
        raise ValueError(f"the channel ends at {drawn['bottom_y']}, not at {bottom_y}")
    return exits, pins_y, shield_y, shield_top


def _shields(cell, placed, pins_y, shield_y, shield_top):
    """VDD shields on Metal1 below the channel and beside the array, joined to the top bus, so
    that the S trunks and the VBP spine face VDD rather than the ring. Returns the left, right
    and bottom shields."""
    array, geometry = placed.array, placed.geometry
    space, shield = tech.rule("M1_b"), SHIELD_WIDTH
    bounds, bus = array.bounds, array.bus
    bottom = Box(bounds.x1, pins_y - space - shield, bounds.x2, pins_y - space).snapped()

    # spine shield on Metal2, over a Metal1 shield
    space2 = tech.rule("Mn_e")
    spine_edge = spine_right(bounds, geometry)
    outside = Box(spine_edge - SPINE_WIDTH - space2 - shield, bottom.y1,
                  spine_edge - SPINE_WIDTH - space2, bus.y2).snapped()
    left_tap = min(t.pins["tie"].x1 for t in array.taps)
    left = Box(min(left_tap - space - shield, outside.x1), bottom.y1, left_tap - space,
               bus.y2).snapped()
    drain = max(array.placed(placed.tiles["dummy"], geometry.drain_pad, array.columns - 1, 0).x2,
                bounds.x2 - tech.rule("Act_b") / 2)
    right = Box(drain + space, bottom.y1, drain + space + shield, bus.y2).snapped()
    for box in (Box(left.x1, bottom.y1, right.x2, bottom.y2), left, right,
                Box(left.x1, bus.y1, bus.x1, bus.y2), Box(bus.x2, bus.y1, right.x2, bus.y2)):
        draw_box(cell, "Metal1", box)
    draw_box(cell, "Metal2", Box(spine_edge + space2, shield_y, right.x2, shield_top))
    via1(cell, right.cx, (shield_y + shield_top) / 2)
    draw_box(cell, "Metal2", outside)
    for y_via in (bus.cy, bottom.cy):
        via1(cell, outside.cx, y_via)
    return left, right, bottom


def _well_and_ring(cell, array, left, right, bottom):
    """One n-well over array, channel, spine and shields, so that S and VBP run over VDD's
    well, and the p+ ring round it."""
    margin = tech.rule("NW_e")
    well = Box(min(array.well.x1, left.x1 - margin), bottom.y1 - margin,
               max(array.well.x2, right.x2 + margin), array.well.y2).snapped()
    draw_box(cell, "NWell", well)
    draw_box(cell, "ThickGateOx", well)
    substrate, _ = draw_ring(cell, well)
    return substrate


def _pins(cell, placed, exits, pins_y, substrate):
    """The VBP spine and the S exits down across the ring on Metal2, and the labels."""
    edge = substrate.outer.y1
    spine = vbp_spine(cell, placed.array, placed.geometry, placed.tiles["active"], edge)

    # S exits
    width = trunk_width()
    via, end = tech.rule("V1_a"), tech.rule("V1_c1")
    for x_exit, net in exits:
        cut = via_cut(x_exit, pins_y + end + via / 2)
        draw_box(cell, "Via1", cut)
        stub = Box(x_exit - width / 2, edge, x_exit + width / 2, cut.y2 + tech.rule("Vn_c1"))
        draw_box(cell, "Metal2", stub)
        label(cell, "Metal2", net, Box(stub.x1, edge, stub.x2, edge + PIN_LENGTH))

    label(cell, "Metal2", "VBP", Box(spine.x1, edge, spine.x2, edge + PIN_LENGTH))
    label(cell, "Metal1", "VDD", placed.array.bus)
    label(cell, "Metal1", "VSS", substrate.metal[1])


def _exit_columns(taken, keep_out, count, bounds, pitch):
    """Columns for the exits, spread evenly along the array, pitch from every other column and
    clear of the bottom taps' Metal1."""
    clearance = tech.rule("M1_b") + via_width() / 2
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
    geometry, tiles, array = draw_lsb_array(layout, cell, circuit.sites, x, y)
    bottom = tech.snap(min(t.activ.y1 for t in array.taps) - SMALL_PIN_DROP)
    tracks = drain_tracks(cell, array, geometry, tiles["active"], circuit.sites.nets, bottom)
    spine = vbp_spine(cell, array, geometry, tiles["active"], bottom)

    # pins
    width = via_width()
    label(cell, "Metal1", "VDD", array.bus)
    label(cell, "Metal2", "VBP", Box(spine.x1, bottom, spine.x2, bottom + PIN_LENGTH))
    for x_track, net in tracks:
        label(cell, "Metal1", net, Box(x_track - width / 2, bottom, x_track + width / 2,
                                       bottom + PIN_LENGTH))
    return cell


registry.register(
    "dac_array", "{0[0]} x {0[1]} LSB cells of {1[0]:g} by {1[1]:g} um in common-centroid order "
    "with a dummy ring, routed to {2} S nets, in a p+ guard ring".format(
        CORE, LSB_CELL, len(UNIT_CELLS)),
    describe, draw, lambda: "dac_array")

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
