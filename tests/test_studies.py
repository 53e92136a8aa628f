import importlib.util

import pytest

from cirmap import sim
from conftest import DAC_CORNERS, ROOT


def _study(name):
    path = ROOT / "benches/dac/studies" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _ripple(tmp_path, cstray, rseries):
    study = _study("iref_capacitance")
    files = {"corner.inc": sim.corner_header(DAC_CORNERS["tt"]),
             "cells.spice": study.lumped_core().spice()}
    deck = study.DECK.format(label="test", cstray=cstray, rseries=rseries)
    return sim.run(deck, tmp_path, files)


def test_lumped_core_full_scale_and_ideal_sink_ripple(tmp_path):
    figures = _ripple(tmp_path, "1a", "1m")
    assert sim.figure(figures, "full_scale_ua") == pytest.approx(20.0, rel=0.05)
    assert sim.figure(figures, "ripple_pct") <= 0.1


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="miss:dac:iref_capacitance, the mirror as planned "
                   "passes 100 fF on IREF to OUTP; the fix belongs to the mirror, not built yet")
def test_ripple_with_100ff_on_iref_within_limit(tmp_path):
    figures = _ripple(tmp_path, "100f", "1m")
    assert sim.figure(figures, "ripple_pct") <= 0.1


def test_vddl_rail_study_against_hand_figures(tmp_path):
    figures = sim.run((ROOT / "benches/dds/studies/vddl_rail.sp").read_text(), tmp_path)
    assert sim.figure(figures, "ideal_swing_mv") < 1e-6
    assert sim.figure(figures, "ideal_bias_uv") < 1e-3
    assert 3.2 <= sim.figure(figures, "rail_swing_mv") <= 4.2
    share = sim.figure(figures, "rail_bias_uv") / (sim.figure(figures, "rail_swing_mv") * 1e3)
    assert share == pytest.approx(10e-15 / 5.01e-12, rel=0.02)


def test_ripple_scale_on_a_bare_capacitor(tmp_path):
    # 32 fF from VDD to OUTP carries 2 pi x 1 MHz x 32 fF x 100 mV = 20.1 nA, 0.1005 % of 20 uA
    study = _study("iref_capacitance")
    core = "\n".join([
        ".subckt core_lumped VDD VBPR VBCR VBP VBC OUTP",
        "C1 VDD OUTP 32f", "R1 VBPR VDD 100k", "R2 VBCR VDD 100k",
        ".ends core_lumped", ""])
    files = {"corner.inc": sim.corner_header(DAC_CORNERS["tt"]), "cells.spice": core}
    deck = study.DECK.format(label="bare capacitor", cstray="1a", rseries="1m")
    figures = sim.run(deck, tmp_path, files)
    assert sim.figure(figures, "ripple_pct") == pytest.approx(0.1005, rel=0.01)
    assert sim.figure(figures, "full_scale_ua") == pytest.approx(0.0, abs=1e-6)
