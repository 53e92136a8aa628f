"""Vias, straps and port labels."""

from cirmap import tech
from cirmap.geometry import Box
from cirmap.shapes import draw_box, layer_index


def strap(cell, layer, box):
    """A metal strap, refused under the layer's minimum width."""
    width = tech.rule("M1_a") if layer == "Metal1" else tech.rule("Mn_a")
    if min(box.width, box.height) < width - 1e-9:
        raise ValueError(f"{layer} strap {box} is narrower than {width} um")
    return draw_box(cell, layer, box)


def via1(cell, x, y):
    """One Via1 centred at (x, y) with Metal1 and Metal2 landing pads."""
    size = tech.rule("V1_a")
    cut = Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2).snapped()
    lower = cut.grown(tech.rule("V1_c1"))
    upper = cut.grown(tech.rule("Mn_c") + tech.rule("V1_c1"), tech.rule("V1_c1"))
    draw_box(cell, "Via1", cut)
    draw_box(cell, "Metal1", lower)
    draw_box(cell, "Metal2", upper)
    return lower, upper


def via1_on_strip(cell, x, y):
    """One Via1 centred at (x, y) on a narrow Metal1 strip: Metal1 encloses it at its ends only,
    Metal2 all round. Returns the cut."""
    size = tech.rule("V1_a")
    cut = Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2).snapped()
    draw_box(cell, "Via1", cut)
    draw_box(cell, "Metal1", cut.grown(tech.rule("V1_c"), tech.rule("V1_c1")))
    draw_box(cell, "Metal2", cut.grown(tech.rule("Vn_c"), tech.rule("Vn_c1")))
    return cut


def label(cell, metal, text, box):
    """Port label: text on the metal's text layer and a pin shape over the metal."""
    import klayout.db as db

    box = draw_box(cell, f"{metal}.pin", box)
    text_shape = db.DText(text, db.DTrans(box.cx, box.cy))
    cell.shapes(layer_index(cell, f"{metal}.text")).insert(text_shape)
    return box
