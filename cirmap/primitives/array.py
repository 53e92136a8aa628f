"""A tile repeated on a grid inside one ring of dummy tiles, with well taps in the ring."""

import math
from dataclasses import dataclass, field
from functools import lru_cache

from cirmap import tech
from cirmap.devices import Tap
from cirmap.geometry import Box, require_count, require_length
from cirmap.shapes import draw_box


@dataclass(frozen=True)
class Tile:
    """A drawn tile: its master cell and where it abuts.

    box is the abutment box relative to the tile's origin. The supply strip runs the box's
    full height on Metal1, so tiles stacked in a column join it, and the column's taps are
    placed on it.
    """

    cell: object
    box: Box
    activ: Box
    strip: Box


@dataclass
class Array:
    """Where an array was drawn, in the parent's um."""

    columns: int
    rows: int
    pitch: tuple
    origin: tuple
    mirror_rows: bool
    taps: list = field(default_factory=list)
    bus: Box = None
    well: Box = None

    def site(self, column, row):
        """Lower left corner of the abutment box at a site; the dummy ring is column and row 0."""
        if not (0 <= column < self.columns and 0 <= row < self.rows):
            raise ValueError(f"site ({column}, {row}) is outside the {self.columns} x {self.rows} grid")
        return (tech.snap(self.origin[0] + column * self.pitch[0]),
                tech.snap(self.origin[1] + row * self.pitch[1]))

    def is_dummy(self, column, row):
        return column in (0, self.columns - 1) or row in (0, self.rows - 1)

    def flipped(self, row):
        return self.mirror_rows and row % 2 == 1

    def tile_origin(self, tile, column, row):
        """Origin of a tile placed at a site, in the parent's um."""
        x, y = self.site(column, row)
        if self.flipped(row):
            return tech.snap(x - tile.box.x1), tech.snap(y + tile.box.y2)
        return tech.snap(x - tile.box.x1), tech.snap(y - tile.box.y1)

    def placed(self, tile, box, column, row):
        """A box of the tile, given in the tile's own um, as placed at a site."""
        x, y = self.tile_origin(tile, column, row)
        if self.flipped(row):
            return Box(box.x1 + x, y - box.y2, box.x2 + x, y - box.y1)
        return box.moved(x, y)

    @property
    def bounds(self):
        x, y = self.origin
        return Box(x, y, tech.snap(x + self.columns * self.pitch[0]),
                   tech.snap(y + self.rows * self.pitch[1]))


@lru_cache(maxsize=None)
def well_tap():
    # 1 um wide for the buried layer's NBL.a
    return Tap("ntap1", 1.0, 1.0)


def tap_spacing(layout):
    """Least space from a tap's Activ to P+ Activ: the tap's buried layer margin and NBL.f."""
    tap = well_tap()
    footprint = tap.footprint(layout)
    buried = Box.union(footprint["nBuLay"] or footprint["Activ"])
    return tech.snap_up(buried.x2 - tap.w + tech.rule("NBL_f"))


def draw(cell, active, dummy, columns, rows, x=0.0, y=0.0, mirror_rows=False, tile_at=None):
    """Draw a core of columns x rows tiles inside one ring of dummy tiles.

    tile_at(column, row), with the core's lower left tile at (0, 0), may return another tile
    for one site (a spare, say), or None for the active tile. Every column gets a well tap
    below and above the ring on its supply strip, and a Metal1 bus joins the top taps.
    """
    import klayout.db as db

    require_count("array columns", columns, 1)
    require_count("array rows", rows, 1)
    require_length("array x", x)
    require_length("array y", y)
    if (active.box.width, active.box.height) != (dummy.box.width, dummy.box.height):
        raise ValueError("the active and the dummy tile have unequal abutment boxes")
    tap = well_tap()
    pitch = (active.box.width, active.box.height)
    array = Array(columns + 2, rows + 2, pitch, (tech.snap(x), tech.snap(y)), mirror_rows)

    # tiles
    for row in range(array.rows):
        for column in range(array.columns):
            tile = dummy if array.is_dummy(column, row) else None
            if tile is None and tile_at is not None:
                tile = tile_at(column - 1, row - 1)
            tile = tile or active
            tx, ty = array.tile_origin(tile, column, row)
            rotation = db.DTrans.M0 if array.flipped(row) else db.DTrans.R0
            cell.insert(db.DCellInstArray(tile.cell.cell_index(), db.DTrans(rotation, tx, ty)))

    # taps below the first row and above the last, on every supply strip
    spacing = tap_spacing(cell.layout())
    bottom_activ = min(array.placed(active, active.activ, 0, r).y1 for r in (0, 1))
    top_activ = max(array.placed(active, active.activ, 0, r).y2
                    for r in (array.rows - 2, array.rows - 1))
    bottom_y = tech.snap(bottom_activ - spacing - tap.l)
    top_y = tech.snap(top_activ + spacing)
    edge = array.bounds
    for column in range(array.columns):
        strip = array.placed(active, active.strip, column, 0)
        low = tap.draw(cell, tech.snap(strip.cx - tap.w / 2), bottom_y)
        high = tap.draw(cell, tech.snap(strip.cx - tap.w / 2), top_y)
        array.taps += [low, high]
        draw_box(cell, "Metal1", Box(strip.x1, low.pins["tie"].y1, strip.x2, edge.y1))
        draw_box(cell, "Metal1", Box(strip.x1, edge.y2, strip.x2, high.pins["tie"].y2))

    # supply bus over the top taps
    top_ties = [t.pins["tie"] for t in array.taps if t.activ.y1 >= top_y - 1e-9]
    array.bus = draw_box(cell, "Metal1", Box.union(top_ties))

    _check_latch_up(array, active)

    # one well and thick oxide over tiles and taps
    enclosure = tech.rule("NW_e1")
    outline = [array.placed(active, active.activ, c, r).grown(tech.rule("NW_c1"))
               for c in (0, array.columns - 1) for r in (0, array.rows - 1)]
    outline += [t.activ.grown(enclosure) for t in array.taps]
    array.well = Box.union(outline).snapped()
    draw_box(cell, "NWell", array.well)
    draw_box(cell, "ThickGateOx", array.well)
    return array


def _check_latch_up(array, active):
    """Every tile's P+ Activ must lie within LU.a of a tap."""
    limit = tech.rule("LU_a")
    taps = [t.activ for t in array.taps]
    for row in range(array.rows):
        for column in range(array.columns):
            activ = array.placed(active, active.activ, column, row)
            nearest = min(_farthest(activ, tap) for tap in taps)
            if nearest > limit:
                raise ValueError(
                    f"the tile at ({column}, {row}) reaches {nearest:.2f} um from the nearest tap, "
                    f"over LU.a = {limit:g} um")


def _farthest(activ, tap):
    """Distance from the farthest corner of activ to the box tap."""
    def gap(low, high, value):
        return max(low - value, 0.0, value - high)

    return max(math.hypot(gap(tap.x1, tap.x2, px), gap(tap.y1, tap.y2, py))
               for px in (activ.x1, activ.x2) for py in (activ.y1, activ.y2))
