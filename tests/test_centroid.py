import json
import shutil

import pytest

from cirmap.checks import centroid
from cirmap.checks.centroid import CentroidError, Transistor
from conftest import build_cell, klayout, patched_copy

FAILURE = "centroid FAIL S0: off centre by more than 0.1 um"


@pytest.fixture(scope="module")
def array_gds(tmp_path_factory):
    gds, _ = build_cell("dac_array", tmp_path_factory.mktemp("array"))
    return gds


def without_texts(source, target, keep=()):
    """A copy of a GDS with every label removed, but those whose text is in keep."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    for index in layout.layer_indexes():
        for cell in layout.each_cell():
            shapes = cell.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                if shape.text.string not in keep:
                    shapes.erase(shape)
    layout.write(str(target))
    return target


# generated array

def test_generated_array_passes(array_gds):
    result = centroid.check(array_gds, "dac_array")
    assert result.passed, result.failures
    sizes = {unit.net: len(unit.cells) for unit in result.units}
    assert sizes == {**{f"S{unit}": 8 for unit in range(31)}, "S31": 4, "S32": 2, "S33": 1}
    assert len(result.spares) == 1
    assert all(unit.excluded == 0 for unit in result.units)


def test_centroids_agree_with_hand_figures(array_gds):
    # The LSB tile is 10.89 by 1.33 um with its gate centre 5.445 um from its left edge and
    # 0.57 um above its bottom edge, and the array puts the ring's lower left tile at (0, 0),
    # so core site (c, r) has its gate centre at ((c + 1) 10.89 + 5.445, (r + 1) 1.33 + 0.57).
    # The placer gives S0 the sites (1, 11), (3, 1), (3, 6), (6, 13), (9, 2), (12, 9),
    # (12, 14) and (14, 4). Columns and rows each sum to 60, a mean of 7.5, so S0 sits at
    # (8.5 x 10.89 + 5.445, 8.5 x 1.33 + 0.57) = (98.010, 11.875) um.
    # S33 is the one cell at (7, 7), at (8 x 10.89 + 5.445, 8 x 1.33 + 0.57) = (92.565, 11.210).
    # The 256 LSB cells, the spare at (8, 8) among them, centre on the same point, so every
    # thermometer unit is on it and S33 is (5.445, 0.665) um off, 5.4855 um.
    result = centroid.check(array_gds, "dac_array")
    dbu = result.dbu
    units = {unit.net: unit for unit in result.units}

    def position(unit):
        x, y = centroid._centroid(units[unit])
        return float(x) * dbu, float(y) * dbu

    assert position("S0") == pytest.approx((98.010, 11.875), abs=0.001)
    assert position("S33") == pytest.approx((92.565, 11.210), abs=0.001)
    lsb = (float(result.centroid[0]) * dbu, float(result.centroid[1]) * dbu)
    assert lsb == pytest.approx((98.010, 11.875), abs=0.001)
    lines = {line.split()[0]: line for line in centroid.report(result)}
    assert "offset 0.0000 um" in lines["S0"] and lines["S0"].endswith("ok")
    assert "offset 5.4855 um" in lines["S33"] and lines["S33"].endswith("not judged")


def test_command_line_writes_positions(array_gds, tmp_path, capsys):
    out = tmp_path / "positions.json"
    assert centroid.main([str(array_gds), "--cell", "dac_array", "--json", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("centroid PASS")
    assert sum(line.startswith("S") and " thermometer " in line for line in lines) == 31
    data = json.loads(out.read_text())
    assert len(data["units"]) == 34 and len(data["units"]["S5"]) == 8
    assert data["spares"] == [pytest.approx([103.455, 12.540], abs=1e-6)]


def test_off_centre_patch_fails(tmp_path, capsys):
    copy = patched_copy("unit_off_centre.patch", tmp_path / "copy")
    run = klayout(copy / "flows/build.py", cell="dac_array", out=copy / "build")
    assert run.returncode == 0, run.stdout + run.stderr
    gds = copy / "build/gds/dac_array.gds"
    assert centroid.main([str(gds), "--cell", "dac_array"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert FAILURE in lines
    assert [line for line in lines if "FAIL" in line and line.startswith("S")] == \
        [line for line in lines if line.startswith("S0 ")]


# missing or garbled input

def test_missing_gds_fails(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "none.gds")]) == 1
    assert "no GDS at" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    assert centroid.main([str(path)]) == 1
    assert "cannot read" in capsys.readouterr().out


@pytest.mark.parametrize("gds", ["none.gds", "garbled.gds", "bare.gds"])
def test_failed_check_removes_earlier_positions(array_gds, tmp_path, capsys, gds):
    out = tmp_path / "positions.json"
    assert centroid.main([str(array_gds), "--cell", "dac_array", "--json", str(out)]) == 0
    assert out.is_file()
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    without_texts(array_gds, tmp_path / "bare.gds")
    assert centroid.main([str(tmp_path / gds), "--cell", "dac_array", "--json", str(out)]) == 1
    assert not out.exists()
    assert "centroid FAIL" in capsys.readouterr().out


def test_unknown_cell_fails(array_gds, capsys):
    assert centroid.main([str(array_gds), "--cell", "nokit_array"]) == 1
    assert "has no cell nokit_array" in capsys.readouterr().out


def test_gds_without_labels_fails(array_gds, tmp_path, capsys):
    bare = without_texts(array_gds, tmp_path / "bare.gds")
    assert centroid.main([str(bare), "--cell", "dac_array"]) == 1
    assert "no net is labelled" in capsys.readouterr().out


def test_one_missing_unit_label_fails(array_gds, tmp_path, capsys):
    keep = {"VBP", "VDD", "VSS"} | {f"S{unit}" for unit in range(34) if unit != 7}
    bare = without_texts(array_gds, tmp_path / "no_s7.gds", keep)
    assert centroid.main([str(bare), "--cell", "dac_array"]) == 1
    assert "no net is labelled S7" in capsys.readouterr().out


# limits, on lists of transistors
#
# Two thermometer units S0 and S1 of 8 cells and a binary unit S2 of 4, each centred on the
# origin. S0 moves by (dx, dy) and S2 by twice that the other way, so the centroid of all 20
# cells stays put and S0's offset is exactly (dx, dy) database units (nm).

S0_CELLS = [(-1000, -500), (1000, 500), (-2000, 500), (2000, -500),
            (-3000, -1500), (3000, 1500), (-500, -2500), (500, 2500)]
S1_CELLS = [(x + 10, -y) for x, y in S0_CELLS[::2]] + [(-x - 10, y) for x, y in S0_CELLS[::2]]
S2_CELLS = [(-100, 0), (100, 0), (0, -100), (0, 100)]
NAMES = ["VBP", "VDD", "S0", "S1", "S2", "VBC"]


def lsb(net, x, y, number=[0]):
    number[0] += 1
    return Transistor(f"${number[0]}", "sg13_hv_pmos", "VBP", (net, "VDD"), x, y)


def cells(shift=(0, 0), extra=()):
    dx, dy = shift
    devices = [lsb("S0", x + dx, y + dy) for x, y in S0_CELLS]
    devices += [lsb("S1", x, y) for x, y in S1_CELLS]
    devices += [lsb("S2", x - 2 * dx, y - 2 * dy) for x, y in S2_CELLS]
    return devices + list(extra)


def judged(devices, names=NAMES):
    units, spares = centroid.classify(devices, names, thermometer=2)
    return centroid.judge(units, spares, 0.001, thermometer=2)


def test_centred_units_pass():
    result = judged(cells())
    assert result.passed
    assert result.centroid == (0, 0)


@pytest.mark.parametrize("shift, passes", [
    ((100, 0), True), ((105, 0), False), ((0, -100), True), ((0, -105), False),
    ((60, 80), True), ((60, 85), False), ((-80, -60), True), ((-85, -60), False)])
def test_offset_on_the_limit_passes_and_a_grid_step_past_fails(shift, passes):
    result = judged(cells(shift))
    assert result.passed is passes
    assert result.failures == (() if passes else (("S0", "off centre by more than 0.1 um"),))


def test_verdict_does_not_depend_on_device_order():
    for shift in ((100, 0), (105, 0)):
        forward, backward = judged(cells(shift)), judged(cells(shift)[::-1])
        assert forward.failures == backward.failures
        assert forward.centroid == backward.centroid


def test_ninth_and_seventh_cell_fail():
    ninth = judged(cells(extra=[lsb("S1", 0, 0)]))
    assert ninth.failures == (("S1", "9 LSB cells, not 8"),)
    seventh = judged([device for device in cells() if device.x != S1_CELLS[0][0]
                      or device.diffusions[0] != "S1"])
    assert seventh.failures == (("S1", "7 LSB cells, not 8"),)


def test_cascodes_are_left_out_by_their_gate():
    cascodes = [Transistor(f"C{unit}", "sg13_hv_pmos", "VBC", (f"S{unit}", "OUT"), 50000, -9000)
                for unit in range(3)]
    result = judged(cells(extra=cascodes))
    assert result.passed
    assert [unit.excluded for unit in result.units] == [1, 1, 1]


def test_spare_counts_in_the_centre_but_in_no_unit():
    centred = judged(cells(extra=[Transistor("$s", "sg13_hv_pmos", "VBP", ("VDD", "VDD"), 0, 0)]))
    assert centred.passed and centred.spares == ((0, 0),)
    assert [len(unit.cells) for unit in centred.units] == [8, 8, 4]

    # 21 cells: a spare 2.1 um out moves the centre by exactly 0.1 um, 2.105 um by a grid step more
    for x, passes in ((2100, True), (2105, False)):
        spare = Transistor("$s", "sg13_hv_pmos", "VBP", ("VDD", "VDD"), x, 0)
        result = judged(cells(extra=[spare]))
        assert result.centroid == (centroid.Fraction(x, 21), 0)
        assert result.passed is passes, x


@pytest.mark.parametrize("device, message", [
    (Transistor("$x", "sg13_hv_pmos", "VBP", ("S0", "$12"), 0, 0), "diffusions on S0 and $12"),
    (Transistor("$x", "sg13_hv_pmos", "VBP", ("S0", "S1"), 0, 0), "diffusions on S0 and S1"),
    (Transistor("$x", "sg13_lv_pmos", "VBP", ("S0", "VDD"), 0, 0), "no sg13_hv_pmos"),
    (Transistor("$x", "sg13_hv_nmos", "VBP", ("VDD", "VDD"), 0, 0), "no sg13_hv_pmos"),
])
def test_device_that_cannot_be_classified_fails(device, message):
    with pytest.raises(CentroidError, match="cannot classify") as error:
        judged(cells(extra=[device]))
    assert message in str(error.value)


@pytest.mark.parametrize("names, message", [
    (["VDD", "S0", "S1"], "no net is labelled VBP"),
    (["VBP", "VDD", "S0"], "no net is labelled S1"),
    (["VBP", "VDD", "S0", "S1", "S1"], "labels name more than one net"),
    (["VBP", "VDD", "S0", "S1", "S2,S3"], "more than one label: S2,S3"),
])
def test_missing_or_shorted_labels_fail(names, message):
    with pytest.raises(CentroidError, match=message):
        judged(cells(), names)


def test_unit_with_no_cell_fails():
    devices = [device for device in cells() if device.diffusions[0] != "S1"]
    result = judged(devices)
    assert result.failures == (("S1", "no LSB cell found"),)


def test_no_lsb_cell_at_all_fails():
    with pytest.raises(CentroidError, match="no transistor has its gate on VBP"):
        judged([])


def test_two_top_cells_need_a_name(tmp_path, capsys):
    import klayout.db as db

    layout = db.Layout()
    for name in ("nokit_one", "nokit_two"):
        layout.create_cell(name)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert centroid.main([str(path)]) == 1
    assert "has 2 top cells; name one with --cell" in capsys.readouterr().out


def test_limit_on_a_finer_database_unit_and_off_its_grid():
    units, spares = centroid.classify(cells((200, 0)), NAMES, thermometer=2)
    assert centroid.judge(units, spares, 0.0005, thermometer=2).passed
    assert not centroid.judge(units, spares, 0.0005, thermometer=2, limit_um=0.0995).passed
    with pytest.raises(CentroidError, match="no whole number"):
        centroid.judge(units, spares, 0.0003, thermometer=2)
