import pytest

from cirmap import cells
from cirmap.checks.labels import LabelError, labelled_ports, ports_off_metal
from conftest import build_cell

PUBLISHED = [c.name for c in cells.published() if c.drawn]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    return {name: build_cell(name, folder) for name in PUBLISHED}


@pytest.fixture
def dac_unit(built):
    return built["dac_unit"]


# ports that leave an array, the mirror or a bank across its guard ring, so on Metal2; every
# other port is on Metal1. The mirror's VDD is on both, the bus and the wires beside its bias
# pins, and the switch bank's OUTP trunk is on Metal3
UNITS = range(34)
METAL2 = {
    "dac_array": {"VBP"} | {f"S{unit}" for unit in UNITS},
    "lsb_array_c2r2": {"VBP"},
    "dac_mirror": {"VBP", "VBC", "IREF"},
    "dac_cascode_bank": {"VDD", "VBC"} | {f"{net}{unit}" for net in "SD" for unit in UNITS},
    "dac_switch_bank": {"VDDQ", "OUTN"} | {f"{net}{unit}" for net in ("D", "SP", "SN")
                                           for unit in UNITS},
}
METAL3 = {"dac_switch_bank": {"OUTP"}}
BOTH = {"dac_mirror": {"VDD"}}


@pytest.mark.parametrize("name", PUBLISHED)
def test_every_port_labelled_on_its_metal(built, name):
    gds, _ = built[name]
    ports = cells.named(name).circuit.ports
    found = labelled_ports(gds, name)
    assert set(found) == set(ports)
    for port in ports:
        metal = {"Metal2"} if port in METAL2.get(name, ()) else {"Metal1"}
        if port in METAL3.get(name, ()):
            metal = {"Metal3"}
        if port in BOTH.get(name, ()):
            metal = {"Metal1", "Metal2"}
        assert found[port] == metal, port
    assert ports_off_metal(gds, name, ports) == []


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
