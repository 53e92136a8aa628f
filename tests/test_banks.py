import importlib.util
import re
import tomllib
from collections import Counter

import pytest

from cirmap import sim
from cirmap.blocks.dac import banks
from cirmap.blocks.dac.segmentation import UNITS
from conftest import DAC_CORNERS, ROOT
from planted import patched_deck

CASES = ROOT / "tests/cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


script = load("banks_capacitance", ROOT / "benches/dac/banks_capacitance.py")
netlists = load("banks_netlists", CASES / "banks_netlists.py")


def row(name):
    config = tomllib.loads((ROOT / "signoff/dac.toml").read_text())
    return next(r for r in config["spec"] if r["name"] == name)


# the circuits
def test_cascode_bank_holds_one_cascode_per_unit_and_a_dummy_at_each_end():
    circuit = banks.cascode_bank().circuit
    cascodes = [i for i in circuit.instances if re.fullmatch(r"MC\d+", i.name)]
    assert len(cascodes) == UNITS
    for unit, instance in enumerate(cascodes):
        assert instance.name == f"MC{unit}"
        assert [instance.net(t).name for t in "dgsb"] == [f"D{unit}", "VBC", f"S{unit}", "VDD"]
        assert (instance.master.w, instance.master.l) == (0.5, 1.0)
    dummies = [circuit.instance(name) for name in ("MCL", "MCR")]
    assert all([d.net(t).name for t in "dgsb"] == ["VDD", "VBC", "VDD", "VDD"] for d in dummies)


def test_switch_bank_holds_a_pair_per_unit_in_the_quiet_well():
    circuit = banks.switch_bank().circuit
    for unit in range(UNITS):
        positive, negative = circuit.instance(f"MP{unit}"), circuit.instance(f"MN{unit}")
        assert [positive.net(t).name for t in "dgsb"] == ["OUTP", f"SP{unit}", f"D{unit}", "VDDQ"]
        assert [negative.net(t).name for t in "dgsb"] == ["OUTN", f"SN{unit}", f"D{unit}", "VDDQ"]
        assert (positive.master.w, positive.master.l) == (0.3, 0.4)
    assert "VDD" not in circuit.nets


# the capacitance and resistance figures
def test_hand_figures_of_the_known_cascode_bank():
    values = script.cascode_figures(netlists.cascode_bank())
    assert values["follower_still_ff"] == pytest.approx(2.04)
    assert values["vbc_vss_ff"] == pytest.approx(0.75)
    assert values["s_vss_ff"] == pytest.approx(3.4)
    assert all(values[f"s_wire_ohm_{u}"] == pytest.approx(20.0) for u in range(UNITS))
    assert values["s_wire_spread_ohm"] == pytest.approx(0.0, abs=1e-9)


def test_hand_figures_of_the_known_switch_bank():
    values = script.switch_figures(netlists.switch_bank())
    assert values["outp_wiring_ff"] == pytest.approx(24.11)
    assert values["off_gate_still_ff"] == pytest.approx(0.51)
    assert values["outp_wire_ohm_0"] == pytest.approx(2.0)
    assert values["outp_wire_ohm_33"] == pytest.approx(68.0)
    assert values["outp_wire_spread_ohm"] == pytest.approx(60.0)


@pytest.mark.parametrize("high, low", [(3, 17), (17, 3)])
def test_spread_in_either_order(high, low):
    values = script.cascode_figures(netlists.cascode_bank(wire_ohm={high: 30.0, low: 12.0}))
    assert values["s_wire_spread_ohm"] == pytest.approx(18.0)


def test_binary_units_are_left_out_of_the_spread():
    assert script.switch_figures(netlists.switch_bank(last_extra=500.0))["outp_wire_spread_ohm"] \
        == pytest.approx(60.0)
    values = script.cascode_figures(netlists.cascode_bank(wire_ohm={32: 900.0}))
    assert values["s_wire_spread_ohm"] == pytest.approx(0.0, abs=1e-9)


