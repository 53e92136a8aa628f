"""Switch pair that steers one unit's current to OUTP or OUTN."""

from cirmap import cells as registry
from cirmap.circuit import Circuit
from cirmap.devices import Mos

SWITCH = (0.3, 0.4)
PORTS = (
    ("D", "inout"),
    ("GP", "input"),
    ("GN", "input"),
    ("OUTP", "output"),
    ("OUTN", "output"),
    ("VDDQ", "supply"),
)


def switch_name(size=SWITCH):
    if tuple(size) == SWITCH:
        return "dac_switch"
    return f"dac_switch_{registry.size_word(size)}"


def describe(name, size=SWITCH):
    circuit = Circuit(name, PORTS)
    device = Mos("pmosHV", *size)
    circuit.add("MP", device, d="OUTP", g="GP", s="D", b="VDDQ")
    circuit.add("MN", device, d="OUTN", g="GN", s="D", b="VDDQ")
    return circuit


registry.register(
    "dac_switch", "two sg13_hv_pmos of {size[0]:g} by {size[1]:g} um in the quiet well on VDDQ",
    describe, None, switch_name, size=SWITCH)


def switch(size=SWITCH):
    return registry.cell("dac_switch", size=tuple(size))
