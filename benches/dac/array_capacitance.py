"""Capacitance to VSS from VBP and the S nets in the extracted dac_array, and a hand figure."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cirmap import sim, tech  # noqa: E402
from cirmap.blocks.dac import segmentation  # noqa: E402
from cirmap.checks import labels  # noqa: E402
from cirmap.primitives import ring  # noqa: E402
from cirmap.route.draw import trunk_width  # noqa: E402

CELL = "dac_array"
LAYOUT = "build/gds/dac_array.gds"

# coefficients of the kit's Magic extraction, nominal variant, in aF/um2, aF/um and um
MAGIC = {
    "metal1_area": "defaultareacap allm1 metal1",
    "metal1_edge": "defaultperimeter allm1 metal1",
    "metal2_area": "defaultareacap allm2 metal2",
    "metal2_edge": "defaultperimeter allm2 metal2",
    "metal2_over_metal1": "defaultoverlap allm2 metal2 allm1 metal1",
    "metal2_edge_over_metal1": "defaultsideoverlap allm2 metal2 allm1 metal1",
    "metal1_edge_under_metal2": "defaultsideoverlap allm1 metal1 allm2 metal2",
    "halo": "sidehalo",
}

# Magic shares an edge's fringe out to distance d as (2/pi) atan(0.02 c d), c being the area
# coefficient of the pair in aF/um2. The 0.02 is built into Magic, not set by the tech file.
FRINGE = 0.02


class CapacitanceError(Exception):
    pass


def subcircuit(text, cell):
    """The elements of the extracted cell, read through to its .ends."""
    try:
        return sim.subcircuit(text, cell)
    except sim.NetlistError as error:
        raise CapacitanceError(str(error)) from None


def element_value(element, unit, quantity):
    """The value of a capacitor or a resistor, which joins exactly two nets."""
    if len(element.nodes) != 2:
        raise CapacitanceError(f"line {element.line}: {element.name} has {len(element.nodes)} nets, "
                               "not two")
    try:
        return sim.spice_number(element.model, unit)
    except sim.NetlistError:
        raise CapacitanceError(f"line {element.line}: {element.model!r} is not a {quantity}") \
            from None


def read_capacitors(elements):
    """Total capacitance in F between every pair of nets, keyed by the sorted pair."""
    totals = {}
    seen = False
    for element in elements:
        if element.name[0] not in "Cc":
            continue
        seen = True
        value = element_value(element, "f", "capacitance")
        if value < 0:
            raise CapacitanceError(f"line {element.line}: a capacitance of {value:g} F")
        # with wire resistance, a net comes in pieces named NET__piece
        key = tuple(sorted(node.split("__")[0] for node in element.nodes))
        if key[0] == key[1]:
            continue
        totals[key] = totals.get(key, 0.0) + value
    if not seen:
        raise CapacitanceError("the netlist holds no capacitor")
    return totals


def between(totals, first, second):
    return totals.get(tuple(sorted((first, second))), 0.0)


def unit_nets():
    return [f"S{unit}" for unit in range(segmentation.UNITS)]


def figures(text, hand=None):
    """VBP to VSS, all S nets to VSS and the largest single S net, in fF. Given a hand figure
    (as from hand_figure), also its parts and the extracted sum over the hand sum."""
    totals = read_capacitors(subcircuit(text, CELL))
    nets = {net for pair in totals for net in pair}
    wanted = ["VSS", "VBP"] + unit_nets()
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise CapacitanceError(f"the netlist has no capacitance on {', '.join(missing)}")
    units = [between(totals, net, "VSS") * 1e15 for net in unit_nets()]
    values = {
        "vbp_vss_ff": between(totals, "VBP", "VSS") * 1e15,
        "s_vss_ff": sum(units),
        "s_vss_max_ff": max(units),
    }
    if hand is not None:
        if hand["s_vss_hand_ff"] <= 0:
            raise CapacitanceError("the hand figure is not above zero")
        values.update(hand)
        values["s_vss_ratio"] = values["s_vss_ff"] / hand["s_vss_hand_ff"]
    return values


def magic_coefficients(path=None):
    """The coefficients of MAGIC by name, from the nominal variant of the kit's Magic extraction."""
    try:
        path = Path(path or tech.kit_root() / "libs.tech/magic/ihp-sg13g2-extract.tech")
        lines = path.read_text().splitlines()
    except (OSError, tech.TechError) as error:
        raise CapacitanceError(f"cannot read the Magic extraction rules: {error}") from None
    wanted = {tuple(key.split()): name for name, key in MAGIC.items()}
    found = {}
    nominal = True
    for number, line in enumerate(lines, start=1):
        words = line.split("#")[0].split()
        if words and words[0] == "variants":
            styles = "".join(words[1:]).split(",")
            nominal = "()" in styles or "*" in styles
        elif nominal and tuple(words[:-1]) in wanted:
            name = wanted[tuple(words[:-1])]
            try:
                value = float(words[-1])
            except ValueError:
                raise CapacitanceError(f"{path}:{number}: {words[-1]!r} is not a number") from None
            if found.get(name, value) != value:
                raise CapacitanceError(f"{path}:{number}: {MAGIC[name]} is given twice")
            found[name] = value
    missing = [MAGIC[name] for name in MAGIC if name not in found]
    if missing:
        raise CapacitanceError(f"{path} has no {', '.join(missing)} in its nominal variant")
    return found


