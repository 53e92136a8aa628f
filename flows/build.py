# Run as: klayout -zz -r flows/build.py -rd cell=NAME [-rd out=build]
import os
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
    gds = Path(out) / "gds" / f"{name}.gds"
    text = cell.circuit.spice()

    # both files are made beside their targets and moved in together, so that a failed drawing
    # leaves neither a fresh netlist beside an old GDS nor half a file
    made = []
    try:
        if cell.drawn:
            layout = tech.new_layout()
            drawn = cell.draw(layout)
            gds.parent.mkdir(parents=True, exist_ok=True)
            made.append((_partial(gds), gds))
            layout.write(str(made[-1][0]), _top_cell_only(drawn))
        netlist.parent.mkdir(parents=True, exist_ok=True)
        made.append((_partial(netlist), netlist))
        made[-1][0].write_text(text)
        for partial, target in made:
            os.replace(partial, target)
    finally:
        for partial, _ in made:
            partial.unlink(missing_ok=True)

    if cell.drawn:
        print(f"build.py: wrote {gds} and {netlist}")
    else:
        print(f"build.py: wrote {netlist}, and no layout because {name} has none yet")


def _partial(path):
    return path.with_name(f".{path.name}.partial")


def _top_cell_only(cell):
    import klayout.db as db

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(cell.cell_index())
    # no timestamps, so that two builds of one commit are the same bytes
    options.gds2_write_timestamps = False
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
