import subprocess
import sys
from functools import lru_cache

import pytest

from cirmap.blocks.dac.segmentation import UNIT_CELLS
from cirmap.blocks.dac.tile import TILE_PITCH as PITCH
from cirmap.place.centroid import (PlacementError, better_order, greedy_order, place,
                                   worst_inl)
from conftest import ROOT, klayout_facts


@lru_cache(maxsize=None)
def dac():
    return place(UNIT_CELLS, pitch=PITCH)


def test_every_site_used_once():
    placement = dac()
    used = [site for cells in placement.sites for site in cells] + list(placement.spares)
    assert sorted(used) == [(c, r) for c in range(16) for r in range(16)]


def test_unit_counts():
    placement = dac()
    assert [len(cells) for cells in placement.sites] == [8] * 31 + [4, 2, 1]
    assert len(placement.spares) == 1
    assert placement.unit_at(*placement.spares[0]) is None


def test_centroids_on_centre():
    placement = dac()
    for unit in list(range(31)) + [31, 32]:
        x, y = placement.centroid(unit)
        assert abs(x) < 1e-9 * PITCH[0] and abs(y) < 1e-9 * PITCH[1], unit


def test_binary_units_at_centre():
    placement = dac()
    assert placement.sites[33] == ((7, 7),) and placement.spares == ((8, 8),)
    assert placement.sites[32] == ((7, 8), (8, 7))
    assert placement.sites[31] == ((7, 6), (7, 9), (8, 6), (8, 9))


def test_order_is_permutation_of_thermometer_units():
    assert sorted(dac().order) == list(range(31))


def test_deterministic():
    sizes = (8,) * 7 + (4, 2, 1)
    assert place(sizes, 8, 8, PITCH) == place(sizes, 8, 8, PITCH)


def test_moments_by_hand():
    # Four units of 4 cells on a 4 x 4 grid at 1 um. Summed over the two cells of a pair,
    # dx^2, dy^2 and dx dy are
    #   inner  (0.5, 0.5)  0.5  0.5  +-0.5
    #   side   (1.5, 0.5)  4.5  0.5  +-1.5
    #   side   (0.5, 1.5)  0.5  4.5  +-1.5
    #   corner (1.5, 1.5)  4.5  4.5  +-4.5
    # The two kinds of side pair of opposite sign make 5, 5, 0, and an inner pair with a
    # corner pair of opposite sign makes 5, 5, -+4.
    placement = place((4, 4, 4, 4), 4, 4, spares=0)
    moments = sorted(placement.moments(unit) for unit in range(4))
    assert moments == [(5, 5, -4), (5, 5, 0), (5, 5, 0), (5, 5, 4)]


def spread(groups, axis):
    reference = dac()
    values = [sum(reference.position(*site)[axis] ** 2 for site in group) for group in groups]
    return max(values) - min(values)


@pytest.mark.parametrize("axis", [0, 1])
def test_quadratic_balance_against_rows(axis):
    # point-symmetric pairs handed out four at a time in row order
    pairs = [((c, r), (15 - c, 15 - r)) for r in range(8) for c in range(16)]
    rows = [[site for pair in pairs[start:start + 4] for site in pair]
            for start in range(0, 128, 4)]
    balanced = [dac().sites[unit] for unit in range(31)]
    assert spread(balanced, axis) < spread(rows, axis) / 8


def test_better_order_both_ways():
    placement = dac()
    good, poor = greedy_order(placement), tuple(range(31))
    assert worst_inl(placement, good) < worst_inl(placement, poor)
    assert better_order(good, poor, placement) == good
    assert better_order(poor, good, placement) == good


@pytest.mark.parametrize("order, message", [
    (tuple(range(30)), "no permutation of the thermometer units"),
    (tuple(range(30)) + (31,), "no permutation of the thermometer units"),
])
def test_garbled_order_fails(order, message):
    with pytest.raises(PlacementError, match=message):
        worst_inl(dac(), order)


@pytest.mark.parametrize("arguments, message", [
    (dict(spares=0), r"255 unit cells and 0 spares fill 255 sites .* 256: 1 cell short"),
    (dict(spares=2), r"255 unit cells and 2 spares fill 257 sites .* 256: 1 cell over"),
    (dict(unit_sizes=(8,) * 31 + (3, 3, 1)), "only one binary unit of 1 cell.*unit 31 of 3"),
    (dict(unit_sizes=(8,) * 31 + (4, 1, 1, 1), spares=1), "unit 32 of 1, unit 33 of 1"),
    (dict(unit_sizes=(5, 5, 5, 1), columns=4, rows=4, spares=0), "unit 0 of 5"),
    (dict(unit_sizes=(1,), columns=1, rows=2), "only one binary unit of 1 cell.*unit 0 of 1"),
    (dict(unit_sizes=(8, 8, 8), columns=5, rows=5), "odd number of sites, 25"),
    (dict(unit_sizes=(8,) * 31 + (4, 2, -1)), "size of unit 33 must be an integer .* not -1"),
    (dict(unit_sizes=(8.0,) * 31 + (4, 2, 1)), "size of unit 0 must be an integer .* not 8.0"),
    (dict(unit_sizes=8), "unit sizes must be a sequence"),
    (dict(unit_sizes=()), "no units"),
    (dict(columns=0), "columns must be an integer of at least 1, not 0"),
    (dict(rows=16.0), "rows must be an integer"),
    (dict(spares=-1), "spares must be an integer of at least 0, not -1"),
    (dict(pitch=(10.89,)), "pitch must be two positive numbers"),
    (dict(pitch=(10.89, 0)), "pitch must be two positive numbers"),
])
def test_bad_arguments_fail(arguments, message):
    arguments = dict(dict(unit_sizes=UNIT_CELLS), **arguments)
    with pytest.raises(PlacementError, match=message):
        place(**arguments)


def test_site_off_grid_fails():
    with pytest.raises(PlacementError, match=r"site \(16, 0\) is off the 16 x 16 grid"):
        dac().unit_at(16, 0)


def test_map_printed():
    result = subprocess.run([sys.executable, "-c", "from cirmap.blocks.dac import array; array.print_placement()"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [len(line.split()) for line in lines[:16]] == [16] * 16
    assert lines[8].split()[7:9] == ["33", "32"] and lines[7].split()[8] == ".."
    assert sorted(map(int, lines[16].split()[1:])) == list(range(31))


def test_klayout_python_places_alike(tmp_path):
    # The flows draw the array under KLayout's Python and the post scripts read the order under
    # python3. Python 3.12 made sum() of floats compensated, which moved the placer's near ties
    # when it used sum(), so the two disagreed on all 31 thermometer units.
    facts = klayout_facts("placement_in_klayout.py", ROOT, tmp_path)
    placement = dac()
    assert [[list(site) for site in cells] for cells in placement.sites] == facts["sites"]
    assert [list(site) for site in placement.spares] == facts["spares"]
    assert list(placement.order) == facts["order"]