def test_just_past_each_bound_reads_past_it():
    # 2.04 fF and 1.961 fF more on D5 to VDD make 4.001 fF; VBC at 1.751 fF + 0.25 fF
    follower = script.cascode_figures(netlists.cascode_bank(follower_extra="1.961f"))
    assert follower["follower_still_ff"] > row("banks_follower_still")["max"]
    assert follower["follower_still_ff"] == pytest.approx(4.001)
    vbc = script.cascode_figures(netlists.cascode_bank(vbc_vss="1.751f"))
    assert vbc["vbc_vss_ff"] > row("banks_vbc_vss")["max"]
    wide = script.cascode_figures(netlists.cascode_bank(wire_ohm={4: 20.0 + 451.0}))
    assert wide["s_wire_spread_ohm"] > row("banks_s_wire_spread")["max"]
    # 31 units of 68 Ohm per step spread by 30 x 68 = 2040 Ohm; 70.1 Ohm per step by 2103 Ohm
    trunk = script.switch_figures(netlists.switch_bank(chain_ohm=70.1))
    assert trunk["outp_wire_spread_ohm"] > row("banks_outp_wire_spread")["max"]


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("Cv1 VBC VSS 0.5f", "Cv1 VBC VSS half"), "is not a capacitance"),
    (lambda t: t.replace("Rw7b S7__label7xn1 S7__label7xt0 20", "Rw7b S7__label7xn1"),
     "too few nodes"),
    (lambda t: t.replace("Rw7b S7__label7xn1 S7__label7xt0 20", "Rw7b S7__label7xn1 S7__label7xt0 x"),
     "is not a resistance"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith(("Cs12 ", "Cd12c "))),
     "no capacitance on S12"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("X9 ")), "0 devices"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("Rw9a ")), "no resistor reaches S9$"),
    (lambda t: t.replace("Rw9a S9 S9__label9xn1", "Rw9a S9 S9__label9xn7"), "are not joined"),
])
def test_garbled_cascode_netlist_fails(edit, message):
    with pytest.raises(script.CapacitanceError, match=message):
        script.cascode_figures(edit(netlists.cascode_bank()))


@pytest.mark.parametrize("figures, bank", [(script.cascode_figures, netlists.cascode_bank),
                                           (script.switch_figures, netlists.switch_bank)])
def test_netlist_cut_at_any_line_fails(figures, bank):
    lines = bank().splitlines(keepends=True)
    assert lines[-1].startswith(".ends")
    for count in range(len(lines)):
        with pytest.raises(script.CapacitanceError, match="no .subckt|has no .ends"):
            figures("".join(lines[:count]))


def test_cascode_netlist_thirteen_lines_short_fails(tmp_path, capsys):
    path = tmp_path / "cut.spice"
    path.write_text("".join(netlists.cascode_bank().splitlines(keepends=True)[:-13]))
    assert script.main(["cascode", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "dac_cascode_bank has no .ends, so the netlist is cut short" in captured.err


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(".subckt dac_cascode_bank", ".subckt dac_switch_bank"),
     "no .subckt dac_cascode_bank"),
    (lambda t: t.replace("Cv1 VBC VSS 0.5f", "Kv1 VBC VSS 0.5f"), "cannot read 'Kv1"),
    (lambda t: t.replace("Cv1 VBC VSS 0.5f", "Cv1 VBC VSS 1.2.5f"), "'1.2.5f' is not a capacitance"),
    (lambda t: t.replace("Cv1 VBC VSS 0.5f", "Cv1 VBC VSS VDD 0.5f"), "Cv1 has 3 nets, not two"),
    (lambda t: t.replace("Rw7b S7__label7xn1 S7__label7xt0 20", "Rw7b S7__label7xn1 S7__label7xt0 2.0.0"),
     "'2.0.0' is not a resistance"),
    (lambda t: t.replace("Rw7b S7__label7xn1 S7__label7xt0 20", "Rw7b S7__label7xn1 S7__label7xt0 S7 20"),
     "Rw7b has 3 nets, not two"),
    (lambda t: t.replace("X9 D9__label9xt0 ", "X9 "), "X9 has 3 nodes, not d, g, s and b"),
    (lambda t: t.replace(".ends dac_cascode_bank", ".ends dac_switch_bank"),
     ".ends dac_switch_bank closes .subckt dac_cascode_bank"),
])
def test_unread_cascode_netlist_fails(edit, message):
    text = netlists.cascode_bank()
    assert edit(text) != text
    with pytest.raises(script.CapacitanceError, match=message):
        script.cascode_figures(edit(text))


