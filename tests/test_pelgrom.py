import math
import subprocess
import sys

import pytest

from cirmap import tech
from cirmap.devices import DeviceError
from cirmap.sizing import pelgrom
from cirmap.sizing.pelgrom import PelgromError
from conftest import ROOT

GM_ID_FF = 7.58


def test_mismatch_terms_read_from_kit():
    terms = pelgrom.mismatch()
    assert terms.avt == pytest.approx(0.0045)
    assert terms.abeta == pytest.approx(0.004)
    assert terms.dw == pytest.approx(0.003)
    assert terms.dl == pytest.approx(0.003)


@pytest.mark.parametrize("case, message", [
    ("mismatch_no_width.lib", "has no parameter sg13g2_hv_pmos_dw_mm"),
    ("mismatch_garbled.lib", "parameter sg13g2_hv_pmos_factuo_mm in .* is not a positive number: "
                             "'0.004 0.005'"),
    ("none.lib", "cannot read the kit's mismatch parameters"),
])
def test_bad_model_file_fails(monkeypatch, case, message):
    monkeypatch.setenv("CIRMAP_MISMATCH_LIBRARY", str(ROOT / "tests/cases" / case))
    with pytest.raises(PelgromError, match=message):
        pelgrom.cell_sigma(0.6, 10.0, 6.32)


def test_sigma_at_tt_by_hand(tmp_path):
    # tt, 0.6 um by 10 um, gm/Id 6.32 /V as the table prints it:
    #   threshold  (6.32 x 4.5 mV um)^2 / 6 um2 = 1.3481e-4
    #   factor     (0.4 % um)^2 / 6 um2         = 0.0267e-4
    #   width      (3 nm / 0.6 um)^2            = 0.2500e-4
    #   length     (3 nm / 10 um)^2             = 0.0009e-4
    #   sigma(I)/I = sqrt(1.6256e-4) = 1.2750 %
    point = pelgrom.operating_point("tt", tmp_path)
    assert point.gm_id == pytest.approx(6.32, abs=0.005)
    assert pelgrom.cell_sigma(0.6, 10.0, 6.32) == pytest.approx(0.012750, rel=1e-4)


def test_target_just_past_largest_legal_cell_fails():
    reach = pelgrom.cell_sigma(2.0, 10.0, GM_ID_FF)
    sizing = pelgrom.size_cell(reach * 1.0001, GM_ID_FF, max_width=2.0)
    assert sizing.sigma <= reach * 1.0001 and sizing.w <= 2.0
    with pytest.raises(PelgromError, match="past the largest legal cell: 2 um by 10 um reaches"):
        pelgrom.size_cell(reach * 0.9999, GM_ID_FF, max_width=2.0)


def test_width_just_under_kit_minimum_refused():
    with pytest.raises(DeviceError, match="W = 0.295 um is under the kit minimum pmosHV_minW"):
        pelgrom.cell_sigma(0.295, 10.0, 6.32)
    with pytest.raises(DeviceError, match="pmosHV_minW"):
        pelgrom.size_cell(0.02, GM_ID_FF, max_width=0.295)
    with pytest.raises(PelgromError, match="under twice the kit minimum"):
        pelgrom.size_cell(0.02, GM_ID_FF, max_width=0.595)


def test_sized_cell_has_least_area():
    target = 0.02
    sizing = pelgrom.size_cell(target, GM_ID_FF)
    grid = tech.rule("grid")
    assert sizing.sigma <= target
    assert sizing.w >= 0.6 and sizing.w / grid == pytest.approx(round(sizing.w / grid))
    assert sizing.l / grid == pytest.approx(round(sizing.l / grid))

    # no cell on a 50 nm grid is smaller and meets the target
    for w_step in range(12, 201):
        for l_step in range(8, 201):
            w, l = w_step * 0.05, l_step * 0.05
            if w * l < sizing.area - 1e-9:
                assert pelgrom._sigma(w, l, GM_ID_FF, pelgrom.mismatch()) > target


def test_sizing_at_every_corner_checks_its_own_operating_points(tmp_path):
    # the 0.6 um by 10 um cell reaches 1.488 % at ff, so the answer is no larger
    sizing = pelgrom.size_at_corners(0.0149, tmp_path)
    assert sizing.sigma <= 0.0149
    assert sizing.area <= 6.0 + 1e-9
    assert sizing.w >= 0.6


def test_gm_id_curve_interpolates_in_log_ratio():
    curve = pelgrom.GmIdCurve("tt", ((0.06, 6.0), (0.6, 16.0)))
    assert curve(0.6, 10.0) == pytest.approx(6.0)
    assert curve(6.0, 10.0) == pytest.approx(16.0)
    assert curve(math.sqrt(0.036) * 10, 10.0) == pytest.approx(11.0)
    with pytest.raises(PelgromError, match="outside the gm/Id curve"):
        curve(0.5, 10.0)


def test_linearity_sigma_by_hand():
    # equal cells of 1 %: INL(c) has variance c (1 - c/255) sigma^2, largest at 128,
    # sqrt(128 x 127 / 255) = 7.984; the carry step 8 cells on, 7 off and the line's 1/255:
    # 8 (254/255)^2 + 7 (256/255)^2 + 240 / 255^2 = 14.9961, sqrt = 3.8725
    linearity = pelgrom.linearity_sigma(0.01)
    assert linearity.inl_sigma == pytest.approx(0.07984, rel=1e-4)
    assert linearity.inl_code in (127, 128)
    assert linearity.dnl_sigma == pytest.approx(0.038725, rel=1e-4)
    assert linearity.dnl_code % 8 == 0


@pytest.mark.parametrize("thermometer, binary", [(0.06, 0.03), (0.03, 0.06)])
def test_yield_estimate_against_montecarlo(thermometer, binary):
    estimate = pelgrom.yield_estimate(thermometer, binary)
    assert estimate == pytest.approx(pelgrom.yield_montecarlo(thermometer, binary), abs=0.04)
    # the two orders lie 0.28 apart, so swapped sigmas cannot pass
    assert abs(estimate - pelgrom.yield_estimate(binary, thermometer)) > 0.2


def test_yield_needs_positive_sigmas():
    with pytest.raises(PelgromError, match="positive"):
        pelgrom.yield_estimate(0.0, 0.01)
    with pytest.raises(PelgromError, match="positive"):
        pelgrom.yield_montecarlo(0.01, math.nan)


def test_table_prints_every_corner():
    run = subprocess.run([sys.executable, "-m", "cirmap.sizing.pelgrom"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = {line.split()[0]: line for line in run.stdout.splitlines()
            if line.split()[:1] in (["tt"], ["ss"], ["ff"])}
    assert set(rows) == {"tt", "ss", "ff"}
    assert "6.32 /V" in rows["tt"] and "1.275 %" in rows["tt"]
