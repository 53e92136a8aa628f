import pytest

from cirmap.circuit import Circuit, CircuitError
from cirmap.devices import Mos


def ports(*names):
    kinds = {"VDD": "supply", "P": "supply", "VSS": "ground", "G": "ground", "Y": "output",
             "OUT": "output"}
    return [(name, kinds.get(name, "input")) for name in names]


def inverter():
    circuit = Circuit("inv", ports("A", "Y", "VDD", "VSS"))
    circuit.add("MP", Mos("pmos", 0.3, 0.13), d="Y", g="A", s="VDD", b="VDD")
    circuit.add("MN", Mos("nmos", 0.15, 0.13), d="Y", g="A", s="VSS", b="VSS")
    return circuit


def test_ports_in_stated_order():
    text = inverter().spice()
    assert ".subckt inv A Y VDD VSS\n" in text
    reordered = Circuit("inv2", ports("VSS", "VDD", "Y", "A"))
    reordered.add("X", inverter(), A="A", Y="Y", VDD="VDD", VSS="VSS")
    assert ".subckt inv2 VSS VDD Y A\n" in reordered.spice()


def test_instance_nets_follow_master_terminal_order():
    top = Circuit("top", ports("IN", "OUT", "P", "G"))
    top.add("I1", inverter(), VSS="G", A="IN", VDD="P", Y="OUT")
    assert "XI1 IN OUT P G inv\n" in top.spice()
    assert "XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1" in top.spice()


def test_each_subcircuit_written_once_and_leaves_first():
    top = Circuit("top", ports("IN", "OUT", "P", "G"))
    cell = inverter()
    top.add("I1", cell, A="IN", Y="MID", VDD="P", VSS="G")
    top.add("I2", cell, A="MID", Y="OUT", VDD="P", VSS="G")
    text = top.spice()
    assert text.count(".subckt inv ") == 1
    assert text.index(".subckt inv ") < text.index(".subckt top ")


def test_m_on_own_subcircuit_refused():
    top = Circuit("top", ports("IN", "OUT", "P", "G"))
    with pytest.raises(CircuitError, match="m= on our own subcircuit inv"):
        top.add("I1", inverter(), params={"m": 2}, A="IN", Y="OUT", VDD="P", VSS="G")


def test_m_slipped_in_after_add_refused_when_written():
    top = Circuit("top", ports("IN", "OUT", "P", "G"))
    instance = top.add("I1", inverter(), A="IN", Y="OUT", VDD="P", VSS="G")
    instance.params["m"] = 4
    with pytest.raises(CircuitError, match="m= on our own subcircuit"):
        top.spice()


@pytest.mark.parametrize("garble, message", [
    (lambda c: c.add("MX", Mos("nmos", 0.15, 0.13), d="Y", g="A", s="VSS"), "terminals missing"),
    (lambda c: c.add("MX", Mos("nmos", 0.15, 0.13), d="Y", g="A", s="VSS", b="VSS", x="A"),
     "unknown"),
    (lambda c: c.add("MP", Mos("nmos", 0.15, 0.13), d="Y", g="A", s="VSS", b="VSS"),
     "two instances named MP"),
    (lambda c: c.add("M 1", Mos("nmos", 0.15, 0.13), d="Y", g="A", s="VSS", b="VSS"),
     "not a legal SPICE name"),
])
def test_garbled_instance_refused(garble, message):
    with pytest.raises(CircuitError, match=message):
        garble(inverter())


def test_dangling_net_fails():
    circuit = inverter()
    circuit.add("MX", Mos("nmos", 0.15, 0.13), d="LOOSE", g="A", s="VSS", b="VSS")
    with pytest.raises(CircuitError, match="net LOOSE reaches only MX"):
        circuit.spice()


def test_port_on_no_device_fails():
    circuit = Circuit("open", ports("A", "B", "VSS"))
    circuit.add("MN", Mos("nmos", 0.15, 0.13), d="A", g="A", s="VSS", b="VSS")
    with pytest.raises(CircuitError, match=r"ports \['B'\] reach no device"):
        circuit.spice()


