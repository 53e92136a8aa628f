import pytest

from cirmap import cells, tech
from cirmap.checks.labels import labelled_ports, ports_off_metal
from conftest import ROOT, build_cell, klayout_facts, patched_copy


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    return klayout_facts("draw_well.py", ROOT, tmp_path_factory.mktemp("well"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cell("dac_well_supply", tmp_path_factory.mktemp("build"))


def test_resistor_lies_in_its_well_without_thick_oxide(facts):
    cell = facts["cell"]
    assert cell["body_outside_well"] == 0
    assert cell["body_under_oxide"] == 0
    assert cell["well_ties"] == 1


def test_capacitors_are_on_the_substrate_in_thick_oxide(facts):
    cell = facts["cell"]
    assert cell["gates"] == 10
    assert cell["n_gates"] == 9
    assert cell["gates_outside_oxide"] == 0
    assert cell["n_channels_in_well"] == 0


def test_clamp_is_one_thick_oxide_pmos_in_the_resistor_well(facts):
    cell = facts["cell"]
    assert cell["p_gates_in_well"] == 1
    assert cell["p_gate_size"] == [[0.5, 10.0]]
    assert cell["p_channels_outside_oxide"] == 0


def test_ring_and_clamp_implants_keep_clear_of_the_resistor(facts):
    cell = facts["cell"]
    assert cell["extblock_to_psd_under"] == 0
    assert cell["psd_space_under"] == 0
    assert cell["psd_out_of_extblock"] == 0


def test_a_well_margin_halved_is_seen(tmp_path):
    copy = patched_copy("well_margin_halved.patch", tmp_path / "copy")
    cell = klayout_facts("draw_well.py", copy, tmp_path)["cell"]
    assert cell["extblock_to_psd_under"] > 0
    assert cell["psd_space_under"] > 0


def test_every_n_activ_is_within_lu_b_of_a_substrate_tie(facts):
    assert facts["cell"]["n_activ_far_from_ties"] == 0


def test_rows_share_one_diffusion_and_contacts_stay_the_kit_size(facts):
    size = tech.rule("Cnt_a")
    assert facts["cell"]["n_activ_pieces"] == 3
    assert facts["cell"]["activ_contacts"] == [[size, size]]
    assert facts["pmos grid"]["contacts"] == [[size, size]]


def test_cell_is_compact(facts):
    x1, y1, x2, y2 = facts["cell"]["bbox"]
    assert (x2 - x1) * (y2 - y1) < 2500


def test_odd_bends_put_both_heads_below_the_body(facts):
    odd = facts["rhigh b=19"]
    assert odd["p"][3] <= odd["body"][1] and odd["n"][3] <= odd["body"][1]
    assert odd["p"][0] == pytest.approx(odd["body"][0] + 0.02)
    assert odd["n"][2] == pytest.approx(odd["body"][2] - 0.02)
    even = facts["rhigh b=2"]
    assert even["p"][3] <= even["body"][1] and even["n"][1] >= even["body"][3]


def test_capacitor_grid_shares_its_rails(facts):
    grid = facts["pmos grid"]
    assert grid["rows"] == [2, 2, 1]
    assert grid["gate_rails"] == 2 and grid["plate_rails"] == 2
    assert grid["activ_pieces"] == 3
    assert grid["pads_on_gate_rails"] and grid["strips_on_plate_rails"]


def test_ports_are_labelled_on_metal1(built):
    gds, netlist = built
    ports = cells.named("dac_well_supply").circuit.ports
    assert ports == ["VDD", "VSS", "VDDQ"]
    assert labelled_ports(gds, "dac_well_supply") == {port: {"Metal1"} for port in ports}
    assert ports_off_metal(gds, "dac_well_supply", ports) == []
    assert "XRQ VDD VDDQ VDD rhigh w=0.5u l=37.95u b=19" in netlist.read_text()
    assert "XMQ VDDQ VDDQ VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1" in netlist.read_text()


def test_short_devices_share_contacts_and_narrow_ones_are_refused(facts):
    size = tech.rule("Cnt_a")
    assert facts["short grid"]["activ_pieces"] == 2
    assert facts["short grid"]["contacts"] == [[size, size]]
    assert "strips longer than its Activ" in facts["narrow refused"]
