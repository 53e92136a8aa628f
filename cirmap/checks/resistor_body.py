"""The body net of every poly resistor in an extracted netlist, which signoff's LVS does not compare."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from cirmap import cells, sim
from cirmap.circuit import Circuit
from cirmap.devices import Resistor as ResistorDevice

MODELS = ("rhigh", "rppd", "rsil")


class BodyError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    nets: tuple

    @property
    def body(self):
        return self.nets[2]


def resistors(path, cell):
    """Every poly resistor inside the subcircuit cell of the netlist at path."""
    path = Path(path)
    if not path.is_file():
        raise BodyError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BodyError(f"cannot read {path}: {error}") from None
    try:
        elements = sim.subcircuit(text, cell)
    except sim.NetlistError as error:
        raise BodyError(f"{path}: {error}") from None

    found = []
    for element in elements:
        if element.model.lower() not in MODELS:
            continue
        if len(element.nodes) != 3:
            raise BodyError(f"line {element.line}: {element.name} has {len(element.nodes)} nets, "
                            "not p, n and body")
        found.append(Resistor(element.name, element.nodes))
    if not found:
        raise BodyError(f"{path} has no poly resistor in {cell}")
    return found


def drawn_count(cell):
    """Poly resistors in the cell's circuit, those of its own subcircuits included."""
    try:
        circuit = cells.named(cell).circuit
    except cells.CellError as error:
        raise BodyError(str(error)) from None

    def count(circuit):
        total = 0
        for instance in circuit.instances:
            if isinstance(instance.master, Circuit):
                total += count(instance.master)
            elif isinstance(instance.master, ResistorDevice) and instance.master.kind in MODELS:
                total += 1
        return total

    return count(circuit)


def wrong_bodies(found, body):
    return [r for r in found if r.body != body]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--body", required=True, help="net that every resistor body must be on")
    arguments = parser.parse_args(argv)

    try:
        found = resistors(arguments.netlist, arguments.cell)
        expected = drawn_count(arguments.cell)
    except BodyError as error:
        print(f"resistor_body FAIL {error}")
        return 1
    failed = False
    if len(found) != expected:
        print(f"resistor_body FAIL {arguments.cell}: the netlist holds {len(found)} poly resistors, "
              f"the circuit {expected}")
        failed = True
    for resistor in wrong_bodies(found, arguments.body):
        print(f"resistor_body FAIL {arguments.cell}: {resistor.name} has its body on "
              f"{resistor.body}, not {arguments.body}")
        failed = True
    if failed:
        return 1
    print(f"resistor_body PASS {arguments.cell}: {len(found)} poly resistors with the body on "
          f"{arguments.body}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
