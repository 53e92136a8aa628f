"""Supply of the switches' quiet well: VDD through rhigh, held by MOS capacitance to VSS."""

from cirmap import cells as registry
from cirmap.circuit import Circuit
from cirmap.devices import GuardRing, Mos, Resistor

# about 2.5 MOhm against about 4 pF, a corner near 16 kHz
WELL_RESISTOR = (0.5, 42.0, 19)
CAPACITOR = (10.0, 10.0)
CAPACITORS = 9

PORTS = (("VDD", "supply"), ("VSS", "ground"), ("VDDQ", "output"))


def describe(name):
    circuit = Circuit(name, PORTS)
    circuit.add("RQ", Resistor("rhigh", *WELL_RESISTOR), p="VDD", n="VDDQ", b="VDD")
    capacitor = Mos("nmosHV", *CAPACITOR)
    for index in range(CAPACITORS):
        circuit.add(f"CQ{index}", capacitor, d="VSS", g="VDDQ", s="VSS", b="VSS")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    return circuit


registry.register(
    "dac_well_supply", "rhigh from VDD to VDDQ in an n-well on VDD and nmosHV capacitors from "
    "VDDQ to VSS, in a p+ guard ring", describe, None, lambda: "dac_well_supply")


def well_supply():
    return registry.cell("dac_well_supply")

registry.publish("dac_well_supply")
