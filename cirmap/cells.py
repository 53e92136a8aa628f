"""The one registry of cell kinds and of the cells that the build draws."""

import importlib
import sys
from dataclasses import dataclass

from cirmap.geometry import require_length

# modules that register cell kinds, each loaded once when the registry is first asked
BLOCKS = ("cirmap.blocks.dac.unit", "cirmap.blocks.dac.switch", "cirmap.blocks.dac.mirror",
          "cirmap.blocks.dac.well", "cirmap.blocks.dac.banks",
          "cirmap.blocks.dac.core", "cirmap.blocks.dac.array",
          "cirmap.blocks.rings")


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    description: str
    describe: object
    draw: object
    naming: object
    defaults: dict


class Cell:
    """A cell of a kind for one set of arguments, described the first time its circuit is asked for."""

    __slots__ = ("name", "kind", "arguments", "_circuit")

    def __init__(self, name, kind, arguments):
        self.name = name
        self.kind = kind
        self.arguments = arguments
        self._circuit = None

    def __repr__(self):
        return f"Cell({self.name}, {self.kind.name})"

    @property
    def circuit(self):
        if self._circuit is None:
            circuit = self.kind.describe(self.name, **self.arguments)
            if circuit.name != self.name:
                raise CellError(f"cell kind {self.kind.name} named its circuit {circuit.name}, "
                                f"not {self.name}")
            self._circuit = circuit
        return self._circuit

    @property
    def described(self):
        return self._circuit is not None

    @property
    def description(self):
        return self.kind.description.format(**self.arguments)

    @property
    def drawn(self):
        return self.kind.draw is not None

    def draw(self, layout, x=0.0, y=0.0):
        """Draw the cell into layout with its origin at (x, y)."""
        if not self.drawn:
            raise CellError(f"cell {self.name} has a schematic and no layout yet")
        require_length(f"{self.name} x", x, CellError)
        require_length(f"{self.name} y", y, CellError)
        return self.kind.draw(layout, self.circuit, x, y)


_kinds = {}
_cells = {}
_published = []


def number_word(value):
    """A length as it goes into a cell name: 0.6 becomes 0p6."""
    return f"{value:g}".replace(".", "p")


def size_word(size):
    """A device's W and L as they go into a cell name: (0.6, 10.0) becomes w0p6l10."""
    width, length = size
    return f"w{number_word(width)}l{number_word(length)}"


def register(name, description, describe, draw, naming, **defaults):
    if name in _kinds:
        raise CellError(f"cell kind {name} is registered twice")
    _kinds[name] = Kind(name, description, describe, draw, naming, dict(defaults))
    return _kinds[name]


def cell(kind, **arguments):
    """The cell of a kind for these arguments. Its circuit is described when first asked for.

    The same arguments give back the same cell, so every caller shares one subcircuit.
    """
    if kind not in _kinds:
        load()
    if kind not in _kinds:
        raise CellError(f"no cell kind {kind}; known: {', '.join(sorted(_kinds)) or 'none'}")
    entry = _kinds[kind]
    unknown = sorted(set(arguments) - set(entry.defaults))
    if unknown:
        raise CellError(f"cell kind {kind} takes no argument {', '.join(unknown)}")
    full = {**entry.defaults, **arguments}
    name = entry.naming(**full)
    known = _cells.get(name)
    if known is not None:
        if known.kind is not entry or known.arguments != full:
            raise CellError(
                f"cell {name} is already {known.kind.name} {known.arguments}, not {kind} {full}")
        return known
    _cells[name] = Cell(name, entry, full)
    return _cells[name]


def publish(kind, **arguments):
    """A cell that the build draws and signoff judges."""
    made = cell(kind, **arguments)
    if all(c is not made for c in _published):
        _published.append(made)
    return made


def load():
    for module in BLOCKS:
        importlib.import_module(module)


def published():
    """Published cells in the order of BLOCKS, whichever module a caller imported first."""
    load()

    def block(made):
        module = made.kind.describe.__module__
        return BLOCKS.index(module) if module in BLOCKS else len(BLOCKS)

    return sorted(_published, key=lambda made: (block(made), _published.index(made)))


def named(name):
    """A published cell by its name."""
    for made in published():
        if made.name == name:
            return made
    known = ", ".join(c.name for c in _published)
    raise CellError(f"no published cell {name!r}; known: {known}")


def main(arguments):
    # run as a module this file is __main__, so ask the package's copy, which the blocks fill
    from cirmap import cells as registry

    views = arguments[0] if arguments else "layout"
    if len(arguments) > 1:
        raise CellError(f"say layout or schematic alone, not {' '.join(arguments)!r}")
    if views not in ("layout", "schematic"):
        raise CellError(f"say layout or schematic, not {views!r}")
    made = registry.published()
    if not made:
        raise CellError("the blocks publish no cell")
    print(" ".join(c.name for c in made if c.drawn == (views == "layout")))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"cirmap.cells: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
