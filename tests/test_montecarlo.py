import pytest

from cirmap.blocks.dac.unit import NARROW_LSB_CELL
from cirmap.sizing import montecarlo
from cirmap.sizing.montecarlo import MonteCarloError
from conftest import ROOT

CASES = ROOT / "tests/cases/montecarlo"
PENDING = CASES / "pending"
PREDICTED = {
    "unit_mismatch": {"tt": 0.0180, "ss": 0.0150, "ff": 0.0210},
    "unit_narrow_mismatch": {"tt": 0.0230, "ss": 0.0200, "ff": 0.0260},
}
ROWS = list(PREDICTED)
CELLS = {row.cell: row.name for row in montecarlo.ROWS}


def _report(case):
    return CASES / case / "report.json"


def _case(row, case):
    return case if row == "unit_mismatch" else f"narrow_{case}"


def _fixed_predictions(monkeypatch):
    def predict(corners, folder, size):
        return {corner: montecarlo.Prediction(corner, 6.0, sigma / 2 ** 0.5)
                for corner, sigma in PREDICTED[CELLS[size]].items()}

    monkeypatch.setattr(montecarlo, "predict", predict)


def _main(case, pending="none"):
    return montecarlo.main([str(_report(case)), "--pending", str(PENDING / pending)])


def test_figures_read_per_row_and_corner():
    assert montecarlo.read_figures(_report("measured"), "unit_mismatch") == pytest.approx(
        {"tt": 0.016408, "ss": 0.013158, "ff": 0.019683}, rel=1e-4)
    assert montecarlo.read_figures(_report("measured"), "unit_narrow_mismatch") == pytest.approx(
        {"tt": 0.017038, "ss": 0.015378, "ff": 0.019780}, rel=1e-4)


def test_rows_are_the_two_published_lsb_widths():
    assert [(row.name, row.bench, row.cell) for row in montecarlo.ROWS] == [
        ("unit_mismatch", "unit", (0.6, 10.0)),
        ("unit_narrow_mismatch", "unit_narrow", NARROW_LSB_CELL)]
    assert NARROW_LSB_CELL == (0.3, 10.0)


# inside: tt +24.95 %, ss -24.95 %; over: tt +25.05 %; under: ss -25.05 %
@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("case, within", [("inside", True), ("over", False), ("under", False)])
def test_figures_just_inside_and_just_past_25_percent(row, case, within):
    measured = montecarlo.read_figures(_report(_case(row, case)), row)
    comparisons = montecarlo.compare(measured, PREDICTED[row], row)
    assert all(c.within for c in comparisons) is within
    assert abs(montecarlo.worst(comparisons).deviation) == pytest.approx(
        0.2495 if within else 0.2505, abs=1e-6)


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("case, status", [("inside", 0), ("over", 1), ("under", 1)])
def test_exit_status_follows_the_figures(monkeypatch, capsys, row, case, status):
    _fixed_predictions(monkeypatch)
    assert _main(_case(row, case)) == status
    printed = capsys.readouterr().out
    assert ("outside" in printed) is (status == 1)
    for name in ROWS:
        assert all(f"\n{name:<20} {corner} " in "\n" + printed for corner in PREDICTED[name])
    assert len(printed.splitlines()) == 6 + 2


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("case, message", [
    ("garbled_value", "{row} at ss in .* is not a positive number: '{value}'"),
    ("no_row", "has no figure of the row {row}"),
    ("row_only_in_report", "have no row {row}"),
    ("twenty_samples", "{row} at tt is the sigma/mean of 20 samples, not the sigma/mean of 40"),
    ("mixed_runs", "gives {row} as .* not from one run"),
])
def test_missing_or_garbled_row_fails(monkeypatch, capsys, row, case, message):
    value = "1.5e-2.5" if row == "unit_mismatch" else "2.0e-2.5"
    with pytest.raises(MonteCarloError, match=message.format(row=row, value=value)):
        montecarlo.read_figures(_report(_case(row, case)), row)
    _fixed_predictions(monkeypatch)
    assert _main(_case(row, case)) == 1
    assert "montecarlo: " in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("none", "cannot read signoff's report"),
    ("garbled_report", "is garbled"),
])
def test_missing_or_garbled_report_fails(monkeypatch, capsys, case, message):
    for row in ROWS:
        with pytest.raises(MonteCarloError, match=message):
            montecarlo.read_figures(_report(case), row)
    _fixed_predictions(monkeypatch)
    assert _main(case) == 1
    assert "montecarlo: " in capsys.readouterr().err


