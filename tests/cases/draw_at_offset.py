# Run as: klayout -zz -r tests/cases/draw_at_offset.py -rd root=REPO -rd out=FILE.json
# Draws every published cell at the origin and at each offset, moves the second back and
# writes, for each cell and offset, the layers whose shapes or texts differ, and the sizes of
# the cell's contacts.
import json
import sys

sys.path.insert(0, root)  # noqa: F821

import klayout.db as db  # noqa: E402

from cirmap import cells, tech  # noqa: E402

OFFSETS = ((0.015, 0.025), (-0.035, 0.005), (12.5, -7.345))


def flat(cell, x, y):
    """Shapes and texts of cell by (layer, datatype), moved by (-x, -y) in um."""
    layout = cell.layout()
    back = db.ICplxTrans(db.DCplxTrans(-x, -y).to_itrans(layout.dbu))
    shapes, texts = {}, {}
    for info in layout.layer_infos():
        index = layout.find_layer(info)
        key = f"{info.layer}/{info.datatype}"
        shapes[key] = db.Region(cell.begin_shapes_rec(index)).merged().transformed(back)
        found = set()
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                # disp is a vector, which a transformation would not move
                disp = shape.text.trans.disp
                point = (back * iterator.trans()) * db.Point(disp.x, disp.y)
                found.add((shape.text.string, point.x, point.y))
            iterator.next()
        texts[key] = found
    return shapes, texts


layouts = []


def drawn(made, x, y):
    # each drawing gets its own layout, kept alive here, so that cell names never clash
    layouts.append(tech.new_layout())
    return made.draw(layouts[-1], x, y)


RESISTORS = ("rhigh", "rppd", "rsil")


def contact_sizes(cell, resistors=False):
    """Sizes of the contacts in the kit's resistor PCells, or of all the others."""
    layout = cell.layout()
    sizes = set()
    iterator = cell.begin_shapes_rec(layout.find_layer(*tech.layer("Cont")))
    while not iterator.at_end():
        inside = iterator.cell().name.split("$")[0] in RESISTORS
        if inside == resistors:
            box = iterator.shape().bbox()
            sizes.add((round(box.width() * layout.dbu, 6), round(box.height() * layout.dbu, 6)))
        iterator.next()
    return sorted(sizes)


facts = {}
for made in [c for c in cells.published() if c.drawn]:
    origin = drawn(made, 0.0, 0.0)
    reference_shapes, reference_texts = flat(origin, 0.0, 0.0)
    facts[made.name] = {"contacts": contact_sizes(origin),
                        "resistor_contacts": contact_sizes(origin, resistors=True)}
    for x, y in OFFSETS:
        # a drawer that refuses an offset is recorded, so that a planted bug can be told apart
        try:
            moved = drawn(made, x, y)
        except Exception as error:
            facts[made.name][f"{x:g},{y:g}"] = {"error": f"{type(error).__name__}: {error}"}
            continue
        shapes, texts = flat(moved, x, y)
        differ = []
        for key in sorted(set(shapes) | set(reference_shapes)):
            one = reference_shapes.get(key, db.Region())
            other = shapes.get(key, db.Region())
            if not (one ^ other).is_empty() or reference_texts.get(key) != texts.get(key):
                differ.append(key)
        facts[made.name][f"{x:g},{y:g}"] = {"differ": differ, "layers": len(shapes)}

with open(out, "w") as stream:  # noqa: F821
    json.dump(facts, stream, indent=1)