# a capacitance may be zero but not negative, a resistance must be above zero
def test_values_just_past_the_reader_limits():
    zero = script.cascode_figures(netlists.cascode_bank(vbc_vss="0"))
    assert zero["vbc_vss_ff"] == pytest.approx(0.25)
    with pytest.raises(script.CapacitanceError, match="a capacitance of -1e-21 F"):
        script.cascode_figures(netlists.cascode_bank(vbc_vss="-1e-21"))
    tiny = script.cascode_figures(netlists.cascode_bank(wire_ohm={4: 1e-6}))
    assert tiny["s_wire_ohm_4"] == pytest.approx(1e-6)
    with pytest.raises(script.CapacitanceError, match="a resistance of 0 Ohm"):
        script.cascode_figures(netlists.cascode_bank(wire_ohm={4: 0.0}))


def test_missing_and_empty_netlists_fail(tmp_path, capsys):
    assert script.main(["cascode", str(tmp_path / "none.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert script.main(["switch", str(empty)]) == 1
    assert "no .subckt dac_switch_bank" in capsys.readouterr().err


def test_script_prints_every_unit(tmp_path, capsys):
    path = tmp_path / "switch.spice"
    path.write_text(netlists.switch_bank())
    assert script.main(["switch", str(path)]) == 0
    printed = capsys.readouterr().out
    assert len(re.findall(r"^outp_wire_ohm_\d+ = ", printed, re.M)) == UNITS


# the deck's capacitance against a known capacitor
def test_bench_reads_a_known_capacitance(tmp_path):
    ports = ["VDDQ", "VSS", "OUTP", "OUTN"] + [f"D{u}" for u in range(UNITS)] \
        + [f"SP{u}" for u in range(UNITS)] + [f"SN{u}" for u in range(UNITS)]
    known = (".subckt dac_switch_bank " + " ".join(ports) + "\nC1 OUTP VSS 47f\nC2 OUTN VSS 10f\n"
             "R1 D0 OUTP 1k\n.ends dac_switch_bank\n")
    deck = (ROOT / "benches/dac/banks.sp").read_text().replace(
        "\nVddq VDDQ", "\n.include corner.inc\n.include cells.spice\nVddq VDDQ", 1)
    files = {"corner.inc": sim.corner_header(DAC_CORNERS["tt"]), "cells.spice": known}
    figures = sim.run(deck, tmp_path, files)
    assert figures["outp_c_ff"] == pytest.approx(47.0, rel=1e-3)
    assert figures["d0_v"] == pytest.approx(1.65, abs=1e-3)


# the deck's connections at code 255
BENCH = "benches/dac/banks.sp"
SUPPLIES = {"VDDQ": "VDDQ", "VSS": "0", "OUTP": "OUTP", "OUTN": "OUTN"}


def dut_nets(deck):
    """The bench's net on each port of the switch bank, in the order of the cell's circuit."""
    circuit = banks.switch_bank().circuit
    lines = [line.split() for line in deck.replace("\n+", " ").splitlines()
             if line.split()[:1] == ["Xdut"]]
    if len(lines) != 1:
        raise ValueError(f"the deck has {len(lines)} Xdut lines, not one")
    nodes, master = lines[0][1:-1], lines[0][-1]
    if master != circuit.name:
        raise ValueError(f"Xdut is a {master}, not a {circuit.name}")
    if len(nodes) != len(circuit.ports):
        raise ValueError(f"Xdut has {len(nodes)} nodes for the {len(circuit.ports)} ports")
    return dict(zip(circuit.ports, nodes))


def code_255_faults(nets):
    """Every port whose net does not put all units on OUTP, and every drain net that is shared."""
    wanted = dict(SUPPLIES)
    for unit in range(UNITS):
        wanted[f"SP{unit}"], wanted[f"SN{unit}"] = "0", "VDDQ"
    faults = [f"{port} on {nets[port]}" for port, net in wanted.items() if nets[port] != net]
    uses = Counter(nets.values())
    faults += [f"D{unit} shares net {nets[f'D{unit}']}" for unit in range(UNITS)
               if uses[nets[f"D{unit}"]] > 1]
    return faults


def test_ports_follow_the_signoff_configuration():
    config = tomllib.loads((ROOT / "signoff/dac.toml").read_text())
    listed = next(c["ports"] for c in config["cell"] if c["name"] == "dac_switch_bank")
    assert listed.split() == banks.switch_bank().circuit.ports


def test_bench_puts_every_unit_on_outp():
    nets = dut_nets((ROOT / BENCH).read_text())
    assert code_255_faults(nets) == []
    assert len({nets[f"D{unit}"] for unit in range(UNITS)}) == UNITS


@pytest.mark.parametrize("patch, faults", [
    ("banks_sp0_on_vddq.patch", ["SP0 on VDDQ"]),
    ("banks_sn5_on_vss.patch", ["SN5 on 0"]),
    ("banks_shared_drain.patch", ["D27 shares net D27", "D28 shares net D27"]),
])
def test_a_wrong_connection_of_the_bench_is_seen(tmp_path, patch, faults):
    assert code_255_faults(dut_nets(patched_deck(patch, BENCH, tmp_path))) == faults


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("Xdut VDDQ", "Xbank VDDQ"), "0 Xdut lines"),
    (lambda t: t.replace("+ D27 D28 D29 D30 D31 D32 D33\n", ""), "99 nodes for the 106 ports"),
    (lambda t: t.replace("+ dac_switch_bank", "+ dac_cascode_bank"), "not a dac_switch_bank"),
])
def test_a_garbled_bench_fails(edit, message):
    deck = (ROOT / BENCH).read_text()
    assert edit(deck) != deck
    with pytest.raises(ValueError, match=message):
        dut_nets(edit(deck))


