# Run as: klayout -zz -r flows/build.py -rd cell=NAME [-rd out=build]
import sys
import traceback
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

from cirmap import cells, tech  # noqa: E402


def build(name, out):
    if not name:
        known = ", ".join(c.name for c in cells.published())
        raise cells.CellError(f"no cell given; run with -rd cell=NAME, known: {known}")
    cell = cells.named(name)
    netlist = Path(out) / "netlist" / f"{name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cell.circuit.spice())
    if not cell.drawn:
        print(f"build.py: wrote {netlist}, and no layout because {name} has none yet")
        return

    layout = tech.new_layout()
    drawn = cell.draw(layout)
    gds = Path(out) / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds), _top_cell_only(drawn))
    print(f"build.py: wrote {gds} and {netlist}")


def _top_cell_only(cell):
    import klayout.db as db

    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    return options


# klayout -r exits 0 on SystemExit with a message, so every failure leaves through sys.exit(1)
try:
    build(globals().get("cell", ""), globals().get("out", "build"))
except cells.CellError as error:
    print(f"build.py: {error}", file=sys.stderr)
    sys.exit(1)
except Exception:
    traceback.print_exc()
    print(f"build.py: drawing {globals().get('cell', '')!r} failed", file=sys.stderr)
    sys.exit(1)
