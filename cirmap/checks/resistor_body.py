"""The body net of every poly resistor in an extracted netlist, which signoff's LVS does not compare."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

MODELS = ("rhigh", "rppd", "rsil")

# element letters that Magic's netlists hold, each with the fewest nets it takes
ELEMENTS = {"X": 1, "M": 4, "R": 2, "C": 2, "D": 2, "Q": 3}


class BodyError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    nets: tuple

    @property
    def body(self):
        return self.nets[2]


def _lines(text):
    """Logical lines with their first line numbers, continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BodyError(f"line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def _element(number, line):
    """Name, nets and model of one element line."""
    tokens = line.split()
    letter = tokens[0][0].upper()
    if letter not in ELEMENTS:
        raise BodyError(f"line {number}: cannot read {line!r}")
    plain = [t for t in tokens if "=" not in t]
    if tokens[:len(plain)] != plain:
        raise BodyError(f"line {number}: a parameter before the nets in {line!r}")
    if len(plain) < ELEMENTS[letter] + 2:
        raise BodyError(f"line {number}: too few nets in {line!r}")
    return plain[0], tuple(plain[1:-1]), plain[-1]


def resistors(path, cell):
    """Every poly resistor inside the subcircuit cell of the netlist at path."""
    path = Path(path)
    if not path.is_file():
        raise BodyError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BodyError(f"cannot read {path}: {error}") from None

    found, inside, closed = [], False, False
    for number, line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BodyError(f"line {number}: a .subckt with no name")
            inside = words[1] == cell
            continue
        if keyword == ".ends":
            closed = closed or inside
            inside = False
            continue
        if keyword.startswith("."):
            continue
        name, nets, model = _element(number, line)
        if not inside or model not in MODELS:
            continue
        if len(nets) != 3:
            raise BodyError(f"line {number}: {name} has {len(nets)} nets, not p, n and body")
        found.append(Resistor(name, nets))
    if not closed:
        raise BodyError(f"{path} has no whole .subckt {cell}")
    if not found:
        raise BodyError(f"{path} has no poly resistor in {cell}")
    return found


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
    except BodyError as error:
        print(f"resistor_body FAIL {error}")
        return 1
    wrong = wrong_bodies(found, arguments.body)
    for resistor in wrong:
        print(f"resistor_body FAIL {arguments.cell}: {resistor.name} has its body on "
              f"{resistor.body}, not {arguments.body}")
    if wrong:
        return 1
    print(f"resistor_body PASS {arguments.cell}: {len(found)} poly resistors with the body on "
          f"{arguments.body}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
