"""Current-steering core of the slave DAC, so far as a schematic."""

from cirmap import cells as registry
from cirmap.circuit import Circuit
from cirmap.devices import Mos, Resistor
from cirmap.blocks.dac.segmentation import UNIT_CELLS
from cirmap.blocks.dac.switch import SWITCH, switch
from cirmap.blocks.dac.unit import CASCODE, LSB_CELL, unit

REFERENCE_UNITS = 4

# a wide, short cascode in the reference lifts VBC, so the array's LSB cells and cascodes
# share the headroom about evenly
REFERENCE_CASCODE = (4.0, 0.5)

DEFAULTS = {
    "reference_cascode": REFERENCE_CASCODE,
    "series_resistor": (0.5, 340.0),
    "cascode": CASCODE,
    "switch_size": SWITCH,
    "vbp_capacitors": 12,
    "vbc_capacitors": 5,
}
DECOUPLING = (10.0, 10.0)
PSEUDO_RESISTOR = (0.3, 1.0)
VDDQ_CAPACITOR = (10.0, 10.0)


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


def describe(name, reference_cascode, series_resistor, cascode, switch_size, vbp_capacitors,
             vbc_capacitors):
    circuit = Circuit(name, ports())
    pair = switch(switch_size).circuit

    # array units and their switch pairs
    for index, cells in enumerate(UNIT_CELLS):
        source = unit(cells, LSB_CELL, cascode).circuit
        circuit.add(f"U{index}", source, VDD="VDD", VBP="VBP", VBC="VBC", S=f"S{index}",
                    D=f"D{index}")
        circuit.add(f"W{index}", pair, D=f"D{index}", GP=f"SP{index}", GN=f"SN{index}",
                    OUTP="OUTP", OUTN="OUTN", VDDQ="VDDQ")

    # mirror reference, 32 LSB cells on stacked diodes fed by IREF
    reference = unit(8, LSB_CELL, reference_cascode).circuit
    for index in range(REFERENCE_UNITS):
        circuit.add(f"R{index}", reference, VDD="VDD", VBP="VBPR", VBC="IREF", S="VBPR", D="IREF")

    # series resistors to the array bias, which is decoupled to VDD. Their bodies sit in an
    # n-well on VDD, because the poly's capacitance to VSS would bring VDD ripple onto VBP.
    circuit.add("RSP", Resistor("rhigh", *series_resistor), p="VBPR", n="VBP", b="VDD")
    circuit.add("RSC", Resistor("rhigh", *series_resistor), p="IREF", n="VBC", b="VDD")
    capacitor = Mos("pmosHV", *DECOUPLING)
    for index in range(vbp_capacitors):
        circuit.add(f"CP{index}", capacitor, d="VDD", g="VBP", s="VDD", b="VDD")
    for index in range(vbc_capacitors):
        circuit.add(f"CC{index}", capacitor, d="VDD", g="VBC", s="VDD", b="VDD")

    # quiet switch well, fed through a pseudo-resistor
    pseudo = Mos("pmosHV", *PSEUDO_RESISTOR)
    circuit.add("MQA", pseudo, d="VQ", g="VQ", s="VDD", b="VDD")
    circuit.add("MQB", pseudo, d="VQ", g="VQ", s="VDDQ", b="VDDQ")
    circuit.add("CQ", Mos("nmosHV", *VDDQ_CAPACITOR), d="VSS", g="VDDQ", s="VSS", b="VSS")
    return circuit


registry.register(
    "dac_core", "255 LSB cells in 34 cascoded units with switch pairs, a stacked-diode mirror "
    "with a {reference_cascode[0]:g} by {reference_cascode[1]:g} um reference cascode, and "
    "decoupled bias", describe, None, core_name, **DEFAULTS)


def core(**arguments):
    for key in ("reference_cascode", "series_resistor", "cascode", "switch_size"):
        if key in arguments:
            arguments[key] = tuple(arguments[key])
    return registry.cell("dac_core", **arguments)


# the reference unit is signed off alone, because the unit8 bench mirrors from it
registry.publish("dac_unit", cells=8, cascode=REFERENCE_CASCODE)
registry.publish("dac_core")
