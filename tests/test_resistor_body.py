import subprocess
import sys

import pytest

from cirmap.checks.resistor_body import BodyError, drawn_count, main, resistors, wrong_bodies
from conftest import ROOT

CASES = ROOT / "tests/cases/resistor_body"
CELL = "dac_well_supply"


def check(name, body="VDD", cell=CELL):
    return main([str(CASES / name), "--cell", cell, "--body", body])


# netlists that signoff extracted from the drawn cell, and from a copy without its n-well
def test_body_on_the_well_passes(capsys):
    assert check("vdd.spice") == 0
    assert "PASS dac_well_supply: 1 poly resistors with the body on VDD" in capsys.readouterr().out


def test_body_on_the_substrate_fails(capsys):
    assert check("vss.spice") == 1
    assert "X3 has its body on VSS, not VDD" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["good_then_bad.spice", "bad_then_good.spice"])
def test_one_bad_resistor_of_two_fails(name, capsys):
    found = resistors(CASES / name, CELL)
    assert sorted(r.name for r in found) == ["X10", "X3"]
    assert [r.name for r in wrong_bodies(found, "VDD")] == ["X10"]
    assert check(name) == 1
    output = capsys.readouterr().out
    assert "X10 has its body on VSS" in output and "X3 has" not in output


def test_missing_file_fails(capsys):
    assert check("none.spice") == 1
    assert "no netlist at" in capsys.readouterr().out


def test_garbled_line_fails(capsys):
    assert check("garbled.spice") == 1
    assert "line 8: cannot read" in capsys.readouterr().out


def test_cut_file_fails(capsys):
    assert check("cut.spice") == 1
    assert ".subckt dac_well_supply has no .ends, so the netlist is cut short" in capsys.readouterr().out


def test_empty_netlist_fails(capsys):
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


def test_module_exits_non_zero_on_a_bad_body():
    run = subprocess.run([sys.executable, "-m", "cirmap.checks.resistor_body",
                          str(CASES / "vss.spice"), "--cell", CELL, "--body", "VDD"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "body on VSS" in run.stdout


def test_rppd_body_is_checked_as_well(tmp_path):
    netlist = tmp_path / "mirror.spice"
    netlist.write_text(".subckt dac_mirror VDD VSS IREF VBP VBC\n"
                       "X1 IREF VBC VDD rhigh l=30.25u w=0.5u b=10\n"
                       "X2 vbpr VBP VSS rppd l=34.8u w=0.5u b=60\n.ends\n")
    assert main([str(netlist), "--cell", "dac_mirror", "--body", "VDD"]) == 1
    netlist.write_text(netlist.read_text().replace("VBP VSS rppd", "VBP VDD rppd"))
    assert main([str(netlist), "--cell", "dac_mirror", "--body", "VDD"]) == 0


# the drawn mirror holds an rppd on VBP and an rhigh on VBC
def mirror(name):
    return check(name, cell="dac_mirror")


def test_whole_mirror_passes(capsys):
    assert mirror("mirror.spice") == 0
    assert "PASS dac_mirror: 2 poly resistors with the body on VDD" in capsys.readouterr().out


def test_model_name_in_capitals_is_checked(capsys):
    assert mirror("capitals.spice") == 1
    assert "X34 has its body on VSS, not VDD" in capsys.readouterr().out
    assert [r.name for r in resistors(CASES / "capitals.spice", "dac_mirror")] == ["X34", "X66"]


@pytest.mark.parametrize("name, count", [("one_fewer.spice", 1), ("one_more.spice", 3)])
def test_one_resistor_fewer_or_more_than_the_circuit_fails(capsys, name, count):
    assert mirror(name) == 1
    assert (f"FAIL dac_mirror: the netlist holds {count} poly resistors, the circuit 2"
            in capsys.readouterr().out)


def test_count_comes_from_the_cell_registry():
    assert drawn_count("dac_mirror") == 2
    assert drawn_count("dac_well_supply") == 1
    with pytest.raises(BodyError, match="no published cell 'nosuch'"):
        drawn_count("nosuch")
