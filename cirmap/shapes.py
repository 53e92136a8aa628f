"""Boxes drawn into KLayout cells on the kit's layers."""

from cirmap import tech


def layer_index(cell, name):
    number, datatype = tech.layer(name)
    return cell.layout().layer(number, datatype)


def draw_box(cell, layer, box):
    import klayout.db as db

    box = box.snapped()
    cell.shapes(layer_index(cell, layer)).insert(db.DBox(box.x1, box.y1, box.x2, box.y2))
    return box
