# Run as: klayout -zz -r tests/cases/banks_layout.py -rd root=REPO -rd out=FILE.json
import json
import sys

sys.path.insert(0, root)  # noqa: F821

import klayout.db as db  # noqa: E402

from cirmap import cells, tech  # noqa: E402

layout = tech.new_layout()
facts = {"nw_b1": tech.rule("NW_b1")}


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer(name)))).merged()


def labels(cell, metal, prefix):
    """x of each label on metal whose text is prefix and a number, in the number's order."""
    index = layout.find_layer(*tech.layer(f"{metal}.text"))
    found = {}
    for shape in cell.shapes(index).each():
        text = shape.text.string
        if text.startswith(prefix) and text[len(prefix):].isdigit():
            found[int(text[len(prefix):])] = shape.text.x * layout.dbu
    return [found[number] for number in sorted(found)]


def um(box):
    return box.to_dtype(layout.dbu)


cascodes = cells.named("dac_cascode_bank").draw(layout)
switches = cells.named("dac_switch_bank").draw(layout)
array = cells.named("dac_array").draw(layout)

# gates of the cascode row: poly over Activ
gates = region(cascodes, "GatPoly") & region(cascodes, "Activ")
facts["cascode_gates"] = [um(p.bbox()).center().x for p in gates.each()]
facts["cascode_drains"] = labels(cascodes, "Metal2", "D")
facts["switch_drains"] = labels(switches, "Metal2", "D")
facts["array_exits"] = labels(array, "Metal2", "S")

# room between each well and the cell's edge where the banks face each other
cascode_box, switch_box = um(cascodes.bbox()), um(switches.bbox())
facts["cascode_well_margin"] = um(region(cascodes, "NWell").bbox()).bottom - cascode_box.bottom
facts["switch_well_margin"] = switch_box.top - um(region(switches, "NWell").bbox()).top

with open(out, "w") as handle:  # noqa: F821
    json.dump(facts, handle)
