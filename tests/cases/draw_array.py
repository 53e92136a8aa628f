# Run as: klayout -zz -r tests/cases/draw_array.py -rd root=REPO -rd out=FILE.json
# Facts about the LSB tile, the array and ring primitives and the exit columns of dac_array.
import json
import random
import sys

sys.path.insert(0, root)  # noqa: F821

import klayout.db as db  # noqa: E402

from cirmap import tech  # noqa: E402
from cirmap.blocks.dac import array as dac_array  # noqa: E402
from cirmap.blocks.dac.tile import draw_tiles  # noqa: E402
from cirmap.geometry import Box  # noqa: E402
from cirmap.primitives import array as grid  # noqa: E402
from cirmap.primitives import ring  # noqa: E402

facts = {}


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer(name)))).merged()


# tile
layout = tech.new_layout()
geometry, tiles = draw_tiles(layout, 0.6, 10.0)
facts["tile"] = {
    "box": [geometry.box.width, geometry.box.height],
    "slots": list(geometry.slots),
    "pad_to_strip": round(geometry.gate_pad.x1 - geometry.strip.x2, 6),
    "drain_pad_width": geometry.drain_pad.width,
    "strip_height": geometry.strip.height,
}

# array primitive: the tallest core that keeps every tile within LU.a of a tap, and the next
heights = {}
for rows in range(20, 40):
    cell = layout.create_cell(f"column_{rows}")
    try:
        grid.draw(cell, tiles["active"], tiles["dummy"], 1, rows)
        heights[rows] = ""
    except ValueError as error:
        heights[rows] = str(error)
        break
facts["latch_up"] = heights

# mirrored rows: a flipped tile stays inside its site
cell = layout.create_cell("mirrored")
array = grid.draw(cell, tiles["active"], tiles["dummy"], 2, 2, mirror_rows=True)
sites = []
for row in range(array.rows):
    x, y = array.site(0, row)
    placed = array.placed(tiles["active"], tiles["active"].box, 0, row)
    sites.append([round(placed.x1 - x, 6), round(placed.y1 - y, 6),
                  round(placed.y2 - y, 6), array.flipped(row)])
facts["mirrored"] = sites

# rings of several sizes: closed, and no two contacts closer than Cnt.b
random.seed(11)
rings = []
for index in range(8):
    width = round(random.uniform(3, 80), 3)
    height = round(random.uniform(3, 30), 3)
    cell = layout.create_cell(f"ring_{index}")
    ring.draw(cell, Box(0, 0, width, height), nwell=index % 2 == 1)
    contacts = region(cell, "Cont")
    activ = region(cell, "Activ")
    metal = region(cell, "Metal1")
    rings.append({
        "size": [width, height],
        "contact_space": contacts.space_check(round(tech.rule("Cnt_b") / layout.dbu)).count(),
        "activ_pieces": activ.count(),
        "activ_holes": sum(p.holes() for p in activ.each()),
        "metal_holes": sum(p.holes() for p in metal.each()),
        "contacts": contacts.count(),
    })
facts["rings"] = rings

# exits: a free column for each, and a clear error when there are too few
bounds = Box(0, 0, 20, 5)
taken = [1.0 + 0.5 * index for index in range(10)]
facts["exits"] = dac_array._exit_columns(taken, [], 4, bounds, 0.5)
try:
    dac_array._exit_columns(taken, [], 40, bounds, 0.5)
    facts["exits_too_many"] = ""
except ValueError as error:
    facts["exits_too_many"] = str(error)

with open(out, "w") as stream:  # noqa: F821
    json.dump(facts, stream, indent=1)
