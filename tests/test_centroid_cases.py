import json
import math
from collections import Counter

import klayout.db as db
import pytest

from cirmap import tech
from conftest import ROOT, klayout

UNITS = (8, 8, 4, 2, 1)
TOPS = {"small": "small_cc", "ninth": "ninth_cc", "nolabels": "small_cc"}


def extract(gds, top):
    """Every HV PMOS of a GDS as (gate net, set of diffusion nets, gate centre in um)."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    assert cell is not None, f"{gds} has no cell {top}"
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def index(name):
        return layout.layer(*tech.layer(name))

    names = ("Activ", "GatPoly", "pSD", "NWell", "ThickGateOx", "Cont", "Metal1", "Via1", "Metal2")
    layer = {name: l2n.make_layer(index(name), name) for name in names}
    texts = [l2n.make_text_layer(index(f"{metal}.text"), f"{metal}.text")
             for metal in ("Metal1", "Metal2")]

    # HV PMOS: gate in thick oxide, diffusion in the n-well
    active = layer["Activ"] & layer["pSD"]
    gate = active & layer["GatPoly"] & layer["ThickGateOx"]
    diffusion = (active & layer["NWell"]).interacting(gate) - gate
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    poly, well = layer["GatPoly"], layer["NWell"]
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_pmos"),
                        {"SD": diffusion, "G": gate, "P": poly, "W": well,
                         "tS": diffusion, "tD": diffusion, "tG": poly, "tW": well})

    # connectivity
    stack = [diffusion, layer["Cont"], layer["Metal1"], layer["Via1"], layer["Metal2"]]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(poly, layer["Cont"])
    for shapes in stack + [poly, well]:
        l2n.connect(shapes)
    l2n.connect(layer["Metal1"], texts[0])
    l2n.connect(layer["Metal2"], texts[1])
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.flatten()
    devices = []
    for device in netlist.circuit_by_name(top).each_device():
        net = {terminal.name: device.net_for_terminal(terminal.id()).expanded_name()
               for terminal in device.device_class().terminal_definitions()}
        devices.append((net["G"], {net["S"], net["D"]}, (device.trans.disp.x, device.trans.disp.y)))
    return devices


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("centroid")
    run = klayout(ROOT / "tests/cases/centroid_arrays.py", root=ROOT, out=folder)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {name: extract(folder / f"{name}.gds", top) for name, top in TOPS.items()}
    found["facts"] = json.loads((folder / "facts.json").read_text())
    found["folder"] = folder
    return found


def gated(devices, gate):
    """Devices on each S net with their gate on the given net."""
    counts = Counter(net for g, nets, _ in devices if g == gate for net in nets)
    return [counts[f"S{unit}"] for unit in range(len(UNITS))]


def test_small_array_has_its_units_and_one_cascode_on_each_s_net(cases):
    assert gated(cases["small"], "VBP") == list(UNITS)
    assert gated(cases["small"], "VBC") == [1] * len(UNITS)


def test_ninth_device_lands_on_s0(cases):
    assert gated(cases["ninth"], "VBP") == [9] + list(UNITS[1:])
    assert gated(cases["ninth"], "VBC") == [1] * len(UNITS)
    ninth = [nets for gate, nets, _ in cases["ninth"] if gate == "VBP" and "S0" in nets]
    assert sum(nets == {"S0", "VDD"} for nets in ninth) == 9


def test_facts_give_every_lsb_gate_to_a_nanometre(cases):
    facts = cases["facts"]
    x0, y0 = facts["gate_centre"]
    pitch_x, pitch_y = facts["pitch"]

    def at(site):
        return (x0 + site[0] * pitch_x, y0 + site[1] * pitch_y)

    def near(first, second):
        return max(abs(a - b) for a, b in zip(first, second)) < 1e-3

    for unit, sites in enumerate(facts["units"]):
        drawn = [p for g, nets, p in cases["small"] if g == "VBP" and f"S{unit}" in nets]
        assert len(drawn) == len(sites) == UNITS[unit]
        assert all(any(near(at(site), p) for p in drawn) for site in sites), unit
    spare = [p for g, nets, p in cases["small"] if g == "VBP" and nets == {"VDD"}]
    assert len(spare) == 1 and near(at(facts["spare"]), spare[0])


def test_a_counted_cascode_would_move_every_unit_by_micrometres(cases):
    def centroid(points):
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    for unit in range(len(UNITS)):
        net = f"S{unit}"
        cells = [p for g, nets, p in cases["small"] if g == "VBP" and net in nets]
        cascode = [p for g, nets, p in cases["small"] if g == "VBC" and net in nets]
        shift = math.dist(centroid(cells), centroid(cells + cascode))
        assert shift > 1.0, (net, shift)


def test_unlabelled_copy_keeps_its_devices_and_loses_every_name(cases):
    assert len(cases["nolabels"]) == len(cases["small"])
    assert all(g.startswith("$") and all(n.startswith("$") for n in nets)
               for g, nets, _ in cases["nolabels"])
    layout = db.Layout()
    layout.read(str(cases["folder"] / "nolabels.gds"))
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(*tech.layer(f"{metal}.text"))
        assert index is None or layout.top_cell().begin_shapes_rec(index).at_end()