@pytest.mark.parametrize("row", ROWS)
def test_missing_corner_fails(monkeypatch, capsys, row):
    with pytest.raises(MonteCarloError, match=f"no figure of {row} at ff"):
        montecarlo.compare(montecarlo.read_figures(_report(_case(row, "no_corner")), row),
                           PREDICTED[row], row)
    _fixed_predictions(monkeypatch)
    assert _main(_case(row, "no_corner")) == 1
    assert f"no figure of {row} at ff" in capsys.readouterr().err


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("tt, ss, expected", [(1.10, 0.80, "ss"), (0.80, 1.10, "tt")])
def test_worst_corner_in_either_order(row, tt, ss, expected):
    predicted = {corner: PREDICTED[row][corner] for corner in ("tt", "ss")}
    measured = {"tt": predicted["tt"] * tt, "ss": predicted["ss"] * ss}
    comparisons = montecarlo.compare(measured, predicted, row)
    assert montecarlo.worst(comparisons).corner == expected
    assert montecarlo.worst(comparisons).deviation == pytest.approx(-0.20)


def test_prediction_from_operating_points(tmp_path):
    # tt: sqrt(2) x 1.275 % = 1.803 %, with the hand calculation of the Pelgrom tests
    predictions = montecarlo.predict(["tt"], tmp_path / "unit")
    assert predictions["tt"].ratio_sigma == pytest.approx(0.01803, rel=2e-3)

    # tt at 0.3/10 um, gm/Id 4.78 /V:
    # sqrt(((4.78 x 4.5 mV um)^2 + (0.4 % um)^2) / 3 um2 + (3 nm / 0.3 um)^2) = 1.611 %
    narrow = montecarlo.predict(["tt"], tmp_path / "narrow", NARROW_LSB_CELL)
    assert narrow["tt"].gm_id == pytest.approx(4.78, abs=0.02)
    assert narrow["tt"].ratio_sigma == pytest.approx(2 ** 0.5 * 0.01611, rel=2e-3)


def test_listed_miss_is_printed_open(monkeypatch, capsys):
    _fixed_predictions(monkeypatch)
    assert _main("narrow_over", "narrow_tt") == 0
    printed = capsys.readouterr().out
    assert "outside 25 %  open: miss:pelgrom:unit_narrow_mismatch:tt" in printed
    assert printed.count("open: ") == 1


def test_listed_miss_covers_its_own_row_and_corner_only(monkeypatch, capsys):
    _fixed_predictions(monkeypatch)
    assert _main("over", "narrow_tt") == 1
    assert _main("narrow_under", "narrow_tt") == 1


def test_listed_miss_that_holds_fails(monkeypatch, capsys):
    _fixed_predictions(monkeypatch)
    assert _main("narrow_inside", "narrow_tt") == 1
    assert "miss:pelgrom:unit_narrow_mismatch:tt is pending and must be removed" in (
        capsys.readouterr().out)


@pytest.mark.parametrize("pending, message", [
    ("nosuch", "cannot read the pending list"),
    ("no_corner_given", "lists miss:pelgrom:unit_narrow_mismatch, which is not "
                        "miss:pelgrom:ROW:CORNER"),
    ("no_reason", "without a reason"),
    ("unknown_row", "lists miss:pelgrom:unit_wide_mismatch:tt, which no row and corner"),
])
def test_missing_or_garbled_pending_list_fails(monkeypatch, capsys, pending, message):
    _fixed_predictions(monkeypatch)
    assert _main("inside", pending) == 1
    assert message in capsys.readouterr().err


def test_signoff_figures_of_these_cells(capsys):
    # the 0.3 um cell reads 25.2 % under its prediction at tt, just past the tolerance
    assert _main("measured") == 1
    printed = capsys.readouterr().out
    assert "unit_mismatch worst corner ss: -12.4 %" in printed
    assert "unit_narrow_mismatch worst corner tt: -25.2 %" in printed
    assert printed.count("outside") == 1
    assert _main("measured", "narrow_tt") == 0
