import pytest

from cirmap.blocks.dac.mirror import REFERENCE_CASCODE
from cirmap.blocks.dac.unit import unit
from conftest import ROOT, run_deck

DECK = ROOT / "benches/dac/unit8_op.sp"


def unit8_netlist():
    return unit(8).circuit.spice() + unit(8, cascode=REFERENCE_CASCODE).circuit.spice()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_rout_matches_hand_formula(tmp_path, corner):
    figures = run_deck(DECK, tmp_path / corner, corner, unit8_netlist())
    assert figures["rout_dc_gohm"] == pytest.approx(figures["rhand_gohm"], rel=0.02)
    assert figures["gds_l_m8"] == pytest.approx(figures["gds_l"], rel=1e-3)


def test_ss_figures_quoted_beside_the_row(tmp_path):
    figures = run_deck(DECK, tmp_path, "ss", unit8_netlist())
    assert figures["rout_dc_gohm"] == pytest.approx(121.4, rel=0.05)
    assert figures["rhand_gohm"] == pytest.approx(121.8, rel=0.05)
    assert figures["vsd_c"] == pytest.approx(0.666, rel=0.05)
    assert figures["vdsat_c"] == pytest.approx(0.275, rel=0.05)
    assert figures["vsd_l"] == pytest.approx(0.684, rel=0.05)
