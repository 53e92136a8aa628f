# Run as: klayout -zz -r tests/cases/centroid_arrays.py -rd root=REPO -rd out=DIR
# Small routed arrays with their cascodes outside the ring, as inputs of the centroid check.
import json
import sys
from pathlib import Path

sys.path.insert(0, root)  # noqa: F821

import klayout.db as db  # noqa: E402

from cirmap import tech  # noqa: E402
from cirmap.blocks.dac import array as dac_array  # noqa: E402
from cirmap.blocks.dac.tile import TILE_PITCH, draw_tiles  # noqa: E402
from cirmap.blocks.dac.unit import LSB_CELL  # noqa: E402
from cirmap.devices import Mos  # noqa: E402
from cirmap.geometry import Box  # noqa: E402
from cirmap.place import centroid  # noqa: E402
from cirmap.primitives import array as grid  # noqa: E402
from cirmap.primitives.wires import label, via1  # noqa: E402
from cirmap.shapes import draw_box, layer_index  # noqa: E402

UNITS = (8, 8, 4, 2, 1)
CORE = (6, 4)
CASCODE = (1.0, 0.5)
WIRE = 0.3

# Cascodes sit this far under the ring, so that one counted with its unit moves the unit's
# centroid by micrometres.
CASCODE_DROP = 15.0
NINTH_OFFSET = 6.0

folder = Path(out)  # noqa: F821
folder.mkdir(parents=True, exist_ok=True)
placement = centroid.place(UNITS, *CORE, pitch=TILE_PITCH, spares=1)


def pins(cell):
    """Pin box of every label in the cell, by its text."""
    found = {}
    for metal in ("Metal1", "Metal2"):
        boxes = [Box.from_dbox(shape.dbbox())
                 for shape in cell.shapes(layer_index(cell, f"{metal}.pin")).each()]
        for shape in cell.shapes(layer_index(cell, f"{metal}.text")).each():
            text = shape.dtext
            point = text.trans.disp
            found[text.string] = next(b for b in boxes if b.x1 <= point.x <= b.x2
                                      and b.y1 <= point.y <= b.y2)
    return found


def draw_array(layout, name):
    ports = [("VDD", "supply"), ("VSS", "ground"), ("VBP", "input")]
    ports += [(dac_array.unit_net(unit), "inout") for unit in range(len(UNITS))]
    nets = dac_array.nets_of(*CORE, placement.unit_at)
    circuit = dac_array._describe(name, ports, nets, *CORE, guard_ring=True)
    cell = dac_array.draw(layout, circuit)
    found = pins(cell)
    draw_cascodes(cell, found)
    return cell, found


def well_tie(cell, mos):
    """An ntap left of the device, in one well and thick oxide with it."""
    tap = grid.well_tap()
    spacing = grid.tap_spacing(cell.layout())
    drawn = tap.draw(cell, mos.activ.x1 - spacing - tap.w, mos.activ.y1)
    outline = mos.shapes["NWell"] + [drawn.activ.grown(tech.rule("NW_e1"))]
    well = Box.union(outline).snapped()
    draw_box(cell, "NWell", well)
    draw_box(cell, "ThickGateOx", well)
    return drawn


def draw_cascodes(cell, found):
    """One cascode under each S exit, gates on VBC, drains on D0 to D4, wells on VDDC."""
    device = Mos("pmosHV", *CASCODE)
    source_x = min(device.footprint(cell.layout())["Metal1"], key=lambda b: b.x1).cx
    edge = found["S0"].y1
    drawn = []
    for unit in range(len(UNITS)):
        stub = found[dac_array.unit_net(unit)]
        mos = device.draw(cell, stub.cx - source_x, edge - CASCODE_DROP)
        source = mos.pins["s"]
        via1(cell, source.cx, mos.activ.cy)
        draw_box(cell, "Metal2", Box(stub.x1, mos.activ.cy, stub.x2, edge))
        mos.gate_contact(cell, "bottom")
        label(cell, "Metal1", f"D{unit}", mos.pins["d"])
        drawn.append((mos, well_tie(cell, mos)))

    # VBC below the gate pads
    pads = [mos.pins["g"] for mos, _ in drawn]
    top = min(pad.y1 for pad in pads) - 0.5
    bus = draw_box(cell, "Metal1", Box(pads[0].x1, top - WIRE, pads[-1].x2, top))
    for pad in pads:
        draw_box(cell, "Metal1", Box(pad.x1, bus.y1, pad.x2, pad.y2))
    label(cell, "Metal1", "VBC", Box(bus.x1, bus.y1, bus.x1 + 1.0, bus.y2))

    # well ties joined above the cascodes
    ties = [tap.pins["tie"] for _, tap in drawn]
    bottom = max(mos.activ.y2 for mos, _ in drawn) + 1.0
    line = draw_box(cell, "Metal1", Box(ties[0].x1, bottom, ties[-1].x2, bottom + WIRE))
    for tie in ties:
        draw_box(cell, "Metal1", Box(tie.x1, tie.y1, tie.x2, line.y2))
    label(cell, "Metal1", "VDDC", Box(line.x1, line.y1, line.x1 + 1.0, line.y2))


