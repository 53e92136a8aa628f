"""Kit devices from the SG13_dev PCells, with named terminals and Metal1 pins."""

from dataclasses import dataclass, field

from cirmap import tech
from cirmap.geometry import Box, require_count, require_length
from cirmap.shapes import draw_box


class DeviceError(Exception):
    pass


def _on_grid(value):
    grid = tech.rule("grid")
    return abs(value / grid - round(value / grid)) < 1e-6


def _check_length(kind, what, value, key):
    require_length(f"{kind} {what}", value, DeviceError)
    minimum = tech.device_length(f"{kind}_min{key}")
    maximum = tech.device_length(f"{kind}_max{key}")
    if value < minimum - 1e-9:
        raise DeviceError(
            f"{kind} {what} = {value:g} um is under the kit minimum {kind}_min{key} = {minimum:g} um")
    if value > maximum + 1e-9:
        raise DeviceError(
            f"{kind} {what} = {value:g} um is over the kit maximum {kind}_max{key} = {maximum:g} um")
    if not _on_grid(value):
        raise DeviceError(f"{kind} {what} = {value:g} um is off the {tech.rule('grid'):g} um grid")


@dataclass(frozen=True)
class Mos:
    """A MOS transistor of one finger. W and L are in um."""

    kind: str
    w: float
    l: float
    terminals = ("d", "g", "s", "b")

    def __post_init__(self):
        if self.kind not in ("pmosHV", "nmosHV", "pmos", "nmos"):
            raise DeviceError(f"no MOS PCell named {self.kind}")
        _check_length(self.kind, "W", self.w, "W")
        _check_length(self.kind, "L", self.l, "L")

    @property
    def spice_name(self):
        return tech.model(self.kind)

    def spice_params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": 1}

    def pcell_params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": "1"}

    def footprint(self, layout):
        """Shapes of the PCell with its Activ's lower left corner at the origin."""
        return _footprint(layout, self.kind, self.pcell_params())[1]

    def draw(self, cell, x, y):
        drawn = DrawnMos(self, *_place(cell, self.kind, self.pcell_params(), x, y))
        drawn.meet_metal_area(cell)
        return drawn


@dataclass(frozen=True)
class Tap:
    """A well tie (ntap1) or substrate tie (ptap1).

    LVS treats a tie as a wire, so it is not netlisted.
    """

    kind: str
    w: float
    l: float
    terminals = ("tie",)
    netlisted = False

    def __post_init__(self):
        if self.kind not in ("ntap1", "ptap1"):
            raise DeviceError(f"no tap PCell named {self.kind}")
        minimum = tech.device_length(f"{self.kind}_minLW")
        for what, value in (("W", self.w), ("L", self.l)):
            require_length(f"{self.kind} {what}", value, DeviceError)
            if value < minimum - 1e-9:
                raise DeviceError(
                    f"{self.kind} {what} = {value:g} um is under the kit minimum "
                    f"{self.kind}_minLW = {minimum:g} um")
            if not _on_grid(value):
                raise DeviceError(f"{self.kind} {what} = {value:g} um is off the grid")

    @property
    def spice_name(self):
        return self.kind

    def pcell_params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u"}

    def footprint(self, layout):
        return _footprint(layout, self.kind, self.pcell_params())[1]

    def draw(self, cell, x, y):
        return DrawnTap(self, *_place(cell, self.kind, self.pcell_params(), x, y))


@dataclass(frozen=True)
class GuardRing:
    """A closed p+ ring on the substrate, or an n-well ring, drawn by primitives.ring.

    Like a tap it is a wire for LVS, so it is not netlisted.
    """

    kind: str
    terminals = ("tie",)
    netlisted = False

    def __post_init__(self):
        if self.kind not in ("substrate", "nwell"):
            raise DeviceError(f"a guard ring is on the substrate or an n-well, not {self.kind!r}")

    @property
    def spice_name(self):
        return f"{self.kind}_ring"