def fringe(coefficient, distance, halo):
    """Share of an edge's fringe that Magic puts within distance of the edge."""
    return 2 / math.pi * math.atan(FRINGE * coefficient * min(distance, halo))


def exit_capacitance(magic, gaps):
    """One exit's capacitance to VSS in aF outside the well, across the ring to the cell edge.

    gaps holds the space in um to the next Metal2 crossing on each side, None for none.
    """
    width, band, gap = trunk_width(), ring.band_width(), ring.substrate_space()
    halo, over = magic["halo"], magic["metal2_over_metal1"]

    # Metal2 on the band, the band's inner edge under it (up to the Metal1 shield inside the
    # well) and on the bare gap, then the end at the cell edge
    total = over * width * band
    total += magic["metal1_edge_under_metal2"] * width * fringe(over, gap + tech.rule("NW_e"), halo)
    total += magic["metal2_area"] * width * gap
    total += magic["metal2_edge"] * width

    # The sides, whose fringe stops at the next crossing. Where there is none within the halo,
    # Magic leaves the fringe beyond it on the substrate as well.
    for side in gaps:
        if side is None or side >= halo:
            total += magic["metal2_edge"] * gap
            total += magic["metal2_edge_over_metal1"] * band * fringe(over, halo, halo)
            total += magic["metal2_edge"] * band * (1 - fringe(magic["metal2_area"], halo, halo))
        else:
            total += magic["metal2_edge"] * gap * fringe(magic["metal2_area"], side, halo)
            total += magic["metal2_edge_over_metal1"] * band * fringe(over, side, halo)
    return total