def draw_ninth(cell, found):
    """A ninth VBP-gated device on S0 left of the ring, its source and well on VDD."""
    ring = found["VSS"]
    spine, s0, bus = found["VBP"], found["S0"], found["VDD"]
    edge = s0.y1
    mos = Mos("pmosHV", *CASCODE).draw(cell, ring.x1 - NINTH_OFFSET, edge - NINTH_OFFSET)
    tie = well_tie(cell, mos).pins["tie"]
    source, drain = mos.pins["s"], mos.pins["d"]
    draw_box(cell, "Metal1", Box(tie.x1, mos.activ.y1, source.x2, mos.activ.y2))

    # gate along Metal1 under the spine, which comes down to it on Metal2
    pad = mos.gate_contact(cell, "bottom")
    bar = draw_box(cell, "Metal1", Box(pad.x1, pad.y1 - 1.0, spine.cx + WIRE, pad.y1 - 1.0 + WIRE))
    draw_box(cell, "Metal1", Box(pad.x1, bar.y1, pad.x2, pad.y2))
    via1(cell, spine.cx, bar.cy)
    draw_box(cell, "Metal2", Box(spine.x1, bar.y1, spine.x2, edge))

    # drain along Metal1 under the spine to the S0 wire
    middle = mos.activ.cy
    draw_box(cell, "Metal1", Box(drain.x1, middle - WIRE / 2, s0.cx + WIRE, middle + WIRE / 2))
    via1(cell, s0.cx, middle)

    # source up the left side and over the ring on Metal2, down onto the VDD bus
    over = ring.y2 + 2.0
    via1(cell, source.cx, middle)
    draw_box(cell, "Metal2", Box(source.cx - WIRE / 2, middle, source.cx + WIRE / 2, over))
    draw_box(cell, "Metal2", Box(source.cx - WIRE / 2, over - WIRE, bus.cx + WIRE / 2, over))
    draw_box(cell, "Metal2", Box(bus.cx - WIRE / 2, bus.cy, bus.cx + WIRE / 2, over))
    via1(cell, bus.cx, bus.cy)


def write(layout, cell, name):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(folder / name), options)


def gate_centre(layout):
    """Centre of the channel of the LSB cell at core site (0, 0), in um."""
    geometry, tiles = draw_tiles(layout, *LSB_CELL)
    poly = Mos("pmosHV", *LSB_CELL).footprint(layout)["GatPoly"][0]
    activ = geometry.activ
    channel = Box(max(poly.x1, activ.x1), max(poly.y1, activ.y1),
                  min(poly.x2, activ.x2), min(poly.y2, activ.y2))
    # the drawn array starts at (0, 0), and its dummy ring takes column 0 and row 0
    array = grid.Array(CORE[0] + 2, CORE[1] + 2, TILE_PITCH, (0.0, 0.0), False)
    placed = array.placed(tiles["active"], channel, 1, 1)
    return [round(placed.cx, 6), round(placed.cy, 6)]


# small_cc, and a copy without labels
layout = tech.new_layout()
small, _ = draw_array(layout, "small_cc")
write(layout, small, "small.gds")
for metal in ("Metal1", "Metal2"):
    layout.clear_layer(layer_index(small, f"{metal}.text"))
write(layout, small, "nolabels.gds")

# ninth_cc
other = tech.new_layout()
ninth, found = draw_array(other, "ninth_cc")
draw_ninth(ninth, found)
write(other, ninth, "ninth.gds")

facts = {
    "top": "small_cc",
    "pitch": list(TILE_PITCH),
    "units": [[list(site) for site in sites] for sites in placement.sites],
    "spare": list(placement.spares[0]),
    "gate_centre": gate_centre(layout),
}
with open(folder / "facts.json", "w") as stream:
    json.dump(facts, stream, indent=1)
