"""ngspice runs of our own, and the netlist reader that the post scripts and checks share."""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cirmap import tech

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+at=\s*\S+)?\s*$", re.M)


# element letters that Magic's netlists hold, each with the fewest nodes it takes
ELEMENTS = {"X": 1, "M": 4, "R": 2, "C": 2, "D": 2, "Q": 3}

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SimError(Exception):
    pass


class NetlistError(SimError):
    pass


@dataclass(frozen=True)
class Element:
    """One element line. The last plain word is its model, its subcircuit or its value."""

    line: int
    name: str
    nodes: tuple
    model: str
    params: dict


def corners(limits):
    """The [[corner]] tables of a locked limits file, by name."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"cannot read corners from {limits}: {error}") from None
    table = {c["name"]: c for c in data.get("corner", []) if "name" in c}
    if not table:
        raise SimError(f"{limits} has no [[corner]]")
    return table


def corner_header(corner, **params):
    """Model sections, temperature and parameters of one corner, as signoff loads them."""
    models = tech.kit_root() / "libs.tech/ngspice/models"
    process = corner["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    values = dict(corner.get("params", {}))
    values.update(params)
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def run(deck, folder, files=None, timeout=1200):
    """Run one deck in its own folder on one thread.

    Returns the figures that it printed as 'name = value'.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # OMP_NUM_THREADS alone leaves ngspice starting its own threads for the OSDI models
    kit_init = (tech.kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit_init.rstrip("\n") + "\nset num_threads=1\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, env=env, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice did not finish in {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or re.search(r"error|fatal|could not find|singular matrix", output, re.I):
        raise SimError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return {name: float(value) for name, value in FIGURE.findall(output)}


def figure(figures, name):
    if name not in figures:
        raise SimError(f"the run printed no figure {name}")
    return figures[name]


# netlists
def spice_number(word, unit=""):
    """A SPICE number with its scale suffix, and after it at most the unit given."""
    lowered = word.lower()
    match = NUMBER.match(lowered)
    if not match or lowered[match.end():] not in ("", unit):
        raise NetlistError(f"{word!r} is not a SPICE number")
    value = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{word!r} is not a finite number")
    return value


def logical_lines(text):
    """Lines with their first line numbers, continuations joined, comments and blanks left out."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def element(number, line):
    tokens = line.split()
    letter = tokens[0][0].upper()
    if letter not in ELEMENTS:
        raise NetlistError(f"line {number}: cannot read {line!r}")
    plain = [token for token in tokens if "=" not in token]
    if tokens[:len(plain)] != plain:
        raise NetlistError(f"line {number}: a parameter before the nodes in {line!r}")
    if len(plain) < ELEMENTS[letter] + 2:
        raise NetlistError(f"line {number}: too few nodes in {line!r}")
    params = {}
    for token in tokens[len(plain):]:
        key, _, value = token.partition("=")
        if not key or not value or key.lower() in params:
            raise NetlistError(f"line {number}: cannot read {token!r} in {line!r}")
        params[key.lower()] = value
    return Element(number, plain[0], tuple(plain[1:-1]), plain[-1], params)


def subcircuit(text, cell):
    """The elements of one subcircuit, read through to its .ends.

    A netlist cut anywhere inside the subcircuit has no .ends for it, so it is refused rather
    than read as a smaller circuit.
    """
    elements, inside, found = [], False, False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {number}: a .subckt with no name")
            if inside:
                raise NetlistError(f"line {number}: .subckt {words[1]} opens inside {cell}")
            if words[1].lower() == cell.lower():
                if found:
                    raise NetlistError(f"line {number}: a second .subckt {cell}")
                inside = found = True
        elif inside and keyword == ".ends":
            if len(words) > 1 and words[1].lower() != cell.lower():
                raise NetlistError(f"line {number}: .ends {words[1]} closes .subckt {cell}")
            inside = False
        elif inside:
            elements.append(element(number, line))
    if not found:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    if inside:
        raise NetlistError(f".subckt {cell} has no .ends, so the netlist is cut short")
    return elements