# the layout
@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    from conftest import klayout_facts

    return klayout_facts("banks_layout.py", ROOT, tmp_path_factory.mktemp("banks"))


def test_cascodes_sit_at_one_pitch(facts):
    gates = sorted(facts["cascode_gates"])
    assert len(gates) == UNITS + 2
    steps = {round(b - a, 3) for a, b in zip(gates, gates[1:])}
    assert steps == {banks.UNIT_PITCH}


def test_each_drain_pin_of_the_switch_bank_falls_on_the_cascode_drain_pin(facts):
    assert facts["cascode_drains"] == pytest.approx(facts["switch_drains"], abs=1e-6)


def test_pitch_follows_the_array_exits(facts):
    # the least-squares line through the array's exits has the bank's pitch within 1 %
    exits = facts["array_exits"]
    count = len(exits)
    mean_index, mean_x = (count - 1) / 2, sum(exits) / count
    slope = sum((i - mean_index) * (x - mean_x) for i, x in enumerate(exits)) \
        / sum((i - mean_index) ** 2 for i in range(count))
    assert slope == pytest.approx(banks.UNIT_PITCH, rel=0.01)


def test_wells_keep_apart_where_the_banks_meet(facts):
    # each bank keeps half of NW.b1, the space between n-wells on different nets, between its
    # well and its edge where it meets the other, so the VDD and VDDQ wells stay NW.b1 apart
    assert facts["cascode_well_margin"] >= facts["nw_b1"] / 2 - 1e-9
    assert facts["switch_well_margin"] >= facts["nw_b1"] / 2 - 1e-9
