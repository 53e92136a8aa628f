import importlib.util
import math

import pytest

from cirmap import sim
from cirmap.blocks.dac.core import core
from conftest import DAC_CORNERS, ROOT

CASES = ROOT / "tests/cases/settling"


@pytest.fixture(scope="module")
def settling():
    path = ROOT / "benches/dac/settling.py"
    spec = importlib.util.spec_from_file_location("settling", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def powerup_folder(folder, current, operating_point="outp_op_ua = 1.99110000e+01", spacing=1e-6,
                   stop=None):
    """The record, the log and the deck, whose transient stops at the record's last time unless
    stop is given."""
    times = [index * spacing for index in range(len(current))]
    (folder / "powerup.txt").write_text(
        "".join(f" {t:.9e}  {value:.9e}\n" for t, value in zip(times, current)))
    (folder / "run.log").write_text(f"{operating_point}\nvddq_v = 3.2995\n")
    deck = (CASES / "transient.sp").read_text()
    stop = times[-1] if stop is None else stop
    (folder / "run.sp").write_text(deck.replace("420u", f"{stop * 1e6:.9g}u"))
    return folder


def rising(tau, final=19.911e-6, points=201, spacing=1e-6):
    return [final * (1 - math.exp(-index * spacing / tau)) for index in range(points)]


def test_powerup_time_of_one_exponential(settling, tmp_path):
    # from 0 to within 39 nA of 19.911 uA takes tau x ln(19.911 uA / 39 nA) = 6.24 tau
    result = settling.powerup(powerup_folder(tmp_path, rising(15e-6)))
    assert result["powerup_us"] == pytest.approx(15 * math.log(19.911e-6 / 39e-9), rel=5e-3)


def test_powerup_reads_its_final_value_from_the_operating_point(settling, tmp_path):
    # the waveform ends 100 nA short of the printed operating point, so it never settles
    current = rising(15e-6, final=19.811e-6)
    with pytest.raises(settling.SettlingError, match="at the end of the run"):
        settling.powerup(powerup_folder(tmp_path, current))


@pytest.mark.parametrize("order", ["overshoot first", "overshoot last"])
def test_powerup_takes_the_last_excursion(settling, tmp_path, order):
    current = [19.911e-6] * 200
    early, late = (500e-9, -60e-9) if order == "overshoot first" else (-60e-9, 500e-9)
    current[:20] = [0.0] * 20
    current[40] += early
    current[120] += late
    result = settling.powerup(powerup_folder(tmp_path, current))
    assert 120 < result["powerup_us"] < 121


def test_powerup_without_an_operating_point_fails(settling, tmp_path):
    folder = powerup_folder(tmp_path, rising(15e-6), operating_point="")
    with pytest.raises(settling.SettlingError, match="printed no outp_op_ua"):
        settling.powerup(folder)


def test_powerup_with_a_garbled_operating_point_fails(settling, tmp_path):
    folder = powerup_folder(tmp_path, rising(15e-6), operating_point="outp_op_ua = 1.99x1e+01")
    assert settling.main(["powerup", "--folder", str(folder)]) == 1


def test_powerup_without_a_waveform_fails(settling, tmp_path, capsys):
    (tmp_path / "run.log").write_text("outp_op_ua = 19.911\n")
    assert settling.main(["powerup", "--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_powerup_record_cut_short_fails(settling, tmp_path, capsys):
    # the review's record, cut at 90.5 of 200 us once the current had come within the band at
    # 14 us x 6.24 = 87.4 us
    current = rising(14e-6, points=182, spacing=0.5e-6)
    folder = powerup_folder(tmp_path, current, spacing=0.5e-6, stop=200e-6)
    assert settling.main(["powerup", "--folder", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "powerup.txt ends at 90.5 us, short of the deck's stop time of 200 us" in captured.err


def test_powerup_record_to_the_stop_time_passes(settling, tmp_path):
    current = rising(14e-6, points=401, spacing=0.5e-6)
    folder = powerup_folder(tmp_path, current, spacing=0.5e-6, stop=200e-6)
    assert settling.powerup(folder)["powerup_us"] == pytest.approx(14 * math.log(19.911e-6 / 39e-9),
                                                                   rel=5e-3)


@pytest.mark.parametrize("word", ["inf", "nan", "0", "-19.911", "1.99.1e+01"])
def test_powerup_with_an_operating_point_that_is_not_a_positive_number_fails(settling, tmp_path,
                                                                              capsys, word):
    folder = powerup_folder(tmp_path, rising(15e-6), operating_point=f"outp_op_ua = {word}")
    assert settling.main(["powerup", "--folder", str(folder)]) == 1
    assert f"outp_op_ua = {word} is not" in capsys.readouterr().err


def test_well_resistor_by_hand_matches_the_model(settling, tmp_path):
    deck = (ROOT / "tests/cases/settling/rhigh.sp").read_text().replace("l=37u b=9", "l=37.95u b=19")
    header = sim.corner_header(dict(DAC_CORNERS["ss"], temp=-40))
    figures = sim.run(deck, tmp_path, {"corner.inc": header})
    hand = settling.resistor_ohm(settling.kit_resistor("rhigh", "wcs"), 0.5e-6, 37.95e-6, 19, -40)
    assert hand == pytest.approx(sim.figure(figures, "rhigh_ohm"), rel=2e-3)
    assert hand == pytest.approx(3.64e6, rel=0.01)


def test_bench_on_the_schematic_core(settling, tmp_path):
    deck = (ROOT / "benches/dac/powerup.sp").read_text().replace(
        ".option rshunt", ".include corner.inc\n.include cells.spice\n.option rshunt", 1)
    files = {"corner.inc": sim.corner_header(DAC_CORNERS["tt"]),
             "cells.spice": core().circuit.spice()}
    figures = sim.run(deck, tmp_path, files)
    (tmp_path / "run.log").write_text((tmp_path / "run.out").read_text())

    # VDDQ within 1 % of VDD, OUTP back at its operating point, current into the unpowered outputs
    assert sim.figure(figures, "vddq_v") == pytest.approx(3.3, rel=0.01)
    assert sim.figure(figures, "outp_departure_na") < 39
    assert sim.figure(figures, "unpowered_outputs_ma") == pytest.approx(
        sim.figure(figures, "unpowered_vdd_ma"), rel=1e-3)
    assert 20 < settling.powerup(tmp_path)["powerup_us"] < 200
