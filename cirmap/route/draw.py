"""Drawing of a routed channel: Metal2 trunks, Metal1 branches and jogs, Via1 where they meet."""

from cirmap import tech
from cirmap.geometry import Box, require_length
from cirmap.route.channel import BOTTOM, TOP
from cirmap.shapes import draw_box


def branch_width():
    return tech.rule("V1_a") + 2 * tech.rule("V1_c")


def trunk_width():
    return max(tech.rule("Mn_a"), tech.rule("V1_a") + 2 * tech.rule("Vn_c"))


def track_pitch():
    """Centre distance of neighbouring tracks in um."""
    # two nets' branches can end in one column on neighbouring tracks, so Metal1 end caps count
    via = tech.rule("V1_a")
    return tech.snap_up(max(trunk_width() + tech.rule("Mn_b"), via + tech.rule("V1_b"),
                            via + 2 * tech.rule("V1_c1") + tech.rule("M1_b")))


def branch_pitch():
    """Least centre distance of neighbouring columns in um."""
    # one net's vias can sit in neighbouring columns of a track, and two nets' trunks can end and
    # start there, so Via1 spacing and the Metal2 end caps count as well as the Metal1 space
    via = tech.rule("V1_a")
    return tech.snap_up(max(branch_width() + tech.rule("M1_b"), via + tech.rule("V1_b"),
                            via + 2 * tech.rule("Vn_c1") + tech.rule("Mn_b")))


def draw_channel(cell, channel, column_x, top_y, pins_top_y=None, pins_bottom_y=None):
    """Draw a routed channel below top_y; returns its bottom y, track pitch and branch boxes."""
    channel.check()
    try:
        column_x = list(column_x)
    except TypeError:
        raise ValueError(f"column positions must be a list of x in um, not {column_x!r}") from None
    for column, x in enumerate(column_x):
        require_length(f"channel column {column} x", x)
    require_length("channel top_y", top_y)
    for name, value in (("pins_top_y", pins_top_y), ("pins_bottom_y", pins_bottom_y)):
        if value is not None:
            require_length(f"channel {name}", value)
    if len(column_x) != len(channel.top):
        raise ValueError(f"{len(column_x)} column positions for {len(channel.top)} columns")
    xs = [tech.snap(x) for x in column_x]
    least = branch_pitch()
    for column, (left, right) in enumerate(zip(xs, xs[1:])):
        if right - left < least - 1e-9:
            raise ValueError(f"columns {column} and {column + 1} are {right - left:.3f} um apart, "
                             f"closer than the branch pitch of {least} um")

    # track positions
    pitch, width, space = track_pitch(), trunk_width(), tech.rule("Mn_b")
    top_y = tech.snap(top_y)

    def track_y(track):
        return round(top_y - space - width / 2 - track * pitch, 6)

    bottom_y = round(track_y(max(channel.tracks, 1) - 1) - width / 2 - space, 6)
    pins_top_y = top_y if pins_top_y is None else pins_top_y
    pins_bottom_y = bottom_y if pins_bottom_y is None else pins_bottom_y
    if pins_top_y < top_y or pins_bottom_y > bottom_y:
        raise ValueError(f"pins at y {pins_top_y} and {pins_bottom_y} lie inside the channel "
                         f"from {bottom_y} to {top_y}")

    via, half = tech.rule("V1_a"), branch_width() / 2
    reach = via / 2 + tech.rule("V1_c1")
    overhang = via / 2 + tech.rule("Vn_c1")

    # trunks
    for trunk in channel.trunks:
        y = track_y(trunk.track)
        draw_box(cell, "Metal2", Box(xs[trunk.first] - overhang, y - width / 2,
                                     xs[trunk.last] + overhang, y + width / 2))

    # branches, jogs and feeds
    ends, cuts = {}, set()
    for branch in channel.branches:
        x, y = xs[branch.column], track_y(branch.track)
        if branch.side == TOP:
            box = Box(x - half, y - reach, x + half, pins_top_y)
        else:
            box = Box(x - half, pins_bottom_y, x + half, y + reach)
        ends[branch.side, branch.column] = draw_box(cell, "Metal1", box)
        cuts.add((branch.column, branch.track))
    for jog in channel.jogs:
        x = xs[jog.column]
        draw_box(cell, "Metal1", Box(x - half, track_y(jog.lower) - reach,
                                     x + half, track_y(jog.upper) + reach))
        cuts.update({(jog.column, jog.upper), (jog.column, jog.lower)})
    for feed in channel.feeds:
        x = xs[feed.column]
        box = draw_box(cell, "Metal1", Box(x - half, pins_bottom_y, x + half, pins_top_y))
        ends[TOP, feed.column] = ends[BOTTOM, feed.column] = box

    for column, track in sorted(cuts):
        x, y = xs[column], track_y(track)
        draw_box(cell, "Via1", Box(x - via / 2, y - via / 2, x + via / 2, y + via / 2))
    return {"bottom_y": bottom_y, "track_pitch": pitch, "branches": ends}
