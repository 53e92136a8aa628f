import klayout.db as db
import pytest

from cirmap import tech
from cirmap.route.channel import route
from cirmap.route.draw import branch_pitch, draw_channel, track_pitch

# a dogleg, two trunks ending and starting in neighbouring columns of one track, a feed
TOP = ["A", None, "B", "C", "C", "F", None]
BOTTOM = ["B", "A", "A", "D", None, "F", "D"]


def dbu(um):
    return round(um / tech.DBU)


def drawn(pitch, top_y=10.0):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("channel")
    channel = route(TOP, BOTTOM)
    result = draw_channel(cell, channel, [1 + pitch * i for i in range(len(TOP))], top_y,
                          pins_top_y=top_y + 1)
    regions = {name: db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()
               for name in ("Metal1", "Via1", "Metal2")}
    return channel, result, regions


@pytest.fixture(scope="module")
def channel():
    return drawn(branch_pitch())


def piece(regions, seed):
    """The Metal1 and Metal2 polygons joined to seed through Via1."""
    metal1, metal2 = regions["Metal1"].interacting(seed), db.Region()
    while True:
        grown2 = metal2 | regions["Metal2"].interacting(regions["Via1"].interacting(metal1))
        grown1 = metal1 | regions["Metal1"].interacting(regions["Via1"].interacting(grown2))
        if (grown1.count(), grown2.count()) == (metal1.count(), metal2.count()):
            return metal1, metal2
        metal1, metal2 = grown1, grown2


def test_layout_facts(channel):
    routed, result, _ = channel
    assert result["track_pitch"] == track_pitch() == 0.47
    assert branch_pitch() == 0.5
    assert result["bottom_y"] == pytest.approx(10 - 2 * 0.21 - 0.2 - 2 * 0.47)
    assert set(result["branches"]) == {(b.side, b.column) for b in routed.branches} | {
        ("top", 5), ("bottom", 5)}


def test_spacing_and_nets(channel):
    routed, result, regions = channel
    for name, rule in (("Metal1", "M1_b"), ("Metal2", "Mn_b"), ("Via1", "V1_b")):
        assert regions[name].space_check(dbu(tech.rule(rule))).is_empty(), name
    assert regions["Metal1"].width_check(dbu(tech.rule("M1_a"))).is_empty()
    assert regions["Metal2"].width_check(dbu(tech.rule("Mn_a"))).is_empty()

    # every net in one piece that holds no other net's pin, and no metal left over
    ends = {}
    for (side, column), box in result["branches"].items():
        net = (TOP if side == "top" else BOTTOM)[column]
        ends.setdefault(net, []).append(db.Region(db.Box(dbu(box.x1), dbu(box.y1),
                                                         dbu(box.x2), dbu(box.y2))))
    assert set(ends) == {"A", "B", "C", "D", "F"}
    covered1, covered2 = db.Region(), db.Region()
    for net, boxes in ends.items():
        metal1, metal2 = piece(regions, boxes[0])
        for other, others in ends.items():
            for box in others:
                assert metal1.interacting(box).is_empty() == (other != net), (net, other)
        covered1, covered2 = covered1 | metal1, covered2 | metal2
    assert (regions["Metal1"] - covered1).is_empty()
    assert (regions["Metal2"] - covered2).is_empty()


@pytest.mark.parametrize("metal, side, end", [("Metal1", "V1_c", "V1_c1"),
                                              ("Metal2", "Vn_c", "Vn_c1")])
def test_via_enclosure(channel, metal, side, end):
    _, _, regions = channel
    vias, around = regions["Via1"], regions[metal]
    assert vias.count() == 10
    assert (vias - around).is_empty()
    assert around.enclosing_check(vias, dbu(tech.rule(side))).is_empty()

    # end caps on two opposite sides
    small, large = dbu(tech.rule(side)), dbu(tech.rule(end))
    for via in vias.each():
        cut = db.Region(via)
        assert ((cut.sized(small, large, 2) - around).is_empty()
                or (cut.sized(large, small, 2) - around).is_empty())


@pytest.mark.parametrize("tight", [0, 5])
def test_column_spacing(tight):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("channel")
    channel = route(TOP, BOTTOM)
    columns = [1.0 * i for i in range(len(TOP))]
    columns[tight + 1] = columns[tight] + branch_pitch() - tech.rule("grid")
    with pytest.raises(ValueError, match=f"columns {tight} and {tight + 1} are 0.495 um apart"):
        draw_channel(cell, channel, columns, 10.0)
    columns[tight + 1] = columns[tight] + branch_pitch()
    draw_channel(cell, channel, columns, 10.0)


def test_garbled_placement():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("channel")
    channel = route(TOP, BOTTOM)
    with pytest.raises(ValueError, match="6 column positions for 7 columns"):
        draw_channel(cell, channel, [1.0 * i for i in range(6)], 10.0)
    with pytest.raises(ValueError, match="inside the channel"):
        draw_channel(cell, channel, [1.0 * i for i in range(7)], 10.0, pins_top_y=9.9)