@dataclass(frozen=True)
class Resistor:
    """A poly resistor of the kit (rhigh, rppd, rsil) with its bends. W and L are in um."""

    kind: str
    w: float
    l: float
    bends: int = 0
    terminals = ("p", "n", "b")

    def __post_init__(self):
        if self.kind not in ("rhigh", "rppd", "rsil"):
            raise DeviceError(f"no resistor PCell named {self.kind}")
        _check_length(self.kind, "W", self.w, "W")
        _check_length(self.kind, "L", self.l, "L")
        require_count(f"{self.kind} bends", self.bends, 0, DeviceError)
        most = int(tech.device_param(f"{self.kind}_maxB"))
        if not 0 <= self.bends <= most:
            raise DeviceError(f"{self.kind} has {self.bends} bends, outside 0 to {most}")

    @property
    def spice_name(self):
        return self.kind

    def spice_params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "b": self.bends}

    def pcell_params(self):
        # l is the length of one stripe; the PCell joins b + 1 stripes with b bends
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "b": str(self.bends)}

    def footprint(self, layout):
        """Shapes of the PCell with its body's lower left corner at the origin."""
        return _footprint(layout, self.kind, self.pcell_params(), origin="PolyRes")[1]

    def draw(self, cell, x, y, flipped=False):
        """The resistor with its body's lower left corner at (x, y), its first head at the
        bottom, or at the top when flipped."""
        return DrawnResistor(self, *_place(cell, self.kind, self.pcell_params(), x, y,
                                           origin="PolyRes", flipped=flipped))


_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "NWell", "nBuLay", "pSD", "nSD", "ThickGateOx",
           "PolyRes", "SalBlock", "EXTBlock")


def _footprint(layout, kind, params, origin="Activ"):
    library = tech.pcell_library()
    master = layout.create_cell(kind, library.name(), params)
    if master is None:
        raise DeviceError(f"the kit has no PCell {kind}")
    found = _shapes(master, origin)
    if not found:
        raise DeviceError(f"the {kind} PCell drew no {origin}")
    origin = Box.union(found)
    shapes = {name: [b.moved(-origin.x1, -origin.y1) for b in _shapes(master, name)]
              for name in _LAYERS}
    return master, shapes, (origin.x1, origin.y1)


def _place(cell, kind, params, x, y, origin="Activ", flipped=False):
    """Instance a PCell with the lower left corner of its origin layer at (x, y), flipped
    upside down if asked.

    Returns the shapes in um, by layer name.
    """
    import klayout.db as db

    require_length(f"{kind} x", x, DeviceError)
    require_length(f"{kind} y", y, DeviceError)
    layout = cell.layout()
    master, shapes, (x0, y0) = _footprint(layout, kind, params, origin)
    x, y = tech.snap(x), tech.snap(y)
    if not flipped:
        cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(x - x0, y - y0)))
        return {name: [b.moved(x, y) for b in boxes] for name, boxes in shapes.items()}, (x, y)

    height = Box.union(shapes[origin]).height
    cell.insert(db.DCellInstArray(master.cell_index(),
                                  db.DTrans(db.DTrans.M0, x - x0, y + y0 + height)))
    return {name: [Box(b.x1, round(height - b.y2, 6), b.x2, round(height - b.y1, 6)).moved(x, y)
                   for b in boxes] for name, boxes in shapes.items()}, (x, y)


def _shapes(master, name):
    import klayout.db as db

    layout = master.layout()
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return []

    region = db.Region(master.begin_shapes_rec(index)).merged()
    return [Box.from_dbox(p.bbox().to_dtype(layout.dbu)) for p in region.each()]


