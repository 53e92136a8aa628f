import importlib.util
import re
import sys
import types

import pytest

from cirmap.blocks.dac.segmentation import UNIT_CELLS
from conftest import ROOT

LOG = ROOT / "tests/cases/linearity/array_bench.txt"
CELL = 78.4e-9
ORDER = list(range(31))
SCRAMBLED = [(7 * k + 3) % 31 for k in range(31)]

spec = importlib.util.spec_from_file_location("linearity", ROOT / "benches/dac/linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)


def units(changes=None):
    cells = list(UNIT_CELLS)
    for index, value in (changes or {}).items():
        cells[index] = value
    return [value * CELL for value in cells]


def log_text():
    return LOG.read_text()


@pytest.fixture
def bench_dir(tmp_path):
    (tmp_path / "run.log").write_text(log_text())
    return tmp_path


def run_main(monkeypatch, capsys, folder, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = linearity.main(list(argv))
    return status, capsys.readouterr()


def edited_log(tmp_path, old, new):
    text = log_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    return tmp_path


# ideal units

@pytest.mark.parametrize("order", [ORDER, SCRAMBLED])
def test_ideal_units_are_linear(order):
    curve = linearity.transfer(units(), order)
    assert curve == pytest.approx([code * CELL for code in range(256)], rel=1e-12)
    assert max(abs(step) for step in linearity.dnl(curve)) < 1e-12
    assert max(abs(error) for error in linearity.inl(curve)) < 1e-12
    result = linearity.figures(units(), order)
    assert result["linearity_ok"] == 1
    assert result["dnl_lsb"] < 1e-12 and result["inl_lsb"] < 1e-12
    assert result["thermometer_spread_pct"] < 1e-10


def test_full_scale_by_hand():
    # 31 x 8 + 4 + 2 + 1 = 255 cells of 78.4 nA = 19.992 uA
    assert linearity.figures(units(), ORDER)["full_scale_ua"] == pytest.approx(19.992, rel=1e-9)
    # code 13 is thermometer unit 3 (first in SCRAMBLED), then units 31 and 33: 8 + 4 + 1 cells
    assert linearity.transfer(units(), SCRAMBLED)[13] == pytest.approx(13 * CELL, rel=1e-12)


# one thermometer unit at half its width

# Unit 12 keeps 4 of its 8 cells, so full scale is 251 cells and one LSB is 251/255 cells.
# At the code where it switches on, OUTP goes from 7 cells to 4:
#   DNL = (4 - 7) / (251/255) - 1 = -1016/251 = -4.048 LSB
# INL(c) = OUTP(c) x 255/251 - c, so INL(c) = 4c/251 while the unit is off and
# (4c - 1020)/251 once it is on.
#   first in the order: on from code 8, peak INL(8) = (32 - 1020)/251 = -988/251 = -3.936 LSB
#   last in the order: on from code 248, peak INL(247) = 4 x 247/251 = +988/251 = +3.936 LSB
# The two peaks are equal in size and differ in sign and code.
# Spread: mean 244/31 cells, so 100 x (244/31 - 4) / (244/31) = 100 x 120/244 = 49.18 %.
@pytest.mark.parametrize("position, code, peak_code, peak", [
    (0, 8, 8, -988 / 251),
    (30, 248, 247, 988 / 251),
])
def test_half_unit_early_and_late(position, code, peak_code, peak):
    order = [unit for unit in ORDER if unit != 12]
    order.insert(position, 12)
    currents = units({12: 4})
    curve = linearity.transfer(currents, order)

    steps = linearity.dnl(curve)
    assert steps[code - 1] == pytest.approx(-1016 / 251, rel=1e-12)
    assert steps[code - 1] == pytest.approx(-4.0478, abs=1e-4)

    errors = linearity.inl(curve)
    worst = max(range(256), key=lambda c: abs(errors[c]))
    assert worst == peak_code
    assert errors[worst] == pytest.approx(peak, rel=1e-12)

    result = linearity.figures(currents, order)
    assert result["dnl_lsb"] == pytest.approx(1016 / 251, rel=1e-12)
    assert result["inl_lsb"] == pytest.approx(988 / 251, rel=1e-12)
    assert result["linearity_ok"] == 0
    assert result["thermometer_spread_pct"] == pytest.approx(100 * 120 / 244, rel=1e-12)


# just past each limit

@pytest.mark.parametrize("error, flag", [(0.501, 0), (0.499, 1)])
def test_dnl_limit(error, flag):
    # unit 9 carries 8 + error cells and the other 30 give error/30 each, so full scale stays
    # 255 cells and the DNL at unit 9 is exactly the error. Placed 16th, its INL peak is error/2.
    cells = {unit: 8 - error / 30 for unit in ORDER}
    cells[9] = 8 + error
    order = [unit for unit in ORDER if unit != 9]
    order.insert(15, 9)
    result = linearity.figures(units(cells), order)
    assert result["dnl_lsb"] == pytest.approx(error, rel=1e-9)
    assert result["inl_lsb"] == pytest.approx(error / 2, rel=1e-9)
    assert result["linearity_ok"] == flag


@pytest.mark.parametrize("error, flag", [(1.001, 0), (0.999, 1)])
def test_inl_limit(error, flag):
    # The first 15 units in the order carry error/15 more cells each and the last 16 give
    # error/16 each, so full scale stays 255 cells and INL peaks at error once 15 are on.
    step = error / 15
    cells = {unit: 8 + step for unit in SCRAMBLED[:15]}
    cells.update({unit: 8 - error / 16 for unit in SCRAMBLED[15:]})
    result = linearity.figures(units(cells), SCRAMBLED)
    assert result["inl_lsb"] == pytest.approx(error, rel=1e-9)
    assert result["dnl_lsb"] == pytest.approx(step, rel=1e-9)
    assert result["linearity_ok"] == flag


# worst of two unequal errors

@pytest.mark.parametrize("early, late", [(0.3, -0.2), (-0.2, 0.3), (0.2, -0.3), (-0.3, 0.2)])
def test_worst_of_two_errors(early, late):
    # Unit 3 switches first with early extra cells, unit 20 last with late, and the other 29
    # share the opposite of both. With one LSB at exactly one cell the two DNL steps are early
    # and late, and INL runs from early down to -late, so both peaks are 0.3.
    cells = {unit: 8 - (early + late) / 29 for unit in ORDER}
    cells[3], cells[20] = 8 + early, 8 + late
    order = [3] + [unit for unit in ORDER if unit not in (3, 20)] + [20]
    result = linearity.figures(units(cells), order)
    assert result["dnl_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert result["inl_lsb"] == pytest.approx(0.3, rel=1e-9)


# bench log

def test_main_prints_figures(monkeypatch, capsys, bench_dir):
    # Unit 5 has 8.125 cells of 80 nA, the rest are ideal, so full scale is 255.125 cells
    # = 20.41 uA and one LSB 255.125/255 cells. Its DNL is 1.125 x 255/255.125 - 1
    # = 31.75/255.125. It is 19th in SCRAMBLED, so INL(151) = -0.125 x 151/255.125 is the peak.
    # Spread is 100 x (8.125 x 31 - 248.125) / 248.125 = 1.5113 %.
    order = ",".join(map(str, SCRAMBLED))
    status, output = run_main(monkeypatch, capsys, bench_dir, "--order", order)
    assert status == 0, output.err
    lines = output.out.splitlines()
    assert all(re.fullmatch(r"\w+ = [-+0-9.e]+", line) for line in lines), lines
    printed = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert printed == pytest.approx({
        "dnl_lsb": 31.75 / 255.125,
        "inl_lsb": 18.875 / 255.125,
        "linearity_ok": 1,
        "full_scale_ua": 20.41,
        "thermometer_spread_pct": 1.51134,
    }, rel=1e-5)


def test_read_units_ignores_other_figures():
    currents = linearity.read_units(log_text())
    assert len(currents) == 34
    assert currents[5] == 6.5e-7 and currents[0] == 6.4e-7 and currents[33] == 8e-8


def test_order_from_placer(monkeypatch, capsys, bench_dir):
    placer = types.ModuleType("cirmap.blocks.dac.array")
    placer.switching_order = lambda: tuple(SCRAMBLED)
    monkeypatch.setitem(sys.modules, "cirmap.blocks.dac.array", placer)
    status, output = run_main(monkeypatch, capsys, bench_dir)
    assert status == 0, output.err
    assert "inl_lsb = 0.0739833" in output.out

    placer.switching_order = lambda: SCRAMBLED[:-1]
    status, output = run_main(monkeypatch, capsys, bench_dir)
    assert status == 1 and "permutation" in output.err


def test_placer_missing_fails(monkeypatch, capsys, bench_dir):
    monkeypatch.setitem(sys.modules, "cirmap.blocks.dac.array", None)
    status, output = run_main(monkeypatch, capsys, bench_dir)
    assert status == 1 and "placer" in output.err and output.out == ""


# missing and garbled input

def test_missing_log_fails(monkeypatch, capsys, tmp_path):
    status, output = run_main(monkeypatch, capsys, tmp_path, "--order", "0")
    assert status == 1 and "run.log" in output.err and output.out == ""
    monkeypatch.delenv("SIGNOFF_DIR")
    order = ",".join(map(str, ORDER))
    assert linearity.main(["--order", order]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert linearity.main(["--order", order, "--log", str(tmp_path / "run.log")]) == 1
    assert "run.log" in capsys.readouterr().err
    assert linearity.main(["--order", order, "--log", str(LOG)]) == 0
    assert "linearity_ok = 1" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("iunit17 = 6.400000e-07\n", "", "unit 17"),
    ("iunit30 = 6.400000e-07\n", "iunit30 = 6.400000e-07\niunit3 = 6.400000e-07\n", "twice"),
    ("iunit8 = 6.400000e-07", "iunit8 = 6.4OOOOOe-07", "not a number"),
    ("iunit8 = 6.400000e-07", "iunit8 = nan", "not a positive"),
    ("iunit31 = 3.200000e-07", "iunit31 = 0.000000e+00", "not a positive"),
    ("iunit32 = 1.600000e-07", "iunit32 = -1.600000e-07", "not a positive"),
    ("iunit33 = 8.000000e-08", "iunit33 = 8.000000e-08\niunit34 = 8.000000e-08", "units 0 to 33"),
])
def test_garbled_log_fails(monkeypatch, capsys, tmp_path, old, new, message):
    folder = edited_log(tmp_path, old, new)
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.read_units((folder / "run.log").read_text())
    status, output = run_main(monkeypatch, capsys, folder, "--order", ",".join(map(str, ORDER)))
    assert status == 1 and message in output.err and output.out == ""


@pytest.mark.parametrize("order", [
    ",".join(map(str, ORDER[:-1])),
    ",".join(map(str, ORDER[:-1] + [0])),
    ",".join(map(str, ORDER[1:] + [31])),
    ",".join(map(str, ORDER + [31])),
    "0,1,2,x",
    "",
])
def test_garbled_order_fails(monkeypatch, capsys, bench_dir, order):
    status, output = run_main(monkeypatch, capsys, bench_dir, "--order", order)
    assert status == 1 and "order" in output.err and output.out == ""


def test_figures_refuses_bad_arguments():
    with pytest.raises(linearity.LinearityError):
        linearity.figures(units(), ORDER[:-1])
    with pytest.raises(linearity.LinearityError):
        linearity.figures(units(), [0.5] + ORDER[1:])
    with pytest.raises(linearity.LinearityError):
        linearity.figures(units({31: 0}), ORDER)
    with pytest.raises(linearity.LinearityError):
        linearity.figures(units()[:-1], ORDER)


def cut_points():
    """Every length of the fixture log that ends inside its last value line or the closing line."""
    text = log_text()
    start = text.index("  iunit33 = ")
    end = text.index(linearity.END_LINE) + len(linearity.END_LINE)
    return text, range(start, end)


def test_log_cut_inside_its_last_lines_fails():
    text, points = cut_points()
    assert "iunit33 = 8.0" in [text[:point].strip().splitlines()[-1].strip() for point in points]
    for point in points:
        with pytest.raises(linearity.LinearityError, match="cut short"):
            linearity.read_units(text[:point])
    assert len(linearity.read_units(text[:points.stop])) == 34


def test_cut_log_fails_on_the_command_line(monkeypatch, capsys, tmp_path):
    text = log_text()
    (tmp_path / "run.log").write_text(text[:text.index("iunit33 = 8.0") + len("iunit33 = 8.0")])
    status, output = run_main(monkeypatch, capsys, tmp_path, "--order", ",".join(map(str, ORDER)))
    assert status == 1 and "cut short" in output.err and output.out == ""


def test_unit_line_after_the_closing_line_fails(tmp_path):
    folder = edited_log(tmp_path, linearity.END_LINE + "\n",
                        linearity.END_LINE + "\niunit5 = 6.5e-07\n")
    with pytest.raises(linearity.LinearityError, match="comes after the bench's closing line"):
        linearity.read_units((folder / "run.log").read_text())


def test_deck_echoes_the_closing_line():
    deck = (ROOT / "benches/dac/array.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert control[-1] == f"echo {linearity.END_LINE}"
