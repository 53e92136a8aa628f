"""Port labels of a GDS cell and the metal under each."""

from pathlib import Path

from cirmap import tech

METALS = ("Metal1", "Metal2", "Metal3")


class LabelError(Exception):
    pass


def read_cell(gds, name):
    """The layout of a GDS file and its cell of that name, or None for no name."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise LabelError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LabelError(f"cannot read {path}: {error}") from None
    if name is None:
        return layout, None
    cell = layout.cell(name)
    if cell is None:
        raise LabelError(f"{path} has no cell {name}")
    return layout, cell


def labelled_ports(gds, name):
    """Map each label text in the top cell to the metals whose drawn shapes lie under it."""
    import klayout.db as db

    layout, cell = read_cell(gds, name)
    found = {}
    for metal in METALS:
        text_layer = layout.find_layer(*tech.layer(f"{metal}.text"))
        metal_layer = layout.find_layer(*tech.layer(metal))
        if text_layer is None:
            continue
        drawn = db.Region(cell.begin_shapes_rec(metal_layer)) if metal_layer is not None else db.Region()
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            on_metal = not (drawn & probe).is_empty()
            found.setdefault(shape.text.string, set())
            if on_metal:
                found[shape.text.string].add(metal)
    return found


def ports_off_metal(gds, name, ports):
    """Ports with no label on drawn metal in the top cell. An empty list means all are there."""
    found = labelled_ports(gds, name)
    return [port for port in ports if not found.get(port)]
