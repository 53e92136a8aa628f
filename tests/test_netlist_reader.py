import pytest

from cirmap import sim
from cirmap.sim import NetlistError, spice_number, subcircuit
from conftest import ROOT

CASES = ROOT / "tests/cases/netlist"


def two_cells():
    return (CASES / "two_cells.spice").read_text()


# whole netlists
def test_elements_of_the_named_subcircuit():
    elements = subcircuit(two_cells(), "outer")
    assert [e.name for e in elements] == ["X1", "C1", "Rw"]
    mos = elements[0]
    assert mos.line == 6 and mos.nodes == ("OUT", "VDD", "VSS", "VDD")
    assert mos.model == "sg13_hv_pmos" and mos.params == {"w": "0.5u", "l": "1u", "m": "2"}
    assert elements[1].nodes == ("OUT", "VSS") and elements[1].model == "1.5f"
    assert [e.name for e in subcircuit(two_cells(), "inner")] == ["R1"]


def test_subcircuit_names_match_without_regard_to_case():
    assert len(subcircuit(two_cells(), "OUTER")) == 3
    assert len(subcircuit(two_cells(), "Inner")) == 1


def test_lines_outside_the_subcircuit_are_not_read():
    text = two_cells().replace("R1 A B 10", "?1 A B 10")
    assert len(subcircuit(text, "outer")) == 3
    with pytest.raises(NetlistError, match="line 3: cannot read"):
        subcircuit(text, "inner")


# cut, missing and garbled netlists
def test_cut_case_fails():
    with pytest.raises(NetlistError, match="outer has no .ends, so the netlist is cut short"):
        subcircuit((CASES / "cut.spice").read_text(), "outer")
    assert len(subcircuit((CASES / "cut.spice").read_text(), "inner")) == 1


def test_netlist_cut_at_any_line_before_the_ends_fails():
    lines = two_cells().splitlines(keepends=True)
    ends = lines.index(".ends outer\n")
    for count in range(ends):
        with pytest.raises(NetlistError, match="no .subckt outer|has no .ends"):
            subcircuit("".join(lines[:count]), "outer")
    assert len(subcircuit("".join(lines[:ends + 1]), "outer")) == 3


def test_garbled_case_fails():
    with pytest.raises(NetlistError, match=r"line 8: cannot read '\?1 OUT VSS 1.5f'"):
        subcircuit((CASES / "garbled.spice").read_text(), "outer")


def test_missing_subcircuit_and_empty_netlist_fail():
    with pytest.raises(NetlistError, match="the netlist has no .subckt nosuch"):
        subcircuit(two_cells(), "nosuch")
    with pytest.raises(NetlistError, match="the netlist has no .subckt outer"):
        subcircuit("", "outer")


@pytest.mark.parametrize("change, message", [
    (("C1 OUT VSS 1.5f", "K1 OUT VSS 1.5f"), "line 8: cannot read"),
    (("C1 OUT VSS 1.5f", ".param x=1"), "line 8: cannot read"),
    (("C1 OUT VSS 1.5f", "C1 OUT 1.5f"), "line 8: too few nodes"),
    (("C1 OUT VSS 1.5f", "C1 OUT w=1 VSS 1.5f"), "line 8: a parameter before the nodes"),
    (("+ l=1u m=2", "+ l=1u m=2 l=2u"), "line 6: cannot read 'l=2u'"),
    (("+ l=1u m=2", "+ l=1u m="), "line 6: cannot read 'm='"),
    ((".ends outer", ".ends inner"), "line 10: .ends inner closes .subckt outer"),
    (("C1 OUT VSS 1.5f", ".subckt deeper A"), "line 8: .subckt deeper opens inside outer"),
    ((".ends outer", ".ends outer\n.subckt OUTER A\n.ends"), "line 11: a second .subckt outer"),
    ((".subckt inner A B", ".subckt"), "line 2: a .subckt with no name"),
])
def test_garbled_lines_fail(change, message):
    text = two_cells()
    assert text.count(change[0]) == 1
    with pytest.raises(NetlistError, match=message):
        subcircuit(text.replace(*change), "outer")


def test_continuation_with_no_line_before_it_fails():
    with pytest.raises(NetlistError, match="line 1: a continuation with no line before it"):
        subcircuit("+ l=1u\n" + two_cells(), "outer")


def test_reader_errors_are_simulation_errors():
    # the post scripts that catch sim.SimError catch these as well
    assert issubclass(NetlistError, sim.SimError)


# numbers
@pytest.mark.parametrize("word, unit, value", [
    ("5f", "", 5e-15), ("5f", "f", 5e-15), ("5ff", "f", 5e-15), ("1.2meg", "", 1.2e6),
    ("1.2MEG", "", 1.2e6), ("20ohm", "ohm", 20.0), ("1kohm", "ohm", 1e3), ("4.22538e-15", "", 4.22538e-15),
    (".5u", "", 5e-7), ("-3", "", -3.0), ("0", "", 0.0), ("2m", "", 2e-3),
])
def test_spice_numbers(word, unit, value):
    assert spice_number(word, unit) == pytest.approx(value)


@pytest.mark.parametrize("word, unit", [
    ("0.5q", "f"), ("1.2.3f", "f"), ("", ""), ("f", "f"), ("1e", ""), ("nan", ""), ("inf", ""),
    ("1e999", ""), ("20ohm", ""), ("VBP", ""), ("{vdd}", ""), ("1 ", ""),
])
def test_bad_spice_numbers_fail(word, unit):
    with pytest.raises(NetlistError):
        spice_number(word, unit)