@dataclass
class DrawnMos:
    device: Mos
    shapes: dict
    offset: tuple
    pins: dict = field(default_factory=dict)

    def __post_init__(self):
        metal = sorted(self.shapes["Metal1"], key=lambda b: b.x1)
        if len(metal) != 2 or len(self.shapes["GatPoly"]) != 1:
            raise DeviceError(f"{self.device.kind}: expected two Metal1 columns and one gate")
        self.pins["s"], self.pins["d"] = metal
        self.activ = Box.union(self.shapes["Activ"])
        self.gate = self.shapes["GatPoly"][0]

    def meet_metal_area(self, cell):
        """Lengthen a source or drain strip that is under the Metal1 area rule (narrow W)."""
        area = tech.rule("M1_d")
        for terminal in ("s", "d"):
            strip = self.pins[terminal]
            if strip.width * strip.height < area:
                extra = tech.snap_up(area / strip.width - strip.height) / 2
                self.pins[terminal] = draw_box(cell, "Metal1", strip.grown(0, tech.snap_up(extra)))

    def contacts(self, terminal):
        column = self.pins[terminal]
        return [c for c in self.shapes["Cont"] if column.contains(c)]

    def gate_contact(self, cell, side="top", x=None, stretch="x"):
        """Poly head, contact and Metal1 pad beyond the Activ.

        A pad under the Metal1 area rule grows sideways, or with stretch="y" away from the
        Activ, which keeps it M1.b from source and drain strips beside a short gate. The pad
        becomes pin g.
        """
        if stretch not in ("x", "y"):
            raise DeviceError(f"a gate pad stretches in x or y, not {stretch!r}")
        size, poly_enclosure = tech.rule("Cnt_a"), tech.rule("Cnt_d")
        metal_enclosure = max(tech.rule("M1_c1"), tech.rule("M1_c"))
        head = max(self.gate.width, size + 2 * poly_enclosure)
        centre = self.gate.cx if x is None else x
        if side == "top":
            y_contact = self.activ.y2 + tech.rule("Cnt_e")
        else:
            y_contact = self.activ.y1 - tech.rule("Cnt_e") - size
        contact = Box(centre - size / 2, y_contact, centre + size / 2, y_contact + size).snapped()
        # a head wider than a short gate starts Cnt.e - Cnt.d from the Activ, which is Gat.d
        poly = Box(centre - head / 2, contact.y1 - poly_enclosure,
                   centre + head / 2, contact.y2 + poly_enclosure).snapped()
        if self.gate.width >= size + 2 * poly_enclosure:
            # a long gate keeps its head to its own length, wherever the contact sits on it
            poly = Box(self.gate.x1, poly.y1, self.gate.x2, poly.y2)
            inside = (poly.x1 + poly_enclosure - 1e-9 <= contact.x1
                      and contact.x2 <= poly.x2 - poly_enclosure + 1e-9)
            if not inside:
                raise DeviceError(f"a gate contact at x = {centre:g} um is off the gate {self.gate}")
        gap = poly.y1 - self.activ.y2 if side == "top" else self.activ.y1 - poly.y2
        wider = poly.x1 < self.gate.x1 - 1e-9 or poly.x2 > self.gate.x2 + 1e-9
        if wider and gap < tech.rule("Gat_d") - 1e-9:
            raise DeviceError("the gate contact head would come closer than Gat.d to the Activ")
        if side == "top" and poly.y1 > self.gate.y2:
            draw_box(cell, "GatPoly", Box(self.gate.x1, self.gate.y2, self.gate.x2, poly.y1))
        if side == "bottom" and poly.y2 < self.gate.y1:
            draw_box(cell, "GatPoly", Box(self.gate.x1, poly.y2, self.gate.x2, self.gate.y1))
        pad = contact.grown(metal_enclosure)
        area = tech.rule("M1_d")
        if pad.width * pad.height < area and stretch == "x":
            extra = tech.snap_up(area / pad.height - pad.width) / 2
            pad = Box(pad.x1 - extra, pad.y1, pad.x2 + extra, pad.y2).snapped()
        elif pad.width * pad.height < area:
            extra = tech.snap_up(area / pad.width - pad.height)
            if side == "top":
                pad = Box(pad.x1, pad.y1, pad.x2, pad.y2 + extra).snapped()
            else:
                pad = Box(pad.x1, pad.y1 - extra, pad.x2, pad.y2).snapped()
        draw_box(cell, "GatPoly", poly)
        draw_box(cell, "Cont", contact)
        draw_box(cell, "Metal1", pad)
        self.pins["g"] = pad
        return pad


@dataclass
class DrawnTap:
    device: Tap
    shapes: dict
    offset: tuple
    pins: dict = field(default_factory=dict)

    def __post_init__(self):
        self.activ = Box.union(self.shapes["Activ"])
        self.pins["tie"] = Box.union(self.shapes["Metal1"])


@dataclass
class DrawnResistor:
    """A drawn poly resistor. Pins p and n are the Metal1 heads in the PCell's order."""

    device: Resistor
    shapes: dict
    offset: tuple
    pins: dict = field(default_factory=dict)

    def __post_init__(self):
        heads = self.shapes["Metal1"]
        if len(heads) != 2 or not self.shapes["PolyRes"]:
            raise DeviceError(f"{self.device.kind}: expected two Metal1 heads and a body")
        # the first head sits at the body's lower left; the second ends the last stripe
        self.pins["p"], self.pins["n"] = sorted(heads, key=lambda b: (b.x1, b.y1))
        self.body = Box.union(self.shapes["PolyRes"])
        self.outline = Box.union([b for layer in ("PolyRes", "pSD", "nSD", "SalBlock", "EXTBlock",
                                                  "GatPoly", "Metal1")
                                  for b in self.shapes[layer]])
