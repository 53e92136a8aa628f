# Run as: klayout -zz -r flows/build.py -rd cell=NAME [-rd out=build]
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

from cirmap import tech  # noqa: E402
from cirmap.blocks import dac  # noqa: E402

CELLS = {
    "dac_unit": (dac.unit_circuit, dac.draw_unit),
    "dac_unit8": (lambda: dac.unit_circuit("dac_unit8", cells=8), dac.draw_unit),
}


def build(name, out):
    if name not in CELLS:
        raise SystemExit(f"build.py: no cell {name}; known: {', '.join(sorted(CELLS))}")
    describe, draw = CELLS[name]
    circuit = describe()
    netlist = Path(out) / "netlist" / f"{name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(circuit.spice())

    layout = tech.new_layout()
    cell = draw(layout, circuit)
    gds = Path(out) / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds), _top_cell_only(layout, cell))
    print(f"build.py: wrote {gds} and {netlist}")


def _top_cell_only(layout, cell):
    import klayout.db as db

    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    return options


try:
    build(globals().get("cell", ""), globals().get("out", "build"))
except Exception as error:  # klayout -r would print the trace and still exit 0
    print(f"build.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
