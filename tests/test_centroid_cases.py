import json
import math

import pytest

from cirmap.checks import centroid
from conftest import ROOT, klayout

UNITS = (8, 8, 4, 2, 1)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("centroid")
    run = klayout(ROOT / "tests/cases/centroid_arrays.py", root=ROOT, out=folder)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def facts(folder):
    return json.loads((folder / "facts.json").read_text())


def run(folder, name, capsys):
    status = centroid.main([str(folder / f"{name}.gds"), "--thermometer", "2"])
    return status, capsys.readouterr().out.splitlines()


def test_small_array_with_cascodes_outside_passes(cases, capsys):
    status, lines = run(cases, "small", capsys)
    assert status == 0, lines
    assert lines[-1].startswith("centroid PASS: 2 thermometer units")
    result = centroid.check(cases / "small.gds", "small_cc", thermometer=2)
    assert [len(unit.cells) for unit in result.units] == list(UNITS)
    assert [unit.excluded for unit in result.units] == [1] * len(UNITS)


def test_ninth_device_on_an_s_net_fails(cases, capsys):
    status, lines = run(cases, "ninth", capsys)
    assert status == 1
    assert "centroid FAIL S0: 9 LSB cells, not 8" in lines


def test_gds_without_labels_fails(cases, capsys):
    status, lines = run(cases, "nolabels", capsys)
    assert status == 1
    assert lines == ["centroid FAIL no net is labelled VBP"]


def test_extracted_positions_agree_with_the_sites(cases):
    known = facts(cases)
    x0, y0 = known["gate_centre"]
    pitch_x, pitch_y = known["pitch"]
    result = centroid.check(cases / "small.gds", "small_cc", thermometer=2)
    dbu = result.dbu

    def at(site):
        return (x0 + site[0] * pitch_x, y0 + site[1] * pitch_y)

    for unit, sites in zip(result.units, known["units"]):
        drawn = sorted((round(x * dbu, 3), round(y * dbu, 3)) for x, y in unit.cells)
        hand = sorted((round(x, 3), round(y, 3)) for x, y in map(at, sites))
        assert len(drawn) == len(hand) == UNITS[int(unit.net[1:])]
        assert all(math.dist(a, b) < 0.001 for a, b in zip(drawn, hand)), unit.net
    (x, y), = result.spares
    assert (x * dbu, y * dbu) == pytest.approx(at(known["spare"]), abs=0.001)


def test_a_counted_cascode_would_move_every_unit_by_micrometres(cases):
    transistors, _, dbu = centroid.extract(cases / "small.gds", "small_cc")

    def mean(points):
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    for unit in range(len(UNITS)):
        net = f"S{unit}"
        cells = [(t.x, t.y) for t in transistors if t.gate == "VBP" and net in t.diffusions]
        cascode = [(t.x, t.y) for t in transistors if t.gate == "VBC" and net in t.diffusions]
        assert len(cells) == UNITS[unit] and len(cascode) == 1
        assert math.dist(mean(cells), mean(cells + cascode)) * dbu > 1.0, net
