"""The bare LSB tile that the array and the mirror repeat, and the wiring that meets it."""

from dataclasses import dataclass

from cirmap import tech
from cirmap.blocks.dac.unit import LSB_CELL
from cirmap.devices import Mos
from cirmap.geometry import Box
from cirmap.primitives.array import Tile, draw as draw_tile_array
from cirmap.route.draw import branch_pitch
from cirmap.shapes import draw_box

# abutment pitch of the LSB tile, which the placer takes before any tile is drawn
TILE_PITCH = (10.89, 1.33)
SPINE_WIDTH = 0.38
# length of a port's pin shape along its wire, from the cell's edge
PIN_LENGTH = 0.5


@dataclass(frozen=True)
class LsbGeometry:
    """Where the array's wiring meets the LSB tile, in the tile's own um.

    The drain is reached through its Via1 by a Metal2 jog at jog height, and VBP runs on
    Metal2 in the band vbp across the tile. Drain tracks run on Metal1 over the gate, at the
    centres in slots.
    """

    box: Box
    activ: Box
    strip: Box
    gate_pad: Box
    drain_pad: Box
    drain_via: Box
    jog: tuple
    vbp: tuple
    slots: tuple


def via_cut(x, y):
    size = tech.rule("V1_a")
    return Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2).snapped()


def via_width():
    """Metal1 width that takes a Via1 with its side enclosure."""
    return tech.snap_up(tech.rule("V1_a") + 2 * tech.rule("V1_c"))


_drawn = {}


def draw_tiles(layout, w, l):
    """The active, dummy and spare tiles for an LSB cell of w by l um, drawn once a layout.

    Returns (geometry, {"active": Tile, "dummy": Tile, "spare": Tile}). The spare keeps its
    gate on VBP and has its drain on VDD, so it draws no current and loads VBP like the others.
    """
    key = (id(layout), w, l)
    if key not in _drawn:
        device = Mos("pmosHV", w, l)
        tiles = {}
        for kind in ("active", "dummy", "spare"):
            cell = layout.create_cell(f"dac_lsb_{kind}_w{_word(w)}l{_word(l)}")
            geometry = _draw_tile(cell, device, kind)
            tiles[kind] = Tile(cell, geometry.box, geometry.activ, geometry.strip)
        _drawn[key] = (layout, geometry, tiles)
    return _drawn[key][1:]


def _word(value):
    return f"{value:g}".replace(".", "p")


def _draw_tile(cell, device, kind):
    width = via_width()
    mos = device.draw(cell, 0.0, 0.0)
    activ, gate = mos.activ, mos.gate

    # supply strip
    source = mos.pins["s"]
    strip_x = Box(source.cx - width / 2, 0, source.cx + width / 2, 0).snapped()

    # gate contact at the top edge
    space = tech.rule("M1_b")
    size, metal_enclosure = tech.rule("Cnt_a"), max(tech.rule("M1_c1"), tech.rule("M1_c"))
    pad_half = max(size / 2 + metal_enclosure,
                   tech.rule("M1_d") / (size + 2 * metal_enclosure) / 2)
    gate_x = tech.snap_up(strip_x.x2 + space + pad_half)
    pad = mos.gate_contact(cell, "top", gate_x)
    if pad.x1 < strip_x.x2 + space - 1e-9:
        raise ValueError(f"the gate pad {pad} comes closer than M1.b to the supply strip")
    head_top = max(b.y2 for b in _shapes(cell, "GatPoly"))

    # abutment box and strip
    box = Box(activ.x1 - tech.rule("Act_b") / 2, gate.y1 - tech.rule("Gat_b") / 2,
              activ.x2 + tech.rule("Act_b") / 2, head_top + tech.rule("Gat_b") / 2).snapped()
    strip = Box(strip_x.x1, box.y1, strip_x.x2, box.y2)
    draw_box(cell, "Metal1", strip)

    # drain pad and via
    drain = mos.pins["d"]
    drain_pad = draw_box(cell, "Metal1", Box(drain.cx - width / 2, drain.y1,
                                              drain.cx + width / 2, drain.y2))
    drain_via = via_cut(drain_pad.cx, drain_pad.cy)
    draw_box(cell, "Via1", drain_via)
    landing = tech.rule("Vn_c")
    jog = (tech.snap(drain_via.y1 - landing), tech.snap(drain_via.y2 + landing))

    # VBP band and gate
    gate_via = via_cut(pad.cx, pad.cy)
    vbp = (tech.snap(gate_via.y1 - landing), tech.snap(gate_via.y2 + landing))
    draw_box(cell, "Metal2", Box(box.x1, vbp[0], box.x2, vbp[1]))
    if kind in ("active", "spare"):
        draw_box(cell, "Via1", gate_via)
    else:
        draw_box(cell, "Metal1", Box(strip.x2, pad.y1, pad.x1, pad.y2))

    # drain jog, to the strip on dummies and spares
    if kind in ("dummy", "spare"):
        strip_via = via_cut(strip.cx, drain_via.cy)
        draw_box(cell, "Via1", strip_via)
        end = tech.rule("Vn_c1")
        draw_box(cell, "Metal2", Box(strip_via.x1 - end, jog[0], drain_via.x2 + end, jog[1]))
    else:
        # An active drain's jog is only as long as Mn.d asks, because the array's drain track
        # draws the rest.
        end = tech.rule("Vn_c1")
        reach = tech.snap_up(tech.rule("Mn_d") / (jog[1] - jog[0]))
        draw_box(cell, "Metal2", Box(drain_via.x2 + end - reach, jog[0], drain_via.x2 + end, jog[1]))

    # drain track slots at the channel's branch pitch
    pitch = branch_pitch()
    first = tech.snap_up(pad.x2 + space + width / 2)
    last = drain_pad.x1 - space - width / 2
    count = int((last - first) / pitch + 1e-9) + 1
    slots = tuple(tech.snap(first + index * pitch) for index in range(count))

    return LsbGeometry(box, activ, strip, pad, drain_pad, drain_via, jog, vbp, slots)


