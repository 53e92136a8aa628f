import pytest

from cirmap.blocks.dac import UNIT_PORTS
from cirmap.checks.labels import LabelError, labelled_ports, ports_off_metal
from conftest import build_cell


@pytest.fixture(scope="module")
def dac_unit(tmp_path_factory):
    return build_cell("dac_unit", tmp_path_factory.mktemp("build"))


def test_dac_unit_ports_labelled_on_metal1(dac_unit):
    gds, _ = dac_unit
    found = labelled_ports(gds, "dac_unit")
    assert set(found) == set(UNIT_PORTS)
    for port in UNIT_PORTS:
        assert found[port] == {"Metal1"}, port
    assert ports_off_metal(gds, "dac_unit", UNIT_PORTS) == []


def test_dac_unit_netlist_port_order(dac_unit):
    _, netlist = dac_unit
    text = netlist.read_text()
    assert ".subckt dac_unit VDD VBP VBC S D\n" in text
    assert "XM1 S VBP VDD VDD sg13_hv_pmos w=0.6u l=10u ng=1" in text
    assert "XMC D VBC S VDD sg13_hv_pmos w=0.5u l=1u ng=1" in text
    assert " m=" not in text


def _small_gds(path, label_on_metal):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 300))
    where = 500 if label_on_metal else 2000
    cell.shapes(layout.layer(8, 25)).insert(db.Text("A", db.Trans(where, 150)))
    layout.write(str(path))
    return path


def test_label_off_metal_reported(tmp_path):
    gds = _small_gds(tmp_path / "off.gds", label_on_metal=False)
    assert ports_off_metal(gds, "probe", ["A"]) == ["A"]
    gds = _small_gds(tmp_path / "on.gds", label_on_metal=True)
    assert ports_off_metal(gds, "probe", ["A"]) == []


def test_missing_label_reported(tmp_path):
    gds = _small_gds(tmp_path / "on.gds", label_on_metal=True)
    assert ports_off_metal(gds, "probe", ["A", "B"]) == ["B"]


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(LabelError, match="no GDS"):
        labelled_ports(tmp_path / "none.gds", "probe")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n")
    with pytest.raises(LabelError, match="cannot read"):
        labelled_ports(garbled, "probe")
    gds = _small_gds(tmp_path / "on.gds", label_on_metal=True)
    with pytest.raises(LabelError, match="has no cell nokit"):
        labelled_ports(gds, "nokit")
