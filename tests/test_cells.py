import subprocess
import sys
import tomllib

import pytest

from cirmap import cells
from cirmap.blocks.dac.unit import PORTS, unit
from cirmap.circuit import Circuit
from conftest import ROOT


def test_same_arguments_give_the_same_cell():
    assert unit(8) is unit(cells=8)
    assert unit(8).circuit is unit(8, lsb=[0.6, 10.0]).circuit
    assert unit().name == "dac_unit" and unit(8).name == "dac_unit8"
    assert unit(lsb=(0.3, 10.0)).name == "dac_unit_w0p3l10_w0p5l1"


def test_other_sizes_get_their_own_name():
    wide = unit(8, cascode=(2.0, 1.0))
    assert wide.name == "dac_unit8_w0p6l10_w2l1"
    assert "cascode of 2 by 1 um" in wide.description
    top = Circuit("two_units", PORTS)
    top.add("U1", unit(8).circuit, VDD="VDD", VBP="VBP", VBC="VBC", S="S", D="D")
    top.add("U2", wide.circuit, VDD="VDD", VBP="VBP", VBC="VBC", S="S2", D="D")
    text = top.spice()
    assert ".subckt dac_unit8 " in text and ".subckt dac_unit8_w0p6l10_w2l1 " in text


def test_unknown_kind_and_argument_fail():
    with pytest.raises(cells.CellError, match="no cell kind nokit_unit; known: dac_array, dac_cascode_bank, dac_core, "
                       "dac_core_units, dac_mirror, dac_switch, dac_switch_bank, dac_unit, "
                       "dac_well_supply, lsb_array"):
        cells.cell("nokit_unit")
    with pytest.raises(cells.CellError, match="takes no argument fingers"):
        cells.cell("dac_unit", fingers=2)


def test_kind_registered_twice_fails():
    with pytest.raises(cells.CellError, match="registered twice"):
        cells.register("dac_unit", "again", None, None, None)


def test_one_name_for_two_argument_sets_fails(monkeypatch):
    monkeypatch.setattr(cells, "_kinds", dict(cells._kinds))
    monkeypatch.setattr(cells, "_cells", dict(cells._cells))
    kind = cells._kinds["dac_unit"]
    cells.register("clash", "clash", kind.describe, kind.draw, lambda cells: "dac_unit8", cells=2)
    with pytest.raises(cells.CellError, match="cell dac_unit8 is already dac_unit"):
        cells.cell("clash")


def test_unknown_published_name_lists_the_known_ones():
    with pytest.raises(cells.CellError, match="no published cell 'nosuch'; known: dac_unit, dac_unit8, "):
        cells.named("nosuch")


def listed(*views):
    run = subprocess.run([sys.executable, "-m", "cirmap.cells", *views], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout.split(), run.stderr


def test_module_prints_the_published_cells():
    units = ["dac_unit", "dac_unit8", "dac_unit_w0p3l10_w0p5l1", "dac_unit8_w0p6l10_w4l0p5"]
    later = ["lsb_array_c2r2", "dac_array", "ringed_pmos_p", "ringed_pmos_pn"]
    blocks = ["dac_mirror", "dac_well_supply", "dac_cascode_bank", "dac_switch_bank"]
    assert listed() == listed("layout") == (0, units + blocks + later, "")
    assert listed("schematic") == (0, ["dac_core"], "")
    assert [c.name for c in cells.published()] == units + blocks + ["dac_core"] + later
    status, _, error = listed("nokit")
    assert status == 1 and "say layout or schematic, not 'nokit'" in error


def test_signoff_configuration_lists_the_published_cells():
    config = tomllib.loads((ROOT / "signoff/dac.toml").read_text())
    assert config["library"]["cells"] == [c.name for c in cells.published() if c.drawn]
    listed_cells = {c["name"]: c for c in config["cell"]}
    for made in cells.published():
        if made.drawn:
            assert listed_cells[made.name]["ports"].split() == made.circuit.ports, made.name
        else:
            assert listed_cells[made.name]["layout"] == ""
            assert listed_cells[made.name]["schematic"] == f"build/netlist/{made.name}.spice"


def test_every_published_port_has_a_direction():
    for made in cells.published():
        assert set(made.circuit.directions) == set(made.circuit.ports)
    assert unit().circuit.directions["D"] == "output"
    assert unit().circuit.directions["VDD"] == "supply"


def test_cells_are_described_when_first_asked_for():
    code = ("from cirmap import cells\n"
            "from cirmap.blocks.dac import array\n"
            "made = cells.published()\n"
            "print(sum(c.described for c in made), array.placement.cache_info().currsize)\n"
            "circuit = cells.named('dac_array').circuit\n"
            "print(circuit is cells.named('dac_array').circuit, array.placement.cache_info().currsize)\n")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split("\n")[:2] == ["0 0", "True 1"]


def test_a_misnamed_circuit_fails_when_described(monkeypatch):
    monkeypatch.setattr(cells, "_kinds", dict(cells._kinds))
    monkeypatch.setattr(cells, "_cells", dict(cells._cells))
    kind = cells._kinds["dac_unit"]
    cells.register("misnamed", "misnamed", lambda name: kind.describe("dac_unit", **kind.defaults),
                   None, lambda: "misnamed_cell")
    made = cells.cell("misnamed")
    with pytest.raises(cells.CellError, match="named its circuit dac_unit, not misnamed_cell"):
        made.circuit


@pytest.mark.parametrize("cells_asked", [2.5, 0, -1, True, "8", None])
def test_unit_refuses_a_count_that_is_no_whole_number(cells_asked):
    with pytest.raises(ValueError, match=f"whole number of LSB cells, at least 1, not {cells_asked!r}"):
        unit(cells_asked)


@pytest.mark.parametrize("size", [0.6, (0.6,), (0.6, "10"), (0.6, 10.0, 1.0)])
def test_unit_refuses_a_size_that_is_no_w_and_l(size):
    with pytest.raises(ValueError, match="size must be a W and an L in um"):
        unit(8, lsb=size)


def test_the_mirror_publishes_its_reference_unit():
    code = ("import cirmap.blocks.dac.mirror\nfrom cirmap import cells\n"
            "print(' '.join(c.name for c in cells._published))\n")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["dac_unit", "dac_unit8", "dac_unit_w0p3l10_w0p5l1",
                                  "dac_unit8_w0p6l10_w4l0p5", "dac_mirror"]


@pytest.mark.parametrize("first", ["cirmap.blocks.rings", "cirmap.blocks.dac.array", "cirmap.cells"])
def test_published_order_is_the_same_whichever_module_comes_first(first):
    code = (f"import {first}\nfrom cirmap import cells\n"
            "print(' '.join(c.name for c in cells.published()))\n")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == [c.name for c in cells.published()]
