import re
from collections import Counter

import pytest

from cirmap.blocks.dac.core import core, unit_form
from cirmap.blocks.dac.mirror import REFERENCE_CORE, REFERENCE_UNITS, mirror
from cirmap.blocks.dac.well import well_supply
from cirmap.blocks.dac.segmentation import UNIT_CELLS
from cirmap.circuit import Circuit
from conftest import ROOT


@pytest.fixture(scope="module")
def netlist():
    return core().circuit.spice()


def flat_devices(circuit, path=""):
    """Kit devices of a circuit with our own subcircuits expanded, as (path, model, nets)."""
    found = []
    for instance in circuit.instances:
        if not instance.netlisted:
            continue
        if isinstance(instance.master, Circuit):
            found += flat_devices(instance.master, f"{path}{instance.name}.")
        else:
            found.append((path + instance.name, instance.master.spice_name, instance))
    return found


def test_unit_counts_of_the_segmentation():
    assert len(UNIT_CELLS) == 34 and sum(UNIT_CELLS) == 255
    assert Counter(UNIT_CELLS) == {8: 31, 4: 1, 2: 1, 1: 1}


def test_lsb_cells_cascodes_and_switches_are_counted(netlist):
    devices = flat_devices(core().circuit)
    lsb = [d for d in devices if re.fullmatch(r"ARRAY\.M\d+_\d+", d[0])]
    active = [d for d in lsb if d[2].net("d").name != "VDD"]
    cascodes = [d for d in devices if re.fullmatch(r"CASCODES\.MC\d+", d[0])]
    switches = [d for d in devices if re.fullmatch(r"SWITCHES\.M[PN]\d+", d[0])]
    reference = [d for d in devices if re.fullmatch(r"REF\.M\d+_\d+", d[0])]
    assert len(active) == 255 and len(cascodes) == 34 and len(switches) == 68
    assert len(reference) == 8 * REFERENCE_UNITS
    assert all(d[2].master.w == 0.6 and d[2].master.l == 10.0 for d in lsb + reference)


def test_core_joins_its_parts_by_the_unit_nets():
    top = core().circuit
    for index in range(len(UNIT_CELLS)):
        assert top.instance("ARRAY").net(f"S{index}").name == f"S{index}"
        assert top.instance("CASCODES").net(f"S{index}").name == f"S{index}"
        assert top.instance("CASCODES").net(f"D{index}").name == f"D{index}"
        assert top.instance("SWITCHES").net(f"D{index}").name == f"D{index}"
        assert top.instance("SWITCHES").net(f"SP{index}").name == f"SP{index}"
    assert top.instance("CASCODES").net("VBC").name == top.instance("REF").net("VBC").name == "VBC"
    assert top.instance("ARRAY").net("VBP").name == top.instance("REF").net("VBP").name == "VBP"
    assert top.instance("SWITCHES").net("VDDQ").name == top.instance("WELL").net("VDDQ").name


def test_each_unit_has_its_cells_in_the_array(netlist):
    # the array's LSB cells on each S net number the unit's cells of the segmentation
    array = core().circuit.instance("ARRAY").master
    counts = Counter(i.net("d").name for i in array.instances
                     if re.fullmatch(r"M\d+_\d+", i.name) and i.net("g").name == "VBP")
    for index, cells in enumerate(UNIT_CELLS):
        assert counts[f"S{index}"] == cells


def test_bench_probes_unit_0(netlist):
    # the core bench reads unit 0's cascode and one of its LSB cells by name
    deck = (ROOT / "benches/dac/core.sp").read_text()
    assert "@n.xdut.xcascodes.xmc0." in deck and "@n.xdut.xarray.xm8_1." in deck
    array = core().circuit.instance("ARRAY").master
    assert array.instance("M8_1").net("d").name == "S0"
    assert core().circuit.instance("CASCODES").master.instance("MC0").net("s").name == "S0"


def test_no_ideal_element_in_the_cell(netlist):
    kit = {"sg13_hv_pmos", "sg13_hv_nmos", "rhigh", "rppd"}
    own = {line.split()[1] for line in netlist.splitlines() if line.startswith(".subckt")}
    assert own >= {"dac_array", "dac_cascode_bank", "dac_switch_bank", "dac_mirror",
                   "dac_well_supply"}
    # continuation lines joined to the line they continue
    joined = netlist.replace("\n+ ", " ")
    for line in joined.splitlines():
        if line.startswith((".", "*")) or not line.strip():
            continue
        assert line[0] == "X", line
        words = [w for w in line.split() if "=" not in w]
        assert words[-1] in kit | own, line
    assert " m=" not in netlist


