import importlib.util
import json
import subprocess
import sys

import pytest

from cirmap import sim
from cirmap.blocks.dac import array
from cirmap.models import gradient, transfer
from cirmap.models.gradient import Figures, GradientError
from cirmap.sizing import pelgrom
from conftest import ROOT, patched_copy

CASES = ROOT / "tests/cases/gradient"
PLACED = CASES / "placed_positions.json"
SEQUENTIAL = list(range(31))
GM_ID = 6.32

spec = importlib.util.spec_from_file_location("make_positions", CASES / "make_positions.py")
make_positions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_positions)


def placed():
    return gradient.load_positions(PLACED)


def edited(tmp_path, change):
    data = json.loads(PLACED.read_text())
    change(data)
    path = tmp_path / "positions.json"
    path.write_text(json.dumps(data))
    return path


def run_main(capsys, *argv):
    status = gradient.main([str(argv[0]), *argv[1:]])
    return status, capsys.readouterr()


def table_rows(text):
    """Label and four figures of every angle and bowl line of the printed table."""
    rows = {}
    for line in text.splitlines()[3:-1]:
        label, numbers = line[:14].strip(), line[14:].split()
        rows[label] = [float(word) for word in numbers]
    return rows


# row by row, sequential, linear gradient at 90 degrees
#
# The 16 rows sit at equal steps in y, so with the threshold rising by 10/gm_id mV from the
# bottom row to the top one, the current of a cell in row r (0 to 15) moves by
# -0.01 (r - 7.5) / 15. With a = 0.01 / 15 a cell of row r carries 1 - a (r - 7.5), the bottom
# row the most. Units 2 r and 2 r + 1 fill row r, so after j whole rows (code 16 j)
#   OUTP(16 j) = sum over r < j of 16 (1 - a (r - 7.5)) = 16 j + 8 a j (16 - j).
# The binary units and the spare take row 15 from column 8. The whole core sums to exactly
# 256, and the spare carries 1 - 7.5 a, so full scale is 255 + 7.5 a and one LSB is
# 1 + 7.5 a / 255 cells. Against the end-point line
#   INL(16 j) = (8 a j (16 - j) - 16 j x 7.5 a / 255) / (1 + 7.5 a / 255),
# largest at j = 8, code 128:
#   a (512 - 128 x 7.5 / 255) / (1 + 7.5 a / 255) = 0.33882 LSB.
# Half rows and the binary cells of row 15 each add less than one LSB, so every other code
# lies lower.
def hand_inl():
    a = 0.01 / 15
    return a * (512 - 128 * 7.5 / 255) / (1 + 7.5 * a / 255)


@pytest.mark.parametrize("gm_id", [5.0, GM_ID])
def test_row_by_row_at_90_degrees_by_hand(gm_id):
    reference = gradient.row_by_row(placed())
    edge = 10 / gm_id
    result = gradient.sweep(reference, SEQUENTIAL, gm_id, edge, edge)
    at_90 = dict(result.linear)[90]
    assert hand_inl() == pytest.approx(0.33882, abs=1e-5)
    assert at_90.inl == pytest.approx(hand_inl(), rel=0.02)
    assert at_90.inl == pytest.approx(hand_inl(), rel=1e-9)
    assert result.worst_angle == 90 and result.worst == at_90

    # bottom row carries the most, and the peak is at code 128
    field = gradient.linear(reference, 90, edge)
    currents = gradient.unit_currents(reference, field, gm_id)
    assert currents[0] == pytest.approx(8 * (1 + 7.5 * 0.01 / 15), rel=1e-12)
    errors = transfer.inl(transfer.transfer(currents, SEQUENTIAL))
    assert max(range(256), key=lambda code: abs(errors[code])) == 128

    centroid = gradient.sweep(placed(), array.switching_order(), gm_id, edge, edge)
    assert centroid.worst.inl < hand_inl() / 10


# gradients

