# Run as: klayout -zz -r tests/cases/draw_well.py -rd root=REPO -rd out=FILE.json
import json
import sys

sys.path.insert(0, root)  # noqa: F821

import klayout.db as db  # noqa: E402

from cirmap import cells, tech  # noqa: E402
from cirmap.devices import Mos, Resistor  # noqa: E402
from cirmap.primitives import capacitor  # noqa: E402

layout = tech.new_layout()
facts = {}


def region(cell, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value):
    return round(value * layout.dbu, 6)


def box(shape):
    return [um(shape.left), um(shape.bottom), um(shape.right), um(shape.top)]


# the drawn cell
cell = cells.named("dac_well_supply").draw(layout)
activ, psd, nwell = region(cell, "Activ"), region(cell, "pSD"), region(cell, "NWell")
gates = activ & region(cell, "GatPoly")
oxide = region(cell, "ThickGateOx")
body = region(cell, "PolyRes")
ntie = (activ - psd) & nwell
ptie = ((activ & psd) - nwell) - gates
channels = (activ - psd - nwell).interacting(gates)
p_channels = (activ & psd & nwell).interacting(gates)
extblock = region(cell, "EXTBlock")

# LU.b, taken as every point of the N+ Activ within 20 um of a tie; sizing in x and in y
# alone stays inside the true distance, so this is the stricter reading
reach = int(round(tech.rule("LU_b") / layout.dbu))
near = ptie.sized(reach, 0) + ptie.sized(0, reach)
facts["cell"] = {
    "bbox": box(cell.bbox()),
    "body_outside_well": (body - nwell).area(),
    "body_under_oxide": (body & oxide).area(),
    "well_ties": ntie.count(),
    "n_channels_in_well": (channels & nwell).area(),
    "gates": gates.count(),
    "n_gates": (gates - nwell).count(),
    "p_gates_in_well": (gates & nwell).count(),
    "p_channels_outside_oxide": (p_channels - oxide).area(),
    "p_gate_size": sorted({(um(b.width()), um(b.height()))
                           for b in (p.bbox() for p in (gates & nwell).each())}),
    "extblock_to_psd_under": extblock.separation_check(
        psd - extblock, int(round(tech.rule("EXTB_c") / layout.dbu))).count(),
    "psd_space_under": psd.space_check(int(round(tech.rule("pSD_b") / layout.dbu))).count(),
    "psd_out_of_extblock": (psd.interacting(extblock) - extblock).area(),
    "gates_outside_oxide": (gates - oxide).area(),
    "n_activ_far_from_ties": (channels - near).area(),
    "n_activ_pieces": channels.count(),
    "activ_contacts": sorted({(um(b.width()), um(b.height()))
                              for b in (p.bbox() for p in (region(cell, "Cont") & activ).each())}),
}

# the resistor's heads with an odd and an even number of bends
for bends in (19, 2):
    probe = layout.create_cell(f"rhigh_b{bends}")
    drawn = Resistor("rhigh", 0.5, 42.0, bends).draw(probe, 1.0, 2.0)
    facts[f"rhigh b={bends}"] = {
        "body": [drawn.body.x1, drawn.body.y1, drawn.body.x2, drawn.body.y2],
        "p": [drawn.pins["p"].x1, drawn.pins["p"].y1, drawn.pins["p"].x2, drawn.pins["p"].y2],
        "n": [drawn.pins["n"].x1, drawn.pins["n"].y1, drawn.pins["n"].x2, drawn.pins["n"].y2],
    }

# a pmosHV grid of five in two columns, as for decoupling in an n-well
probe = layout.create_cell("pmos_grid")
grid = capacitor.grid(probe, Mos("pmosHV", 10.0, 10.0), 5, 2, 0.0, 0.0)
probe_activ = region(probe, "Activ")
facts["pmos grid"] = {
    "rows": [len(row) for row in grid.rows],
    "gate_rails": len(grid.gate_rails),
    "plate_rails": len(grid.plate_rails),
    "activ_pieces": probe_activ.count(),
    "pads_on_gate_rails": all(any(rail.x1 <= d.pins["g"].cx <= rail.x2
                                  and rail.y1 <= d.pins["g"].cy <= rail.y2
                                  for rail in grid.gate_rails) for d in grid.devices),
    "strips_on_plate_rails": all(any(rail.x1 <= d.pins[t].cx <= rail.x2 and
                                     min(abs(rail.y2 - d.pins[t].y1), abs(d.pins[t].y2 - rail.y1)) < 1e-6
                                     for rail in grid.plate_rails)
                                 for d in grid.devices for t in ("s", "d")),
    "contacts": sorted({(um(b.width()), um(b.height()))
                        for b in (p.bbox() for p in region(probe, "Cont").each())}),
}

# short channels and too narrow a device
probe = layout.create_cell("short_grid")
grid = capacitor.grid(probe, Mos("nmosHV", 2.0, 0.45), 4, 2, 0.0, 0.0)
facts["short grid"] = {"activ_pieces": region(probe, "Activ").count(),
                       "contacts": sorted({(um(b.width()), um(b.height())) for b in
                                           (p.bbox() for p in region(probe, "Cont").each())})}
try:
    capacitor.grid(layout.create_cell("narrow_grid"), Mos("nmos", 0.15, 0.13), 2, 2, 0.0, 0.0)
    facts["narrow refused"] = ""
except ValueError as error:
    facts["narrow refused"] = str(error)

with open(out, "w") as handle:  # noqa: F821
    json.dump(facts, handle, indent=1)
