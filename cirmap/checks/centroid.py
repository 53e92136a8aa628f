"""Common-centroid check of the DAC's current-source array, read from the generated GDS."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from cirmap import tech
from cirmap.blocks.dac.segmentation import CELLS_PER_UNIT, THERMOMETER_UNITS
from cirmap.checks import labels

LIMIT_UM = 0.1
BIAS = "VBP"
SUPPLY = "VDD"
UNIT_NET = re.compile(r"S(\d+)")

# the kit's derivations for MOS gates and diffusions, reduced to the layers our cells draw
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
KINDS = ("sg13_hv_pmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_lv_nmos")
LSB_KIND = "sg13_hv_pmos"


class CentroidError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    gate: str
    diffusions: tuple
    x: int
    y: int


@dataclass(frozen=True)
class Unit:
    net: str
    number: int
    cells: tuple
    excluded: int


@dataclass(frozen=True)
class Result:
    units: tuple
    spares: tuple
    centroid: tuple
    dbu: float
    thermometer: int
    failures: tuple

    @property
    def passed(self):
        return not self.failures


def _read(gds, cell_name):
    try:
        if cell_name is not None:
            return labels.read_cell(gds, cell_name)
        layout, _ = labels.read_cell(gds, None)
    except labels.LabelError as error:
        raise CentroidError(str(error)) from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CentroidError(f"{gds} has {len(tops)} top cells; name one with --cell")
    return layout, layout.cell(tops[0])


def extract(gds, cell_name=None):
    """Every MOS transistor of the cell with its nets, named by the labels, and its gate centre
    in database units. Returns (transistors, net names, dbu)."""
    import klayout.db as db

    layout, cell = _read(gds, cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        index = layout.find_layer(*tech.layer(name))
        return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    def text(name):
        index = layout.find_layer(*tech.layer(name))
        return l2n.make_text_layer(index, name) if index is not None else None

    activ, poly, psd = drawn("Activ"), drawn("GatPoly"), drawn("pSD")
    nwell, thick, cont = drawn("NWell"), drawn("ThickGateOx"), drawn("Cont")
    metals = [drawn(name) for name in METALS]
    vias = [drawn(name) for name in VIAS]

    # gates and diffusions
    pactiv, nactiv = activ & psd, activ - psd
    pgate, ngate = pactiv & poly, nactiv & poly
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    nsd_fet = (nactiv - nwell).interacting(ngate) - ngate
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv - nwell) - poly
    substrate = l2n.make_layer("substrate")
    substrate.insert(db.Box(cell.bbox()).enlarged(1000))
    pwell = substrate - nwell
    gates = {
        "sg13_hv_pmos": (pgate & thick, psd_fet, nwell),
        "sg13_lv_pmos": (pgate - thick, psd_fet, nwell),
        "sg13_hv_nmos": (ngate & thick, nsd_fet, pwell),
        "sg13_lv_nmos": (ngate - thick, nsd_fet, pwell),
    }
    for name, layer in (("psd_fet", psd_fet), ("nsd_fet", nsd_fet), ("ntap", ntap),
                        ("ptap", ptap), ("pwell", pwell)):
        l2n.register(layer, name)
    for kind, (gate, diffusion, well) in gates.items():
        l2n.register(gate, f"{kind}_gate")
        extractor = db.DeviceExtractorMOS4Transistor(kind)
        l2n.extract_devices(extractor, {"SD": diffusion, "G": gate, "P": poly, "W": well,
                                        "tS": diffusion, "tD": diffusion, "tG": poly,
                                        "tW": well})

    # connectivity
    for layer in (psd_fet, nsd_fet, ntap, ptap, poly, cont, nwell, pwell, *metals, *vias):
        l2n.connect(layer)
    for layer in (psd_fet, nsd_fet, ntap, ptap, poly):
        l2n.connect(layer, cont)
    l2n.connect(nwell, ntap)
    l2n.connect(pwell, ptap)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for name, metal in zip(METALS, metals):
        label = text(f"{name}.text")
        if label is not None:
            l2n.connect(metal, label)

    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    if circuit is None:
        raise CentroidError(f"extraction of {cell.name} gave no circuit")

    names = [net.name for net in circuit.each_net() if net.name]
    transistors = []
    dbu = layout.dbu
    for device in circuit.each_device():
        terminals = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            terminals[terminal.name] = net.expanded_name() if net is not None else ""
        position = device.trans.disp
        transistors.append(Transistor(
            device.expanded_name(), device.device_class().name, terminals["G"],
            (terminals["S"], terminals["D"]), round(position.x / dbu), round(position.y / dbu)))
    return transistors, names, dbu


def _unit_number(net):
    match = UNIT_NET.fullmatch(net)
    return int(match.group(1)) if match else None


def classify(transistors, names, thermometer=THERMOMETER_UNITS):
    """Sort the transistors into each unit's LSB cells, the spares and the devices that an S net
    carries under another gate. Raises CentroidError on a label that is missing or shorted, or on
    a transistor on VBP that is no LSB cell and no spare."""
    if thermometer < 1:
        raise CentroidError(f"need at least one thermometer unit, not {thermometer}")
    labels = [name for name in names if name]
    shorted = sorted(name for name in labels if "," in name)
    if shorted:
        raise CentroidError(f"a net carries more than one label: {shorted[0]}")
    repeated = sorted({name for name in labels if labels.count(name) > 1})
    if repeated:
        raise CentroidError(f"{len(repeated)} labels name more than one net, the first {repeated[0]}")
    for name in [BIAS, SUPPLY] + [f"S{unit}" for unit in range(thermometer)]:
        if name not in labels:
            raise CentroidError(f"no net is labelled {name}")

    cells, excluded, spares = {}, {}, []
    for device in transistors:
        units = [_unit_number(net) for net in device.diffusions if _unit_number(net) is not None]
        if device.gate != BIAS:
            for unit in units:
                excluded[unit] = excluded.get(unit, 0) + 1
            continue
        others = [net for net in device.diffusions if _unit_number(net) is None]
        where = f"{device.kind} {device.name} at ({device.x}, {device.y}) dbu"
        if device.kind != LSB_KIND:
            raise CentroidError(f"cannot classify {where}: its gate is on {BIAS} but it is "
                                f"no {LSB_KIND}")
        if len(units) == 1 and others == [SUPPLY]:
            cells.setdefault(units[0], []).append((device.x, device.y))
        elif not units and others == [SUPPLY, SUPPLY]:
            spares.append((device.x, device.y))
        else:
            raise CentroidError(f"cannot classify {where}: gate on {BIAS}, diffusions on "
                                f"{' and '.join(net or 'no net' for net in device.diffusions)}")

    numbers = sorted(set(cells) | set(excluded))
    units = tuple(Unit(f"S{number}", number, tuple(sorted(cells.get(number, ()))),
                       excluded.get(number, 0)) for number in numbers)
    return units, tuple(sorted(spares))


def judge(units, spares, dbu, thermometer=THERMOMETER_UNITS, limit_um=LIMIT_UM,
          cells_per_unit=CELLS_PER_UNIT):
    """Count and centroid of every thermometer unit against the centroid of all LSB cells,
    spares included.

    The offsets are compared in exact fractions of a database unit, so a unit on the limit
    passes and one a grid step past it fails."""
    limit = round(limit_um / dbu)
    if limit < 1 or abs(limit * dbu - limit_um) > 1e-9:
        raise CentroidError(f"the limit {limit_um} um is no whole number of {dbu} um database units")
    # the spares fill the core beside the units, so the core's centre counts them too
    active = [point for unit in units for point in unit.cells]
    if not active:
        raise CentroidError(f"no transistor has its gate on {BIAS} and a diffusion on an S net")
    everything = active + list(spares)
    centre = (Fraction(sum(x for x, _ in everything), len(everything)),
              Fraction(sum(y for _, y in everything), len(everything)))

    failures = []
    present = {unit.number for unit in units if unit.cells}
    for number in range(thermometer):
        if number not in present:
            failures.append((f"S{number}", "no LSB cell found"))
    for unit in units:
        if unit.number >= thermometer or not unit.cells:
            continue
        if len(unit.cells) != cells_per_unit:
            failures.append((unit.net, f"{len(unit.cells)} LSB cells, not {cells_per_unit}"))
            continue
        dx, dy = _offset(unit, centre)
        if dx * dx + dy * dy > limit * limit:
            failures.append((unit.net, f"off centre by more than {limit_um:g} um"))
    return Result(tuple(units), tuple(spares), centre, dbu, thermometer, tuple(failures))


def _centroid(unit):
    count = len(unit.cells)
    return (Fraction(sum(x for x, _ in unit.cells), count),
            Fraction(sum(y for _, y in unit.cells), count))


def _offset(unit, centre):
    x, y = _centroid(unit)
    return x - centre[0], y - centre[1]


def check(gds, cell_name=None, thermometer=THERMOMETER_UNITS):
    transistors, names, dbu = extract(gds, cell_name)
    units, spares = classify(transistors, names, thermometer)
    return judge(units, spares, dbu, thermometer)


def report(result):
    """One line a unit: net, kind, count, centroid and offset in um, and its verdict."""
    dbu = result.dbu
    active = sum(len(unit.cells) for unit in result.units)
    lines = [f"centroid of all {active + len(result.spares)} LSB cells, {len(result.spares)} "
             f"of them spares, ({float(result.centroid[0]) * dbu:.4f}, "
             f"{float(result.centroid[1]) * dbu:.4f}) um"]
    failed = {net for net, _ in result.failures}
    for unit in result.units:
        kind = "thermometer" if unit.number < result.thermometer else "binary"
        if unit.cells:
            x, y = _centroid(unit)
            dx, dy = _offset(unit, result.centroid)
            offset = float((dx * dx + dy * dy)) ** 0.5 * dbu
            where = (f"centroid ({float(x) * dbu:9.4f}, {float(y) * dbu:8.4f}) um  "
                     f"offset {offset:.4f} um")
        else:
            where = "no LSB cell"
        if kind == "binary":
            verdict = "not judged"
        else:
            verdict = "FAIL" if unit.net in failed else "ok"
        lines.append(f"{unit.net:<4} {kind:<11} {len(unit.cells):2d} cells  {where}  "
                     f"{unit.excluded} left out by gate  {verdict}")
    if result.spares:
        lines.append(f"spares on {BIAS} with both diffusions on {SUPPLY}: {len(result.spares)}")
    for net, failure in result.failures:
        lines.append(f"centroid FAIL {net}: {failure}")
    if result.passed:
        lines.append(f"centroid PASS: {result.thermometer} thermometer units of "
                     f"{CELLS_PER_UNIT} cells within {LIMIT_UM:g} um of the LSB centroid")
    return lines


def positions(result):
    """The extracted positions in um, for the gradient loop."""
    scale = result.dbu

    def points(cells):
        return [[round(x * scale, 6), round(y * scale, 6)] for x, y in cells]

    return {
        "limit_um": LIMIT_UM,
        "thermometer_units": result.thermometer,
        "cells_per_unit": CELLS_PER_UNIT,
        "lsb_centroid_um": [round(float(value) * scale, 6) for value in result.centroid],
        "units": {unit.net: points(unit.cells) for unit in result.units if unit.cells},
        "spares": points(result.spares),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default the only top cell)")
    parser.add_argument("--thermometer", type=int, default=THERMOMETER_UNITS,
                        help="number of thermometer units, S0 upwards")
    parser.add_argument("--json", help="write the extracted positions here when the check passes")
    arguments = parser.parse_args(argv)

    # positions from an earlier GDS must not outlive a failed check of this one
    path = Path(arguments.json) if arguments.json else None
    if path is not None and path.is_file():
        path.unlink()

    try:
        result = check(arguments.gds, arguments.cell, arguments.thermometer)
    except CentroidError as error:
        print(f"centroid FAIL {error}")
        return 1
    for line in report(result):
        print(line)
    if not result.passed:
        return 1
    if path is not None:
        data = {"gds": arguments.gds, "cell": arguments.cell, **positions(result)}
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