def test_switch_pairs_sit_in_the_quiet_well():
    devices = flat_devices(core().circuit)
    for path, _, instance in devices:
        if path.startswith("SWITCHES."):
            assert instance.net("b").name == "VDDQ"
    top = core().circuit
    assert top.instance("SWITCHES").net("VDDQ").name == "VDDQ"


def test_unit_form_keeps_each_unit_whole():
    # the topology study edits units one by one in this form
    top = unit_form().circuit
    assert top.name == "dac_core_units"
    assert top.instance("W0").net("GP").name == "SP0" and top.instance("W33").net("GN").name == "SN33"
    assert top.instance("U0").master.name == "dac_unit8"
    other = unit_form(cascode=(2.0, 1.0))
    assert other.name == "dac_core_units_cascode_2x1"
    assert other.circuit.instance("U0").master.name == "dac_unit8_w0p6l10_w2l1"


def test_bias_is_decoupled_to_vdd_and_resistors_sit_on_vdd():
    reference = mirror().circuit
    for prefix, net, count in (("CP", "VBP", 12), ("CC", "VBC", 5)):
        caps = [i for i in reference.instances if i.name.startswith(prefix)]
        assert len(caps) == count
        assert all(i.net("g").name == net and i.net("s").name == "VDD" for i in caps)
    assert reference.instance("RSP").net("p").name == "VBPR"
    assert reference.instance("RSP").net("n").name == "VBP"
    assert reference.instance("RSC").net("p").name == "IREF"
    assert reference.instance("RSC").net("n").name == "VBC"
    for name in ("RSP", "RSC"):
        assert reference.instance(name).net("b").name == "VDD", name


def test_mirror_description_names_the_resistor_on_each_bias():
    reference = mirror().circuit
    kinds = {net: reference.instance(name).master.kind
             for net, name in (("VBP", "RSP"), ("VBC", "RSC"))}
    assert kinds == {"VBP": "rppd", "VBC": "rhigh"}
    for net, kind in kinds.items():
        assert f"{kind} to {net}" in mirror().description


def test_reference_is_stacked_diodes_on_its_own_cascodes():
    reference = mirror().circuit
    cells = [i for i in reference.instances if re.fullmatch(r"M\d+_\d+", i.name)]
    assert len(cells) == 8 * REFERENCE_UNITS == REFERENCE_CORE[0] * REFERENCE_CORE[1]
    assert all(i.net("d").name == i.net("g").name == "VBPR" for i in cells)
    cascodes = [i for i in reference.instances if re.fullmatch(r"MC\d+", i.name)]
    assert len(cascodes) == REFERENCE_UNITS
    for cascode in cascodes:
        assert (cascode.master.w, cascode.master.l) == (4.0, 0.5)
        assert cascode.net("s").name == "VBPR"
        assert cascode.net("d").name == cascode.net("g").name == "IREF"
    dummies = [i for i in reference.instances if i.name.startswith("MD")]
    assert len(dummies) == 2 * (REFERENCE_CORE[0] + REFERENCE_CORE[1]) + 4
    assert all(net.name == "VDD" for i in dummies for net in i.connections.values())
    top = core().circuit
    assert top.instance("REF").master is reference
    assert [top.instance("REF").net(p).name for p in reference.ports] == reference.ports


def test_quiet_well_is_fed_through_rhigh_and_held_to_vss():
    supply = well_supply().circuit
    resistor = supply.instance("RQ")
    assert [resistor.net(t).name for t in ("p", "n", "b")] == ["VDD", "VDDQ", "VDD"]
    caps = [i for i in supply.instances if i.name.startswith("CQ")]
    assert len(caps) == 9 and all(i.master.kind == "nmosHV" for i in caps)
    assert all(i.net("g").name == "VDDQ" and i.net("s").name == i.net("b").name == "VSS"
               for i in caps)
    top = core().circuit
    assert top.instance("WELL").net("VDDQ").name == "VDDQ"
    assert not [i for i in top.instances if i.name.startswith("MQ")]
