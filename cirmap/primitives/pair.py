"""Two transistors on one diffusion, or side by side."""

from cirmap import tech
from cirmap.geometry import Box
from cirmap.shapes import draw_box


def stacked(cell, first, second, x, y, align="centre"):
    """Draw first at (x, y) and second to its right, first's d and second's s on one diffusion.

    The two contact columns are kept one contact space apart and joined by Activ and
    Metal1, so devices of unequal W share the node without an odd-shaped contact and
    neither gate comes closer than Gat.d to the other device's Activ. The second device
    is centred on the first, or with align="top" their tops are level, so that a wider
    second device grows downwards only.
    """
    if align not in ("centre", "top"):
        raise ValueError(f"align is centre or top, not {align!r}")
    lower = first.draw(cell, x, y)
    drain = lower.contacts("d")
    source = [c for c in second.footprint(cell.layout())["Cont"] if c.x1 < second.l / 2]
    if not drain or not source:
        raise ValueError(f"{first.kind} or {second.kind} has no contacts on the shared side")
    inset = min(c.x1 for c in source)
    x_second = tech.snap(max(c.x2 for c in drain) + tech.rule("Cnt_b") - inset)
    if align == "centre":
        y_second = tech.snap(lower.activ.cy - second.w / 2)
    else:
        y_second = tech.snap(lower.activ.y2 - second.w)
    upper = second.draw(cell, x_second, y_second)

    bottom = max(lower.activ.y1, upper.activ.y1)
    top = min(lower.activ.y2, upper.activ.y2)
    shared = Box(lower.pins["d"].x1, bottom, upper.pins["s"].x2, top)
    draw_box(cell, "Activ", shared)
    draw_box(cell, "Metal1", shared)
    return lower, upper, shared


def side_by_side(cell, first, second, x, y, space=None):
    """Draw first at (x, y) and second to its right at Activ spacing or more, bottoms aligned."""
    left = first.draw(cell, x, y)
    gap = max(tech.rule("Act_b"), space or 0.0)
    right = second.draw(cell, tech.snap(left.activ.x2 + gap), y)
    return left, right