def hand_figure(layout_path, nets, magic):
    """The S nets' capacitance to VSS by hand, in fF: the exits where they cross the ring, and the
    tail of the fringe that Magic leaves on the substrate beyond its halo, over the well, from
    every edge that no shape of its own metal faces within the halo."""
    import klayout.db as db

    path = Path(layout_path)
    if not path.is_file():
        raise CapacitanceError(f"there is no layout {path}")
    try:
        layout, _ = labels.read_cell(path, None)
    except labels.LabelError as error:
        raise CapacitanceError(f"cannot read the layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CapacitanceError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu

    def index(name):
        return layout.layer(*tech.layer(name))

    def drawn(name):
        return db.Region(top.begin_shapes_rec(index(name))).merged()

    # connectivity from Metal1 to Metal2, named by the port labels
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal1, via1, metal2 = (netlist.make_layer(index(name), name)
                            for name in ("Metal1", "Via1", "Metal2"))
    for layer in (metal1, via1, metal2):
        netlist.connect(layer)
    netlist.connect(metal1, via1)
    netlist.connect(via1, metal2)
    for layer, name in ((metal1, "Metal1.text"), (metal2, "Metal2.text")):
        netlist.connect(layer, netlist.make_text_layer(index(name), name))
    netlist.extract_netlist()
    circuit = netlist.netlist().circuit_by_name(top.name)
    found = {net.expanded_name(): net for net in circuit.each_net()}
    missing = [name for name in nets if name not in found]
    if missing:
        raise CapacitanceError(f"the layout {path} has no net {', '.join(missing)}")

    well = drawn("NWell")
    if well.is_empty():
        raise CapacitanceError(f"the layout {path} has no n-well")
    halo = round(magic["halo"] / dbu)

    # crossings of the ring's bottom band, on Metal2, left to right
    edge = well.bbox().bottom
    depth = round((ring.substrate_space() + ring.band_width()) / dbu)
    band = db.Region(db.Box(well.bbox().left - halo, edge - depth, well.bbox().right + halo, edge))
    crossings = sorted((piece.bbox() for piece in (drawn("Metal2") & band).each()),
                       key=lambda box: box.left)
    width = round(trunk_width() / dbu)
    exits = 0.0
    for name in nets:
        pieces = [piece.bbox() for piece in
                  (netlist.shapes_of_net(found[name], metal2, True) & band).merged().each()]
        if len(pieces) != 1:
            raise CapacitanceError(f"{name} crosses the ring {len(pieces)} times, not once")
        box = pieces[0]
        if box.width() != width:
            raise CapacitanceError(f"the exit of {name} is {box.width() * dbu:g} um wide, "
                                   f"not {trunk_width():g} um")
        if box not in crossings:
            raise CapacitanceError(f"the exit of {name} touches other Metal2 across the ring")
        place = crossings.index(box)
        left = (box.left - crossings[place - 1].right) * dbu if place > 0 else None
        right = None
        if place + 1 < len(crossings):
            right = (crossings[place + 1].left - box.right) * dbu
        exits += exit_capacitance(magic, (left, right))

    # free edges over the well
    tail = 0.0
    for layer, name, metal in ((metal1, "Metal1", "metal1"), (metal2, "Metal2", "metal2")):
        ours = db.Region()
        for net in nets:
            ours += netlist.shapes_of_net(found[net], layer, True)
        edges = ours.merged().edges()
        others = drawn(name).edges() - edges
        faced = edges.separation_check(others, halo, False, db.Metrics.Projection).first_edges()
        faced += edges.space_check(halo, False, db.Metrics.Projection).edges()
        free = ((edges - faced) & well).length() * dbu
        remainder = 1 - fringe(magic[f"{metal}_area"], magic["halo"], magic["halo"])
        tail += magic[f"{metal}_edge"] * remainder * free

    return {
        "s_vss_hand_ff": (exits + tail) / 1000,
        "s_vss_hand_exits_ff": exits / 1000,
        "s_vss_hand_tail_ff": tail / 1000,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--layout", default=LAYOUT, help=f"the array's GDS (default: {LAYOUT})")
    parser.add_argument("--magic-tech", help="Magic extraction rules (default: the kit's)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise CapacitanceError("no netlist given and SIGNOFF_NETLIST is not set")
        path = Path(arguments.netlist)
        try:
            text = path.read_text()
        except OSError as error:
            raise CapacitanceError(f"cannot read {path}: {error}") from None
        hand = hand_figure(arguments.layout, unit_nets(), magic_coefficients(arguments.magic_tech))
        values = figures(text, hand)
    except CapacitanceError as error:
        print(f"array_capacitance: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
