"""Current-steering core of the slave DAC, so far as a schematic of its drawn parts."""

from cirmap import cells as registry
from cirmap.circuit import Circuit
from cirmap.blocks.dac.banks import cascode_bank, switch_bank
from cirmap.blocks.dac.mirror import mirror
from cirmap.blocks.dac.well import well_supply
from cirmap.blocks.dac.segmentation import UNIT_CELLS
from cirmap.blocks.dac.switch import SWITCH, switch
from cirmap.blocks.dac.unit import CASCODE, LSB_CELL, unit


def ports():
    fixed = [("VDD", "supply"), ("VSS", "ground"), ("IREF", "input"), ("OUTP", "output"),
             ("OUTN", "output"), ("VBP", "inout"), ("VBC", "inout")]
    gates = [(f"SP{index}", "input") for index in range(len(UNIT_CELLS))]
    gates += [(f"SN{index}", "input") for index in range(len(UNIT_CELLS))]
    return fixed + gates


def describe(name):
    circuit = Circuit(name, ports())
    units = range(len(UNIT_CELLS))
    sources = {f"S{index}": f"S{index}" for index in units}
    drains = {f"D{index}": f"D{index}" for index in units}
    gates = {f"{side}{index}": f"{side}{index}" for side in ("SP", "SN") for index in units}

    array = registry.cell("dac_array").circuit
    circuit.add("ARRAY", array, VDD="VDD", VSS="VSS", VBP="VBP", **sources)
    circuit.add("CASCODES", cascode_bank().circuit, VDD="VDD", VSS="VSS", VBC="VBC", **sources,
                **drains)
    circuit.add("SWITCHES", switch_bank().circuit, VDDQ="VDDQ", VSS="VSS", OUTP="OUTP",
                OUTN="OUTN", **drains, **gates)

    # bias from IREF, and the quiet well's supply
    circuit.add("REF", mirror().circuit, VDD="VDD", VSS="VSS", IREF="IREF", VBP="VBP", VBC="VBC")
    circuit.add("WELL", well_supply().circuit, VDD="VDD", VSS="VSS", VDDQ="VDDQ")
    return circuit


registry.register(
    "dac_core", "the current-source array, the cascode and switch banks, the mirror and the "
    "quiet well's supply", describe, None, lambda: "dac_core")


def core():
    return registry.cell("dac_core")


# The topology study's form of the core: every unit a subcircuit of its own with its cascode,
# beside its own switch pair, so that a study can edit one unit or its cascode alone.
UNIT_FORM_DEFAULTS = {
    "cascode": CASCODE,
    "switch_size": SWITCH,
}


def unit_form_name(**arguments):
    changed = [key for key, value in UNIT_FORM_DEFAULTS.items() if arguments[key] != value]
    words = []
    for key in changed:
        value = arguments[key]
        if isinstance(value, tuple):
            value = "x".join(registry.number_word(v) for v in value)
        words.append(f"{key}_{value}")
    return "_".join(["dac_core_units"] + words)


def describe_unit_form(name, cascode, switch_size):
    circuit = Circuit(name, ports())
    pair = switch(switch_size).circuit
    for index, cells in enumerate(UNIT_CELLS):
        source = unit(cells, LSB_CELL, cascode).circuit
        circuit.add(f"U{index}", source, VDD="VDD", VBP="VBP", VBC="VBC", S=f"S{index}",
                    D=f"D{index}")
        circuit.add(f"W{index}", pair, D=f"D{index}", GP=f"SP{index}", GN=f"SN{index}",
                    OUTP="OUTP", OUTN="OUTN", VDDQ="VDDQ")
    circuit.add("REF", mirror().circuit, VDD="VDD", VSS="VSS", IREF="IREF", VBP="VBP", VBC="VBC")
    circuit.add("WELL", well_supply().circuit, VDD="VDD", VSS="VSS", VDDQ="VDDQ")
    return circuit


registry.register(
    "dac_core_units", "255 LSB cells in 34 units, each on its own {cascode[0]:g} by "
    "{cascode[1]:g} um cascode beside its own switch pair, with the mirror and the quiet "
    "well's supply", describe_unit_form, None, unit_form_name, **UNIT_FORM_DEFAULTS)


def unit_form(**arguments):
    for key in ("cascode", "switch_size"):
        if key in arguments:
            arguments[key] = tuple(arguments[key])
    return registry.cell("dac_core_units", **arguments)


registry.publish("dac_core")