def test_gradient_fields_at_their_ends():
    positions = placed()
    sites = positions.sites
    left = min(sites)
    right = max(sites)
    field = gradient.linear(positions, 0, 2.0)
    assert field(*left) == pytest.approx(-1.0) and field(*right) == pytest.approx(1.0)
    assert field((left[0] + right[0]) / 2, 0) == pytest.approx(0.0, abs=1e-12)

    bowl = gradient.bowl(positions, 3.0)
    xs, ys = [x for x, _ in sites], [y for _, y in sites]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    assert bowl(*centre) == 0.0
    assert max(bowl(*site) for site in sites) == pytest.approx(3.0, rel=1e-12)
    assert bowl(min(xs), min(ys)) == pytest.approx(3.0, rel=1e-12)


def test_ideal_array_is_linear():
    result = gradient.sweep(placed(), array.switching_order(), GM_ID, 0.0, 0.0)
    assert all(figures.inl < 1e-12 and figures.dnl < 1e-12 for _, figures in result.linear)
    assert result.bowl.inl < 1e-12 and result.worst_angle == 0


def test_gradient_that_turns_a_cell_off_fails():
    # the end sites move by half the edge figure, and 5 /V x 200 mV takes a cell to zero
    with pytest.raises(GradientError, match="turns off"):
        gradient.sweep(placed(), SEQUENTIAL, 5.0, 401.0, 0.0)
    gradient.sweep(placed(), SEQUENTIAL, 5.0, 399.0, 0.0)


@pytest.mark.parametrize("gm_id, edge, bowl, message", [
    (0.0, 1.0, 1.0, "gm/Id"),
    (-5.0, 1.0, 1.0, "gm/Id"),
    (float("nan"), 1.0, 1.0, "gm/Id"),
    (5.0, float("inf"), 1.0, "linear"),
    (5.0, 1.0, "1", "bowl"),
])
def test_sweep_refuses_bad_numbers(gm_id, edge, bowl, message):
    with pytest.raises(GradientError, match=message):
        gradient.sweep(placed(), SEQUENTIAL, gm_id, edge, bowl)


def test_sweep_refuses_bad_order():
    with pytest.raises(GradientError, match="permutation"):
        gradient.sweep(placed(), SEQUENTIAL[:-1], GM_ID, 1.0, 1.0)


# worst angle

@pytest.mark.parametrize("results, angle", [
    ([(0, Figures(0.3, 0.1)), (45, Figures(0.2, 0.5))], 0),
    ([(15, Figures(0.3, 0.1)), (30, Figures(0.3, 0.2))], 30),
    ([(60, Figures(0.3, 0.2)), (120, Figures(0.3, 0.2))], 60),
    ([(0, Figures(0.1, 0.0)), (90, Figures(0.4, 0.0)), (180, Figures(0.2, 0.0))], 90),
])
def test_worst_in_both_orders(results, angle):
    assert gradient.worst_linear(results)[0] == angle
    assert gradient.worst_linear(reversed(results))[0] == angle


def test_no_angles_fails():
    with pytest.raises(GradientError):
        gradient.worst_linear([])


@pytest.mark.parametrize("angles", [gradient.ANGLES, tuple(reversed(gradient.ANGLES))])
def test_sweep_worst_in_both_orders(monkeypatch, angles):
    monkeypatch.setattr(gradient, "ANGLES", angles)
    result = gradient.sweep(gradient.row_by_row(placed()), SEQUENTIAL, GM_ID, 1.0, 1.0)
    assert result.worst_angle == 90
    assert result.worst.inl == max(figures.inl for _, figures in result.linear)


# positions

def test_case_is_generated_from_the_placer():
    assert PLACED.read_text() == make_positions.text(), \
        "placed_positions.json is stale: run python3 tests/cases/gradient/make_positions.py"