def _shapes(cell, layer):
    import klayout.db as db

    from cirmap.shapes import layer_index

    region = db.Region(cell.begin_shapes_rec(layer_index(cell, layer))).merged()
    return [Box.from_dbox(p.bbox().to_dtype(cell.layout().dbu)) for p in region.each()]


def lsb_tiles(layout):
    """The tiles of the LSB cell, refused unless they abut at the placer's pitch."""
    geometry, tiles = draw_tiles(layout, *LSB_CELL)
    pitch = (geometry.box.width, geometry.box.height)
    if pitch != TILE_PITCH:
        raise ValueError(f"the LSB tile abuts at {pitch} um, not the placer's {TILE_PITCH}")
    return geometry, tiles


def draw_lsb_array(layout, cell, sites, x, y):
    """LSB tiles on the sites inside a ring of dummies, a spare wherever a site's net is VDD."""
    geometry, tiles = lsb_tiles(layout)
    spares = {site for site, net in sites.nets.items() if net == "VDD"}
    array = draw_tile_array(cell, tiles["active"], tiles["dummy"], sites.columns, sites.rows, x, y,
                            tile_at=lambda c, r: tiles["spare"] if (c, r) in spares else None)
    return geometry, tiles, array


def drain_tracks(cell, array, geometry, tile, nets, bottom):
    """Jog every core drain to a Metal1 track over its column's gates, down to y = bottom.

    Returns the tracks as (x, net) in column order.
    """
    columns = array.columns - 2
    width = via_width()
    end = tech.rule("Vn_c1")
    tracks = []
    for column in range(columns):
        # one track a net, the net of the highest tile first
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
                via = via_cut(x, jog.cy)
                draw_box(cell, "Via1", via)
                draw_box(cell, "Metal2", Box(via.x1 - end, jog.y1, drain.x2 + end, jog.y2))
                top = max(top or via.y2, via.y2)
            reach = tech.snap(top + tech.rule("V1_c1"))
            draw_box(cell, "Metal1", Box(x - width / 2, bottom, x + width / 2, reach))
            tracks.append((x, net))
    return tracks


def spine_right(bounds, geometry):
    """Right edge of the VBP spine, Mn.b left of where the dummy tiles' drain jogs start."""
    inset = via_cut(geometry.strip.cx, 0).x1 - tech.rule("Vn_c1") - geometry.box.x1
    return tech.snap(bounds.x1 + inset - tech.rule("Mn_b"))


def vbp_spine(cell, array, geometry, tile, bottom):
    """VBP bands of every row joined on Metal2 left of the array, and run down to y = bottom."""
    bounds = array.bounds
    right = spine_right(bounds, geometry)
    spine = draw_box(cell, "Metal2", Box(right - SPINE_WIDTH, bottom, right, bounds.y2))
    for row in range(array.rows):
        band = array.placed(tile, Box(0, geometry.vbp[0], 0, geometry.vbp[1]), 0, row)
        draw_box(cell, "Metal2", Box(spine.x1, band.y1, bounds.x1, band.y2))
    return spine
