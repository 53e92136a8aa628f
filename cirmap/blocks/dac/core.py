"""Current-steering core of the slave DAC, so far as a schematic."""

from cirmap import cells as registry
from cirmap.circuit import Circuit
from cirmap.blocks.dac.mirror import REFERENCE_CASCODE, mirror
from cirmap.blocks.dac.well import well_supply
from cirmap.blocks.dac.segmentation import UNIT_CELLS
from cirmap.blocks.dac.switch import SWITCH, switch
from cirmap.blocks.dac.unit import CASCODE, LSB_CELL, unit

DEFAULTS = {
    "cascode": CASCODE,
    "switch_size": SWITCH,
}


def ports():
    fixed = [("VDD", "supply"), ("VSS", "ground"), ("IREF", "input"), ("OUTP", "output"),
             ("OUTN", "output"), ("VBP", "inout"), ("VBC", "inout")]
    gates = [(f"SP{index}", "input") for index in range(len(UNIT_CELLS))]
    gates += [(f"SN{index}", "input") for index in range(len(UNIT_CELLS))]
    return fixed + gates


def core_name(**arguments):
    changed = [key for key, value in DEFAULTS.items() if arguments[key] != value]
    words = []
    for key in changed:
        value = arguments[key]
        if isinstance(value, tuple):
            value = "x".join(registry.number_word(v) for v in value)
        words.append(f"{key}_{value}")
    return "_".join(["dac_core"] + words)


def describe(name, cascode, switch_size):
    circuit = Circuit(name, ports())
    pair = switch(switch_size).circuit

    # array units and their switch pairs
    for index, cells in enumerate(UNIT_CELLS):
        source = unit(cells, LSB_CELL, cascode).circuit
        circuit.add(f"U{index}", source, VDD="VDD", VBP="VBP", VBC="VBC", S=f"S{index}",
                    D=f"D{index}")
        circuit.add(f"W{index}", pair, D=f"D{index}", GP=f"SP{index}", GN=f"SN{index}",
                    OUTP="OUTP", OUTN="OUTN", VDDQ="VDDQ")

    # bias from IREF, and the quiet well's supply
    circuit.add("REF", mirror().circuit, VDD="VDD", VSS="VSS", IREF="IREF", VBP="VBP", VBC="VBC")
    circuit.add("WELL", well_supply().circuit, VDD="VDD", VSS="VSS", VDDQ="VDDQ")
    return circuit


registry.register(
    "dac_core", "255 LSB cells in 34 cascoded units on {cascode[0]:g} by {cascode[1]:g} um "
    "cascodes with switch pairs, the drawn mirror and the quiet well's supply", describe, None,
    core_name, **DEFAULTS)


def core(**arguments):
    for key in ("cascode", "switch_size"):
        if key in arguments:
            arguments[key] = tuple(arguments[key])
    return registry.cell("dac_core", **arguments)


# the reference unit is signed off alone, because the unit8 bench mirrors from it
registry.publish("dac_unit", cells=8, cascode=REFERENCE_CASCODE)
registry.publish("dac_core")
