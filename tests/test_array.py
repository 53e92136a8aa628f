from collections import Counter

import pytest

from cirmap import cells, tech
from cirmap.blocks.dac import array
from cirmap.blocks.dac.tile import TILE_PITCH
from cirmap.route.draw import branch_pitch
from conftest import ROOT, klayout_facts


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    return klayout_facts("draw_array.py", ROOT, tmp_path_factory.mktemp("array"))


def test_tile_abuts_at_the_placer_pitch(facts):
    assert tuple(facts["tile"]["box"]) == TILE_PITCH
    assert facts["tile"]["strip_height"] == pytest.approx(TILE_PITCH[1])


def test_tile_takes_a_track_for_every_row_of_a_column(facts):
    slots = facts["tile"]["slots"]
    assert len(slots) >= array.CORE[1]
    assert all(b - a == pytest.approx(branch_pitch()) for a, b in zip(slots, slots[1:]))


def test_tile_pads_take_a_via_and_keep_clear_of_the_strip(facts):
    assert facts["tile"]["pad_to_strip"] >= tech.rule("M1_b") - 1e-9
    assert facts["tile"]["drain_pad_width"] >= tech.rule("V1_a") + 2 * tech.rule("V1_c") - 1e-9


def test_latch_up_distance_refuses_a_core_one_row_too_tall(facts):
    heights = facts["latch_up"]
    failing = [int(rows) for rows, error in heights.items() if error]
    assert len(failing) == 1, heights
    tallest = failing[0] - 1
    assert heights[str(tallest)] == "" and "over LU.a = 20 um" in heights[str(failing[0])]
    # a 16-row core with its dummy rows is well inside the distance
    assert tallest > array.CORE[1] + 2


def test_mirrored_rows_stay_inside_their_sites(facts):
    height = TILE_PITCH[1]
    for x_offset, bottom, top, flipped in facts["mirrored"]:
        assert x_offset == pytest.approx(0.0)
        assert (bottom, top) == (pytest.approx(0.0), pytest.approx(height))
    assert [row[3] for row in facts["mirrored"]] == [False, True, False, True]


def test_rings_are_closed_and_keep_contact_space(facts):
    for entry in facts["rings"]:
        assert entry["contact_space"] == 0, entry
        assert entry["activ_holes"] == entry["metal_holes"], entry
        assert entry["activ_holes"] >= 1 and entry["contacts"] > 8, entry


def test_exit_columns_keep_their_pitch_and_fail_when_full(facts):
    exits = facts["exits"]
    taken = [1.0 + 0.5 * index for index in range(10)]
    assert exits == sorted(exits) and len(exits) == 4
    assert all(min(abs(x - t) for t in taken + [e for e in exits if e != x]) >= 0.5 - 1e-9
               for x in exits)
    assert "no free column" in facts["exits_too_many"] or "out of order" in facts["exits_too_many"]


def test_array_schematic_holds_every_site_once():
    circuit = cells.named("dac_array").circuit
    drains = Counter(i.net("d").name for i in circuit.instances if i.name.startswith("M")
                     and not i.name.startswith("MD"))
    assert sum(drains.values()) == array.CORE[0] * array.CORE[1]
    assert [drains[f"S{unit}"] for unit in range(31)] == [8] * 31
    assert (drains["S31"], drains["S32"], drains["S33"], drains["VDD"]) == (4, 2, 1, 1)
    dummies = [i for i in circuit.instances if i.name.startswith("MD")]
    assert len(dummies) == 18 * 18 - 16 * 16
    assert all({n.name for n in i.connections.values()} == {"VDD"} for i in dummies)
    assert all(i.net("g").name == "VBP" for i in circuit.instances
               if i.name.startswith("M") and not i.name.startswith("MD"))


def test_switching_order_is_the_placers():
    assert sorted(array.switching_order()) == list(range(31))
    assert array.switching_order() == tuple(array.placement().order)
