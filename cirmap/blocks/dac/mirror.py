"""Reference of the DAC core: stacked diodes fed by IREF, series resistors and decoupled bias."""

from cirmap import cells as registry
from cirmap.blocks.dac.unit import LSB_CELL
from cirmap.circuit import Circuit, Sites
from cirmap.devices import GuardRing, Mos, Resistor

REFERENCE_UNITS = 4
REFERENCE_CORE = (8, 4)

# a wide, short cascode in the reference lifts VBC, so the array's LSB cells and cascodes
# share the headroom about evenly
REFERENCE_CASCODE = (4.0, 0.5)

# rhigh of 0.5 um in stripes joined by the PCell's bends, about 1.1 MOhm at tt
SERIES_RESISTOR = (0.5, 37.0, 9)
DECOUPLING = (10.0, 10.0)
VBP_CAPACITORS = 12
VBC_CAPACITORS = 5

PORTS = (("VDD", "supply"), ("VSS", "ground"), ("IREF", "input"), ("VBP", "output"),
         ("VBC", "output"))


def describe(name):
    circuit = Circuit(name, PORTS, sites=Sites(*REFERENCE_CORE, _sites()))
    cell = Mos("pmosHV", *LSB_CELL)
    columns, rows = REFERENCE_CORE

    # reference cells, diode-connected on VBPR, and the array's dummy ring around them
    for row in range(rows):
        for column in range(columns):
            circuit.add(f"M{column}_{row}", cell, d="VBPR", g="VBPR", s="VDD", b="VDD")
    for row in range(rows + 2):
        for column in range(columns + 2):
            if column in (0, columns + 1) or row in (0, rows + 1):
                circuit.add(f"MD{column}_{row}", cell, d="VDD", g="VDD", s="VDD", b="VDD")

    # one diode-connected cascode for each reference unit of 8 cells
    cascode = Mos("pmosHV", *REFERENCE_CASCODE)
    for index in range(REFERENCE_UNITS):
        circuit.add(f"MC{index}", cascode, d="IREF", g="IREF", s="VBPR", b="VDD")

    # series resistors to the array's bias. Their bodies sit in the n-well on VDD, because
    # the poly's capacitance to the substrate would bring VDD ripple onto VBP.
    resistor = Resistor("rhigh", SERIES_RESISTOR[0], SERIES_RESISTOR[1], SERIES_RESISTOR[2])
    circuit.add("RSP", resistor, p="VBPR", n="VBP", b="VDD")
    circuit.add("RSC", resistor, p="IREF", n="VBC", b="VDD")

    # decoupling to VDD, so that the bias follows the supply
    capacitor = Mos("pmosHV", *DECOUPLING)
    for index in range(VBP_CAPACITORS):
        circuit.add(f"CP{index}", capacitor, d="VDD", g="VBP", s="VDD", b="VDD")
    for index in range(VBC_CAPACITORS):
        circuit.add(f"CC{index}", capacitor, d="VDD", g="VBC", s="VDD", b="VDD")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    return circuit


def _sites():
    columns, rows = REFERENCE_CORE
    return {(column, row): "VBPR" for column in range(columns) for row in range(rows)}


registry.register(
    "dac_mirror", "32 reference LSB cells on stacked diodes with four 4 by 0.5 um cascodes, "
    "rhigh to VBP and VBC, decoupled to VDD, in a p+ guard ring", describe, None,
    lambda: "dac_mirror")


def mirror():
    return registry.cell("dac_mirror")

registry.publish("dac_mirror")
