"""Wiring capacitance and wire resistance of the extracted cascode and switch banks."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cirmap.blocks.dac import segmentation  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from array_capacitance import (CapacitanceError, between, element_value,  # noqa: E402
                                read_capacitors, subcircuit)


def units():
    return range(segmentation.UNITS)


def thermometer_units():
    return range(segmentation.THERMOMETER_UNITS)


def base(node):
    """The net of an extracted node: with wire resistance a net comes in pieces NET__piece."""
    return node.split("__")[0]


def read_resistors(elements):
    """Every wire resistor as (node, node, Ohm)."""
    found = []
    for element in elements:
        if element.name[0] not in "Rr":
            continue
        value = element_value(element, "ohm", "resistance")
        if value <= 0:
            raise CapacitanceError(f"line {element.line}: a resistance of {value:g} Ohm")
        found.append((*element.nodes, value))
    return found


def read_devices(elements):
    """Every MOS instance as its four nodes (d, g, s, b)."""
    devices = []
    for element in elements:
        if element.name[0] in "Xx" and element.model.lower().startswith("sg13_"):
            if len(element.nodes) != 4:
                raise CapacitanceError(f"line {element.line}: {element.name} has "
                                       f"{len(element.nodes)} nodes, not d, g, s and b")
            devices.append(element.nodes)
    return devices


def resistance(resistors, start, end):
    """Resistance in Ohm between two nodes of one net's resistor network."""
    if start == end:
        return 0.0
    neighbours = {}
    for first, second, value in resistors:
        neighbours.setdefault(first, []).append((second, value))
        neighbours.setdefault(second, []).append((first, value))
    if start not in neighbours or end not in neighbours:
        raise CapacitanceError(f"no resistor reaches {start if start not in neighbours else end}")

    # the nodes connected to start
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for other, _ in neighbours[node]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if end not in reached:
        raise CapacitanceError(f"{start} and {end} are not joined by wire")

    # nodal analysis with end grounded and 1 A into start
    nodes = sorted(reached - {end})
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for node in nodes:
        row = index[node]
        for other, value in neighbours[node]:
            matrix[row][row] += 1 / value
            if other != end:
                matrix[row][index[other]] -= 1 / value
    matrix[index[start]][size] = 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column]:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    return matrix[index[start]][size] / matrix[index[start]][index[start]]


def terminal(devices, gate, net):
    """The node on net of the one device whose gate is on the net gate."""
    found = [d for d in devices if base(d[1]) == gate and net in (base(d[0]), base(d[2]))]
    if len(found) != 1:
        raise CapacitanceError(f"{len(found)} devices have their gate on {gate} and a diffusion "
                               f"on {net}, not one")
    drain, _, source, _ = found[0]
    return drain if base(drain) == net else source


def spread(values):
    return max(values) - min(values)


def group(totals, first, second):
    return sum(between(totals, a, b) for a in first for b in second) * 1e15


def cascode_figures(text):
    """The cascode bank: capacitance from the nets that follow VDD to the drains, VBC and the
    S nets to VSS in fF, and each cascode source's wire resistance to its S pin."""
    elements = subcircuit(text, "dac_cascode_bank")
    totals = read_capacitors(elements)
    nets = {net for pair in totals for net in pair}
    sources = [f"S{unit}" for unit in units()]
    drains = [f"D{unit}" for unit in units()]
    missing = [net for net in ["VDD", "VBC", "VSS"] + sources + drains if net not in nets]
    if missing:
        raise CapacitanceError(f"the netlist has no capacitance on {', '.join(missing)}")
    followers = ["VDD", "VBC"] + sources
    values = {
        "follower_still_ff": group(totals, followers, drains + ["OUTP", "OUTN"]),
        "vbc_vss_ff": between(totals, "VBC", "VSS") * 1e15,
        "s_vss_ff": group(totals, sources, ["VSS"]),
    }
    resistors, devices = read_resistors(elements), read_devices(elements)
    ohms = []
    for unit, net in zip(units(), sources):
        pieces = [r for r in resistors if base(r[0]) == net and base(r[1]) == net]
        ohms.append(resistance(pieces, terminal(devices, "VBC", net), net))
        values[f"s_wire_ohm_{unit}"] = ohms[-1]
    values["s_wire_spread_ohm"] = spread([ohms[unit] for unit in thermometer_units()])
    return values


def switch_figures(text):
    """The switch bank at code 255: each ON switch's wire resistance to the OUTP pin, the wiring
    on OUTP and the drains, and that from the OFF gates, which sit on VDD, to them, in fF."""
    elements = subcircuit(text, "dac_switch_bank")
    totals = read_capacitors(elements)
    nets = {net for pair in totals for net in pair}
    drains = [f"D{unit}" for unit in units()]
    gates = [f"S{side}{unit}" for side in "PN" for unit in units()]
    missing = [net for net in ["OUTP", "OUTN", "VSS", "VDDQ"] + drains + gates if net not in nets]
    if missing:
        raise CapacitanceError(f"the netlist has no capacitance on {', '.join(missing)}")
    outputs = ["OUTP"] + drains
    others = sorted(nets - set(outputs))
    values = {
        "outp_wiring_ff": group(totals, outputs, others),
        "off_gate_still_ff": group(totals, [f"SN{unit}" for unit in units()], outputs),
    }
    resistors, devices = read_resistors(elements), read_devices(elements)
    pieces = [r for r in resistors if base(r[0]) == "OUTP" and base(r[1]) == "OUTP"]
    ohms = []
    for unit in units():
        ohms.append(resistance(pieces, terminal(devices, f"SP{unit}", "OUTP"), "OUTP"))
        values[f"outp_wire_ohm_{unit}"] = ohms[-1]
    values["outp_wire_spread_ohm"] = spread([ohms[unit] for unit in thermometer_units()])
    return values


BANKS = {"cascode": cascode_figures, "switch": switch_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bank", choices=sorted(BANKS))
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist with wire resistance (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise CapacitanceError("no netlist given and SIGNOFF_NETLIST is not set")
        path = Path(arguments.netlist)
        try:
            text = path.read_text()
        except OSError as error:
            raise CapacitanceError(f"cannot read {path}: {error}") from None
        values = BANKS[arguments.bank](text)
    except CapacitanceError as error:
        print(f"banks_capacitance: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
