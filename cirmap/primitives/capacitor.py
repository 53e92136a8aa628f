"""MOS capacitors of one device kind on a grid, gates on one rail and channels on another."""

from dataclasses import dataclass, field

from cirmap import tech
from cirmap.geometry import Box, require_count, require_length
from cirmap.shapes import draw_box

RAIL = 0.5


@dataclass
class Grid:
    """Where a capacitor grid was drawn, in the parent's um.

    Rows alternate: even rows have their gate contacts on top, odd rows below, so every rail
    between two rows is shared. The plate rails join sources and drains.
    """

    devices: list = field(default_factory=list)
    gate_rails: list = field(default_factory=list)
    plate_rails: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    @property
    def activ(self):
        return Box.union(d.activ for d in self.devices)

    @property
    def outline(self):
        """Union of the devices' Activ, rails and their own well and thick oxide."""
        boxes = [d.activ for d in self.devices] + self.gate_rails + self.plate_rails
        boxes += [b for d in self.devices for layer in ("NWell", "ThickGateOx")
                  for b in d.shapes[layer]]
        return Box.union(boxes)


def column_pitch(layout, device):
    """Pitch at which a device's drain contacts fall on the next device's source contacts."""
    footprint = device.footprint(layout)
    contacts = footprint["Cont"]
    middle = Box.union(footprint["Activ"]).cx
    source = [c.x1 for c in contacts if c.x2 < middle]
    drain = [c.x1 for c in contacts if c.x1 > middle]
    if not source or not drain:
        raise ValueError(f"{device.kind} has no contacts on its source or drain")
    return tech.snap(min(drain) - min(source))


def gate_gap(rail=RAIL):
    """Activ to Activ space of two rows whose gate contacts share one rail between them."""
    head = tech.rule("Cnt_e") + tech.rule("Cnt_a") + tech.rule("Cnt_d")
    return tech.snap_up(max(2 * tech.rule("M1_b") + rail, 2 * head + tech.rule("Gat_b")))


def grid(cell, device, count, columns, x, y, rail=RAIL, plate=RAIL):
    """count devices in rows of columns from (x, y), the lower left of the first Activ.

    Each row shares one diffusion. plate is the width of the plate rails, and at least the
    Activ space of two rows that share one, so a caller can widen it to hold a tie strip.
    """
    require_count("capacitor grid count", count, 1)
    require_count("capacitor grid columns", columns, 1)
    for name, value in (("x", x), ("y", y), ("rail", rail), ("plate", plate)):
        require_length(f"capacitor grid {name}", value)
    if plate < tech.rule("M1_a") - 1e-9 or rail < tech.rule("M1_a") - 1e-9:
        raise ValueError(f"rails of {rail:g} and {plate:g} um are under M1.a")
    layout = cell.layout()
    pitch = column_pitch(layout, device)
    space = tech.rule("M1_b")
    drawn = Grid()

    row_y = tech.snap(y)
    for first in range(0, count, columns):
        number = len(drawn.rows)
        gates_on_top = number % 2 == 0
        devices = [device.draw(cell, tech.snap(x + index * pitch), row_y)
                   for index in range(min(columns, count - first))]
        activ = Box.union(d.activ for d in devices)
        pads = [d.gate_contact(cell, "top" if gates_on_top else "bottom") for d in devices]
        strips = [d.pins[t] for d in devices for t in ("s", "d")]
        if any(not activ.grown(0, 1e-6).contains(s) for s in strips):
            raise ValueError(f"a {device.kind} of W = {device.w:g} um has source and drain strips "
                             f"longer than its Activ, which would touch the rails")
        left, right = min(s.x1 for s in strips), max(s.x2 for s in strips)

        # gate rail, clear of the source and drain strips by M1.b
        if gates_on_top:
            low = activ.y2 + space
            gate = Box(left, low, right, max(low + rail, max(p.y2 for p in pads)))
        else:
            high = activ.y1 - space
            gate = Box(left, min(high - rail, min(p.y1 for p in pads)), right, high)

        # plate rail against the other edge of the Activ, across the gap to the next row
        if gates_on_top:
            plate_rail = Box(left, activ.y1 - plate, right, activ.y1)
        else:
            last = first + columns >= count
            width = plate if last else plate_gap(devices[0], plate)
            plate_rail = Box(left, activ.y2, right, activ.y2 + width)

        # a rail between two rows serves both
        if number % 2 == 1:
            gate = Box.union([drawn.gate_rails.pop(), gate])
        elif number > 0:
            plate_rail = Box.union([drawn.plate_rails.pop(), plate_rail])
        drawn.gate_rails.append(gate.snapped())
        drawn.plate_rails.append(plate_rail.snapped())
        drawn.devices += devices
        drawn.rows.append(devices)

        if gates_on_top:
            row_y = tech.snap(activ.y2 + gate_gap(rail))
        else:
            row_y = tech.snap(activ.y2 + plate_gap(devices[0], plate))

    for rail in drawn.gate_rails + drawn.plate_rails:
        draw_box(cell, "Metal1", rail)
    return drawn


def plate_gap(drawn, plate=RAIL):
    """Activ to Activ space of two rows that share a plate rail, clear of both gates' end caps."""
    endcap = drawn.activ.y1 - drawn.gate.y1
    return tech.snap_up(max(plate, 2 * endcap + tech.rule("Gat_b")))