def test_duplicate_port_and_empty_circuit_fail():
    with pytest.raises(CircuitError, match="lists a port twice"):
        Circuit("dup", ports("A", "A"))
    with pytest.raises(CircuitError, match="has no instances"):
        Circuit("empty", ports("A")).spice()


def test_foreign_net_object_fails():
    circuit = inverter()
    other = Circuit("other", ports("Z"))
    circuit.instance("MN").connections["g"] = other.net("Z")
    with pytest.raises(CircuitError, match="not a net of inv"):
        circuit.spice()


def test_ports_carry_their_direction():
    circuit = inverter()
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    assert circuit.directions == {"A": "input", "Y": "output", "VDD": "supply", "VSS": "ground"}


@pytest.mark.parametrize("port, message", [
    ("A", "needs a name and a direction"),
    (("A", "in"), "direction 'in', not one of input, output, inout, supply, ground"),
    (("A", "input", "x"), "needs a name and a direction"),
    (("A B", "input"), "not a legal SPICE name"),
])
def test_port_without_a_known_direction_refused(port, message):
    with pytest.raises(CircuitError, match=message):
        Circuit("bad", [port])


def test_long_lines_are_continued():
    names = [f"P{index}" for index in range(40)]
    circuit = Circuit("wide", [(name, "input") for name in names])
    for index, name in enumerate(names):
        circuit.add(f"M{index}", Mos("nmos", 0.15, 0.13), d=name, g=name, s=names[0], b=names[0])
    lines = circuit.spice().splitlines()
    header = [line for line in lines[lines.index(next(l for l in lines if l.startswith(".subckt"))):]
              if line.startswith((".subckt", "+"))]
    assert all(len(line) <= 100 for line in lines)
    assert " ".join(h.lstrip("+ ") if h.startswith("+") else h for h in header) \
        == ".subckt wide " + " ".join(names)


def test_port_held_only_by_a_guard_ring_passes():
    from cirmap.devices import GuardRing

    circuit = Circuit("ringed", ports("A", "VSS"))
    circuit.add("MN", Mos("nmos", 0.15, 0.13), d="A", g="A", s="A", b="A")
    circuit.add("G1", GuardRing("substrate"), tie="VSS")
    text = circuit.spice()
    assert ".subckt ringed A VSS" in text and "G1" not in text


def test_signal_port_held_only_by_a_tie_fails():
    from cirmap.devices import GuardRing

    circuit = Circuit("tied", ports("A", "B", "VSS"))
    circuit.add("MN", Mos("nmos", 0.15, 0.13), d="A", g="A", s="VSS", b="VSS")
    circuit.add("G1", GuardRing("substrate"), tie="B")
    with pytest.raises(CircuitError, match=r"ports \['B'\] reach no device"):
        circuit.spice()


# layout intent

def test_layout_intent_is_declared():
    circuit = inverter()
    assert circuit.sites is None
    with pytest.raises(AttributeError):
        circuit.core = (2, 2)
    with pytest.raises(AttributeError):
        circuit.site_nets = {}


def test_sites_hold_every_core_site_once():
    from cirmap.circuit import Sites

    nets = {(c, r): f"D{c}_{r}" for c in range(3) for r in range(2)}
    sites = Sites(3, 2, nets)
    assert (sites.columns, sites.rows) == (3, 2) and sites.nets[(2, 1)] == "D2_1"
    nets[(0, 0)] = "changed"
    assert sites.nets[(0, 0)] == "D0_0"
    with pytest.raises(TypeError):
        sites.nets[(0, 0)] = "VDD"
    short = dict(sites.nets)
    del short[(1, 1)]
    with pytest.raises(CircuitError, match="cover 5 of the 6 core sites and 0 others"):
        Sites(3, 2, short)
    with pytest.raises(CircuitError, match="cover 6 of the 6 core sites and 1 others"):
        Sites(3, 2, {**sites.nets, (3, 0): "VDD"})
    with pytest.raises(CircuitError, match="core of 0 x 2"):
        Sites(0, 2, {})
    with pytest.raises(CircuitError, match="sites must be a Sites"):
        Circuit("array", ports("A"), sites=nets)
