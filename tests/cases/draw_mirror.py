# Run as: klayout -zz -r tests/cases/draw_mirror.py -rd root=REPO -rd out=FILE.json
# Facts about dac_mirror drawn beside dac_array in one layout.
import json
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, root)  # noqa: F821

import klayout.db as db  # noqa: E402

from cirmap import cells, tech  # noqa: E402
from cirmap.checks import centroid  # noqa: E402
from cirmap.devices import Mos  # noqa: E402

layout = tech.new_layout()
mirror = cells.named("dac_mirror").draw(layout)
array = cells.named("dac_array").draw(layout, 0.0, 200.0)


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def children(cell):
    counts = {}
    for instance in cell.each_inst():
        name = layout.cell(instance.cell_index).name
        counts[name] = counts.get(name, 0) + instance.size()
    return counts


def labels(cell, metal):
    found = []
    for shape in cell.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text_dpos.x, shape.text_dpos.y))
    return found


facts = {"mirror_children": children(mirror), "array_children": children(array)}

bodies = region(mirror, "PolyRes")
well = region(mirror, "NWell")
oxide = region(mirror, "ThickGateOx")
facts["resistors"] = bodies.count()
facts["resistors_outside_well"] = (bodies - well).area()
facts["resistors_under_oxide"] = (bodies & oxide).area()
facts["wells"] = well.count()

metal2 = labels(mirror, "Metal2")
facts["metal2_labels"] = metal2
facts["metal1_labels"] = labels(mirror, "Metal1")
facts["bbox"] = [mirror.dbbox().left, mirror.dbbox().bottom, mirror.dbbox().right, mirror.dbbox().top]

# decoupling gates to VDD by their gate net, listed in the circuit and extracted from the drawing
GROUPS = ("VBP", "VBC", "IREF")
listed = dict.fromkeys(GROUPS, 0)
for instance in cells.named("dac_mirror").circuit.instances:
    device = instance.master
    if isinstance(device, Mos) and (device.kind, device.w, device.l) == ("pmosHV", 10.0, 10.0) \
            and instance.net("g").name in GROUPS \
            and all(instance.net(terminal).name == "VDD" for terminal in "dsb"):
        listed[instance.net("g").name] += 1
facts["circuit_capacitors"] = listed

with tempfile.TemporaryDirectory() as folder:
    gds = Path(folder) / "dac_mirror.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(mirror.cell_index())
    layout.write(str(gds), options)
    transistors, _, _ = centroid.extract(gds, "dac_mirror")
drawn = dict.fromkeys(GROUPS, 0)
for transistor in transistors:
    if transistor.kind == "sg13_hv_pmos" and transistor.gate in GROUPS \
            and transistor.diffusions == ("VDD", "VDD"):
        drawn[transistor.gate] += 1
facts["drawn_capacitors"] = drawn

with open(out, "w") as handle:  # noqa: F821
    json.dump(facts, handle)