def test_placed_positions_load():
    positions = placed()
    assert [len(cells) for cells in positions.units] == [8] * 31 + [4, 2, 1]
    assert len(positions.spares) == 1 and len(set(positions.sites)) == 256


def test_row_by_row_deals_rows_in_order():
    positions = placed()
    reference = gradient.row_by_row(positions)
    grid = gradient.rows(positions.sites)
    assert [len(row) for row in grid] == [16] * 16
    assert reference.units[0] == tuple(grid[0][:8])
    assert reference.units[1] == tuple(grid[0][8:])
    assert reference.units[30] == tuple(grid[15][:8])
    assert reference.units[31:] == (tuple(grid[15][8:12]), tuple(grid[15][12:14]),
                                    (grid[15][14],))
    assert reference.spares == (grid[15][15],)
    assert sorted(reference.sites) == sorted(positions.sites)


@pytest.mark.parametrize("lift, unit, index", [(0.0009, 0, 0), (0.0011, 1, 7)])
def test_row_tolerance(lift, unit, index):
    # the bottom row's leftmost cell stays first within 1 nm, and past it forms a row of its
    # own, dealt after the rest of its row
    positions = placed()
    first = min(positions.sites, key=lambda p: (p[1], p[0]))
    moved = (first[0], first[1] + lift)
    lifted = gradient.Positions(
        tuple(tuple(moved if p == first else p for p in cells) for cells in positions.units),
        tuple(moved if p == first else p for p in positions.spares))
    assert gradient.row_by_row(lifted).units[unit][index] == moved


def drop_point(name):
    return lambda data: data["units"][name].pop()


def add_point(name):
    return lambda data: data["units"][name].append([1.0, 2.0])


def delete_unit(name):
    return lambda data: data["units"].pop(name)


