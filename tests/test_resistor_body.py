import subprocess
import sys

import pytest

from cirmap import cells
from cirmap.checks.resistor_body import BodyError, main, resistors, schematic_count, wrong_bodies
from conftest import ROOT

CASES = ROOT / "tests/cases/resistor_body"
CELL = "dac_well_supply"


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    """The schematic netlists that the build writes, from the cell registry's circuits."""
    folder = tmp_path_factory.mktemp("schematics")
    for cell in ("dac_well_supply", "dac_mirror"):
        (folder / f"{cell}.spice").write_text(cells.named(cell).circuit.spice())
    return folder


@pytest.fixture
def check(schematics):
    def run(name, body="VDD", cell=CELL):
        return main([str(CASES / name), "--cell", cell, "--body", body,
                     "--schematic", str(schematics / f"{cell}.spice")])

    return run


# netlists that signoff extracted from the drawn cell, and from a copy without its n-well
def test_body_on_the_well_passes(check, capsys):
    assert check("vdd.spice") == 0
    assert "PASS dac_well_supply: 1 poly resistor with the body on VDD" in capsys.readouterr().out


def test_body_on_the_substrate_fails(check, capsys):
    assert check("vss.spice") == 1
    assert "X3 has its body on VSS, not VDD" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["good_then_bad.spice", "bad_then_good.spice"])
def test_one_bad_resistor_of_two_fails(check, name, capsys):
    found = resistors(CASES / name, CELL)
    assert sorted(r.name for r in found) == ["X10", "X3"]
    assert [r.name for r in wrong_bodies(found, "VDD")] == ["X10"]
    assert check(name) == 1
    output = capsys.readouterr().out
    assert "X10 has its body on VSS" in output and "X3 has" not in output


def test_missing_file_fails(check, capsys):
    assert check("none.spice") == 1
    assert "no netlist at" in capsys.readouterr().out


def test_garbled_line_fails(check, capsys):
    assert check("garbled.spice") == 1
    assert "line 8: cannot read" in capsys.readouterr().out


def test_cut_file_fails(check, capsys):
    assert check("cut.spice") == 1
    assert ".subckt dac_well_supply has no .ends, so the netlist is cut short" in capsys.readouterr().out


def test_empty_netlist_fails(check, capsys):
    assert check("empty.spice") == 1
    assert "the netlist has no .subckt dac_well_supply" in capsys.readouterr().out


def test_cell_without_a_poly_resistor_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(f".subckt {CELL} VDD VSS VDDQ\nCw0 VDD VSS 1e-15\n.ends {CELL}\n")
    with pytest.raises(BodyError, match="no poly resistor in dac_well_supply"):
        resistors(netlist, CELL)


def test_rhigh_without_a_body_fails(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(f".subckt {CELL} VDD VSS VDDQ\nX3 VDDQ VDD rhigh w=0.5u\n.ends\n")
    with pytest.raises(BodyError, match="X3 has 2 nets, not p, n and body"):
        resistors(netlist, CELL)


def test_other_cell_name_fails(capsys):
    assert main([str(CASES / "vdd.spice"), "--cell", "nosuch", "--body", "VDD"]) == 1
    assert "the netlist has no .subckt nosuch" in capsys.readouterr().out


def test_module_exits_non_zero_on_a_bad_body(schematics):
    run = subprocess.run([sys.executable, "-m", "cirmap.checks.resistor_body",
                          str(CASES / "vss.spice"), "--cell", CELL, "--body", "VDD",
                          "--schematic", str(schematics / f"{CELL}.spice")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "body on VSS" in run.stdout


def test_rppd_body_is_checked_as_well(tmp_path, schematics):
    netlist = tmp_path / "mirror.spice"
    netlist.write_text(".subckt dac_mirror VDD VSS IREF VBP VBC\n"
                       "X1 IREF VBC VDD rhigh l=30.25u w=0.5u b=10\n"
                       "X2 vbpr VBP VSS rppd l=34.8u w=0.5u b=60\n.ends\n")
    arguments = ["--cell", "dac_mirror", "--body", "VDD", "--schematic",
                 str(schematics / "dac_mirror.spice")]
    assert main([str(netlist), *arguments]) == 1
    netlist.write_text(netlist.read_text().replace("VBP VSS rppd", "VBP VDD rppd"))
    assert main([str(netlist), *arguments]) == 0


# the drawn mirror holds an rppd on VBP and an rhigh on VBC
def test_whole_mirror_passes(check, capsys):
    assert check(cell="dac_mirror", name="mirror.spice") == 0
    assert "PASS dac_mirror: 2 poly resistors with the body on VDD" in capsys.readouterr().out


def test_model_name_in_capitals_is_checked(check, capsys):
    assert check(cell="dac_mirror", name="capitals.spice") == 1
    assert "X34 has its body on VSS, not VDD" in capsys.readouterr().out
    assert [r.name for r in resistors(CASES / "capitals.spice", "dac_mirror")] == ["X34", "X66"]


@pytest.mark.parametrize("name, count", [("one_fewer.spice", 1), ("one_more.spice", 3)])
def test_one_resistor_fewer_or_more_than_the_circuit_fails(check, capsys, name, count):
    assert check(name, cell="dac_mirror") == 1
    assert (f"FAIL dac_mirror: the netlist holds {count} poly resistors, the schematic 2"
            in capsys.readouterr().out)


def test_count_comes_from_the_cell_registry(schematics):
    assert schematic_count(schematics / "dac_mirror.spice", "dac_mirror") == 2
    assert schematic_count(schematics / "dac_well_supply.spice", "dac_well_supply") == 1


def test_count_takes_in_the_cell_s_own_subcircuits():
    # two legs of one rppd each and an rhigh of the cell's own
    assert schematic_count(CASES / "hierarchy_schematic.spice", "dac_mirror") == 3


@pytest.mark.parametrize("change, message", [
    (("XL1 VBP IREF VDD leg", "XL1 VBP IREF VDD dac_mirror"), "dac_mirror contains itself"),
    ((".ends leg", ""), ".subckt dac_mirror opens inside leg"),
])
def test_unread_schematic_fails(tmp_path, change, message):
    text = (CASES / "hierarchy_schematic.spice").read_text()
    assert text.count(change[0]) == 1
    path = tmp_path / "schematic.spice"
    path.write_text(text.replace(*change))
    with pytest.raises(BodyError, match=message):
        schematic_count(path, "dac_mirror")


def test_schematic_defaults_to_the_build_s_netlist(tmp_path, monkeypatch, schematics, capsys):
    monkeypatch.chdir(tmp_path)
    arguments = [str(CASES / "mirror.spice"), "--cell", "dac_mirror", "--body", "VDD"]
    assert main(arguments) == 1
    assert "no netlist at build/netlist/dac_mirror.spice" in capsys.readouterr().out
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/dac_mirror.spice").write_text(
        (schematics / "dac_mirror.spice").read_text())
    assert main(arguments) == 0
