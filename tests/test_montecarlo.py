import pytest

from cirmap.sizing import montecarlo
from cirmap.sizing.montecarlo import MonteCarloError
from conftest import ROOT

CASES = ROOT / "tests/cases/montecarlo"
PREDICTED = {"tt": 0.0180, "ss": 0.0150, "ff": 0.0210}


def _report(case):
    return CASES / case / "report.json"


def _fixed_predictions(monkeypatch):
    predictions = {corner: montecarlo.Prediction(corner, 6.0, sigma / 2 ** 0.5)
                   for corner, sigma in PREDICTED.items()}
    monkeypatch.setattr(montecarlo, "predict", lambda corners, folder: predictions)


def test_figures_read_per_corner():
    measured = montecarlo.read_figures(_report("measured"))
    assert measured == pytest.approx({"tt": 0.016408, "ss": 0.013158, "ff": 0.019683}, rel=1e-4)


@pytest.mark.parametrize("case, within", [
    ("inside", True),   # tt +24.95 %, ss -24.95 %
    ("over", False),    # tt +25.05 %
    ("under", False),   # ss -25.05 %
])
def test_figures_just_inside_and_just_past_25_percent(case, within):
    comparisons = montecarlo.compare(montecarlo.read_figures(_report(case)), PREDICTED)
    assert all(c.within for c in comparisons) is within
    assert abs(montecarlo.worst(comparisons).deviation) == pytest.approx(
        0.2495 if within else 0.2505, abs=1e-6)


@pytest.mark.parametrize("case, status", [("inside", 0), ("over", 1), ("under", 1)])
def test_exit_status_follows_the_figures(monkeypatch, capsys, case, status):
    _fixed_predictions(monkeypatch)
    assert montecarlo.main([str(_report(case))]) == status
    printed = capsys.readouterr().out
    assert ("outside" in printed) is (status == 1)
    assert all(f"\n{corner} " in printed for corner in PREDICTED)


@pytest.mark.parametrize("case, message", [
    ("none", "cannot read signoff's report"),
    ("garbled_report", "is garbled"),
    ("no_row", "has no figure of the row unit_mismatch"),
    ("row_only_in_report", "have no row unit_mismatch"),
    ("garbled_value", "unit_mismatch at ss in .* is not a positive number: '1.5e-2.5'"),
    ("twenty_samples", "sigma/mean of 20 samples, not the sigma/mean of 40"),
    ("mixed_runs", "not from one run"),
])
def test_missing_or_garbled_input_fails(monkeypatch, capsys, case, message):
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.read_figures(_report(case))
    _fixed_predictions(monkeypatch)
    assert montecarlo.main([str(_report(case))]) == 1
    assert "montecarlo: " in capsys.readouterr().err


def test_missing_corner_fails(monkeypatch, capsys):
    with pytest.raises(MonteCarloError, match="no figure of unit_mismatch at ff"):
        montecarlo.compare(montecarlo.read_figures(_report("no_corner")), PREDICTED)
    _fixed_predictions(monkeypatch)
    assert montecarlo.main([str(_report("no_corner"))]) == 1


@pytest.mark.parametrize("tt, ss, expected", [(1.10, 0.80, "ss"), (0.80, 1.10, "tt")])
def test_worst_corner_in_either_order(tt, ss, expected):
    predicted = {"tt": 0.018, "ss": 0.015}
    comparisons = montecarlo.compare({"tt": 0.018 * tt, "ss": 0.015 * ss}, predicted)
    assert montecarlo.worst(comparisons).corner == expected
    assert montecarlo.worst(comparisons).deviation == pytest.approx(-0.20)


def test_prediction_from_operating_points(tmp_path):
    # tt: sqrt(2) x 1.275 % = 1.803 %, with the hand calculation of the Pelgrom tests
    predictions = montecarlo.predict(["tt"], tmp_path)
    assert predictions["tt"].ratio_sigma == pytest.approx(0.01803, rel=2e-3)


def test_signoff_figures_of_this_cell_pass(capsys):
    assert montecarlo.main([str(_report("measured"))]) == 0
    assert "worst corner ss: -12.4 %" in capsys.readouterr().out