@pytest.mark.parametrize("change, message", [
    (drop_point("S12"), "unit S12 has 7 cells, not 8"),
    (add_point("S31"), "unit S31 has 5 cells, not 4"),
    (drop_point("S33"), "unit S33 has 0 cells, not 1"),
    (delete_unit("S20"), "no unit S20"),
    (lambda data: data["units"].update(S34=[[1.0, 2.0]]), "units S34"),
    (lambda data: data["units"]["S5"].__setitem__(3, [1.0, "2.0"]), "not a point"),
    (lambda data: data["units"]["S5"].__setitem__(3, [1.0]), "not a point"),
    (lambda data: data["units"]["S5"].__setitem__(3, [True, 2.0]), "not a point"),
    (lambda data: data["units"].__setitem__("S6", {"x": 1}), "not a list"),
    (lambda data: data.pop("spares"), "spare"),
    (lambda data: data.__setitem__("spares", []), "spare"),
    (lambda data: data.__setitem__("spares", [data["units"]["S0"][0]]), "two cells"),
    (lambda data: data.pop("units"), "no table of units"),
])
def test_bad_positions_fail(capsys, tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(GradientError, match=message):
        gradient.load_positions(path)
    status, output = run_main(capsys, path, "--gm-id", "5")
    assert status == 1 and output.out == ""
    assert output.err.startswith("gradient: ") and message in output.err
    assert len(output.err.splitlines()) == 1


@pytest.mark.parametrize("text, message", [
    (None, "cannot read positions"),
    ("garbled", "not JSON"),
    ("[1, 2]", "no table of units"),
    ("", "not JSON"),
])
def test_missing_or_garbled_file_fails(capsys, tmp_path, text, message):
    path = tmp_path / "positions.json"
    if text == "garbled":
        path.write_text(PLACED.read_text()[:-40])
    elif text is not None:
        path.write_text(text)
    with pytest.raises(GradientError, match=message):
        gradient.load_positions(path)
    status, output = run_main(capsys, path, "--gm-id", "5")
    assert status == 1 and output.out == "" and message in output.err


# command line

def test_command_line_prints_both_columns(capsys):
    status, output = run_main(capsys, PLACED, "--gm-id", str(GM_ID))
    assert status == 0, output.err
    lines = output.out.splitlines()
    assert lines[0].startswith(f"gm/Id {GM_ID:.3f} /V")
    assert f"{10 / GM_ID:.4g} mV" in lines[0]
    assert "common centroid" in lines[1] and "row by row" in lines[1]

    rows = table_rows(output.out)
    assert list(rows) == [f"{angle} deg" for angle in gradient.ANGLES] + ["bowl"]
    assert all(len(figures) == 4 for figures in rows.values())
    centroid_inl, _, reference_inl, _ = rows["90 deg"]
    assert reference_inl == pytest.approx(hand_inl(), abs=1e-5)
    assert centroid_inl < reference_inl / 10
    assert lines[-1].startswith("worst linear") and "at 90" in lines[-1]


def test_command_line_edge_and_bowl(capsys):
    status, output = run_main(capsys, PLACED, "--gm-id", "5", "--edge-mv", "4",
                              "--bowl-mv", "1")
    assert status == 0, output.err
    assert "linear gradient 4 mV" in output.out and "bowl 1 mV" in output.out
    # twice the 1 % step, so twice the hand figure to first order
    assert table_rows(output.out)["90 deg"][2] == pytest.approx(2 * hand_inl(), rel=0.01)


def test_gm_id_from_operating_point(monkeypatch, capsys, tmp_path):
    calls = []

    def point(corner, folder):
        calls.append((corner, folder))
        return pelgrom.OperatingPoint(corner, 0.6, 10.0, 5.0, 1.1)

    monkeypatch.setattr(pelgrom, "operating_point", point)
    status, output = run_main(capsys, PLACED, "--folder", str(tmp_path))
    assert status == 0, output.err
    assert calls == [("tt", str(tmp_path))]
    assert output.out.startswith("gm/Id 5.000 /V, linear gradient 2 mV edge to edge, bowl 2 mV")


@pytest.mark.parametrize("error", [
    sim.SimError("ngspice failed in build/centroid/gm_id_tt:\nline one\nline two"),
    pelgrom.PelgromError("gm/Id of 99 /V at tt is no operating point of a MOS"),
])
def test_failed_simulation_fails(monkeypatch, capsys, error):
    def point(corner, folder):
        raise error

    monkeypatch.setattr(pelgrom, "operating_point", point)
    status, output = run_main(capsys, PLACED)
    assert status == 1 and output.out == ""
    assert output.err == f"gradient: {str(error).splitlines()[0]}\n"


def test_command_line_as_module():
    run = subprocess.run([sys.executable, "-m", "cirmap.models.gradient", str(PLACED),
                          "--gm-id", "5"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("gm/Id 5.000 /V")
    run = subprocess.run([sys.executable, "-m", "cirmap.models.gradient", "none.json",
                          "--gm-id", "5"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == "" and "cannot read" in run.stderr


# one copy of the transfer curve

def test_bench_uses_the_shared_transfer_curve():
    spec = importlib.util.spec_from_file_location("linearity", ROOT / "benches/dac/linearity.py")
    linearity = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(linearity)
    for name in ("UNITS", "THERMOMETER_UNITS", "CODES", "BINARY_UNITS", "check_order",
                 "transfer", "dnl", "inl", "LinearityError"):
        assert getattr(linearity, name) is getattr(transfer, name)



# result records

def record_faults(root):
    run = subprocess.run([sys.executable, str(ROOT / "tests/cases/frozen_records.py"), str(root)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines and lines[-1] == "records 3", lines
    return lines[:-1]


def test_result_records_are_frozen_and_hashable():
    assert record_faults(ROOT) == []


def test_a_mutable_record_is_seen(tmp_path):
    copy = patched_copy("mutable_gradient_figures.patch", tmp_path / "copy")
    assert record_faults(copy) == ["Figures: inl can be changed", "Figures: not hashable",
                                   "Sweep: not hashable"]
