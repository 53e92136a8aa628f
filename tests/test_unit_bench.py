import pytest

from cirmap.blocks.dac.unit import unit
from cirmap import sim
from conftest import DAC_CORNERS, ROOT, run_deck

DECK = ROOT / "benches/dac/unit_op.sp"
ILSB = 20e-6 / 255


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_rout_matches_hand_formula(tmp_path, corner):
    figures = run_deck(DECK, tmp_path / corner, corner, unit().circuit.spice())
    assert figures["rout_dc_gohm"] == pytest.approx(figures["rhand_gohm"], rel=0.02)
    # linear estimate over a drain step of up to 0.64 V, close enough to catch a factor of 2
    shortfall = (1.65 - figures["vdref"]) / (figures["rout_dc_gohm"] * 1e9 * ILSB)
    assert 1 - figures["iout_ratio"] == pytest.approx(shortfall, rel=0.25)


def test_ss_figures_quoted_beside_the_row(tmp_path):
    figures = run_deck(DECK, tmp_path, "ss", unit().circuit.spice())
    assert figures["rout_dc_gohm"] == pytest.approx(710, rel=0.05)
    assert figures["rlsb_gohm"] == pytest.approx(5.4, rel=0.05)
    assert figures["gjd_c"] == pytest.approx(0.91e-12, rel=0.05)


def test_cascode_near_triode_reads_under_the_bound(tmp_path):
    files = {"corner.inc": sim.corner_header(DAC_CORNERS["ss"], vout=1.9),
             "cells.spice": unit().circuit.spice()}
    figures = sim.run(DECK.read_text(), tmp_path, files)
    assert figures["rout_dc_gohm"] < 350
    assert figures["rout_dc_gohm"] == pytest.approx(150, rel=0.05)
    assert figures["iout_ratio"] == pytest.approx(1.0, abs=1e-4)


def test_cell_without_cascode_reads_under_the_bound(tmp_path):
    netlist = unit().circuit.spice().replace(
        "XMC D VBC S VDD sg13_hv_pmos w=0.5u l=1u ng=1", "Rshort D S 1")
    assert "Rshort" in netlist
    figures = run_deck(ROOT / "tests/cases/unit_nocascode.sp", tmp_path, "ss", netlist)
    assert figures["rout_dc_gohm"] < 350
    assert figures["rout_dc_gohm"] == pytest.approx(figures["rlsb_gohm"], rel=0.05)


def test_corner_header_names_each_process():
    assert "mos_ss" in sim.corner_header(DAC_CORNERS["ss"])
    assert ".temp 125" in sim.corner_header(DAC_CORNERS["ss"])
    assert "cornerRES.lib res_wcs" in sim.corner_header(DAC_CORNERS["ss"])
    assert "cornerRES.lib res_typ" in sim.corner_header(DAC_CORNERS["tt"])
    header = sim.corner_header(DAC_CORNERS["ff"])
    assert "mos_ff" in header and ".param vdd=3.6" in header and ".param vout=1.65" in header
