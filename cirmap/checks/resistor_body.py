"""The body net of every poly resistor in an extracted netlist, which signoff's LVS does not compare."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from cirmap import sim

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


def read(path, cell):
    """The elements of the subcircuit cell of the netlist at path, and the netlist's text."""
    path = Path(path)
    if not path.is_file():
        raise BodyError(f"no netlist at {path}")
    try:
        text = path.read_text()
        return sim.subcircuit(text, cell), text
    except (OSError, UnicodeDecodeError) as error:
        raise BodyError(f"cannot read {path}: {error}") from None
    except sim.NetlistError as error:
        raise BodyError(f"{path}: {error}") from None


def is_poly(element):
    return element.model.lower() in MODELS


def resistors(path, cell):
    """Every poly resistor inside the subcircuit cell of the netlist at path."""
    found = []
    for element in read(path, cell)[0]:
        if not is_poly(element):
            continue
        if len(element.nodes) != 3:
            raise BodyError(f"line {element.line}: {element.name} has {len(element.nodes)} nets, "
                            "not p, n and body")
        found.append(Resistor(element.name, element.nodes))
    if not found:
        raise BodyError(f"{path} has no poly resistor in {cell}")
    return found


def schematic_count(path, cell):
    """Poly resistors in the cell's schematic netlist, those of its own subcircuits included."""
    _, text = read(path, cell)
    defined = {line.split()[1].lower() for _, line in sim.logical_lines(text)
               if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}

    def count(name, outer):
        if name in outer:
            raise BodyError(f"{path}: {name} contains itself")
        try:
            elements = sim.subcircuit(text, name)
        except sim.NetlistError as error:
            raise BodyError(f"{path}: {error}") from None
        total = 0
        for element in elements:
            if element.name[0] in "Xx" and element.model.lower() in defined:
                total += count(element.model.lower(), outer | {name})
            elif is_poly(element):
                total += 1
        return total

    return count(cell.lower(), set())


def wrong_bodies(found, body):
    return [r for r in found if r.body != body]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--body", required=True, help="net that every resistor body must be on")
    parser.add_argument("--schematic", help="the cell's schematic netlist, which the build writes "
                        "from its circuit (default: build/netlist/CELL.spice)")
    arguments = parser.parse_args(argv)
    schematic = arguments.schematic or Path("build/netlist") / f"{arguments.cell}.spice"

    try:
        found = resistors(arguments.netlist, arguments.cell)
        expected = schematic_count(schematic, arguments.cell)
    except BodyError as error:
        print(f"resistor_body FAIL {error}")
        return 1
    failed = False
    if len(found) != expected:
        print(f"resistor_body FAIL {arguments.cell}: the netlist holds {len(found)} poly resistors, "
              f"the schematic {expected}")
        failed = True
    for resistor in wrong_bodies(found, arguments.body):
        print(f"resistor_body FAIL {arguments.cell}: {resistor.name} has its body on "
              f"{resistor.body}, not {arguments.body}")
        failed = True
    if failed:
        return 1
    plural = "" if len(found) == 1 else "s"
    print(f"resistor_body PASS {arguments.cell}: {len(found)} poly resistor{plural} with the body "
          f"on {arguments.body}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
