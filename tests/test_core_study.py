import importlib.util
import re

import pytest

from cirmap import sim
from conftest import ROOT


@pytest.fixture(scope="module")
def study():
    path = ROOT / "benches/dac/studies/core_topology.py"
    spec = importlib.util.spec_from_file_location("core_topology", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instance_lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_open_gate_moves_one_unit_alone(study):
    text = study.netlist()
    edited = study.open_cascode_gate(text)
    changed = [pair for pair in zip(text.splitlines(), edited.splitlines()) if pair[0] != pair[1]]
    assert changed == [("XU0 VDD VBP VBC S0 D0 dac_unit8", "XU0 VDD VBP VBC_OPEN S0 D0 dac_unit8")]


def test_cut_bias_moves_every_array_unit_and_nothing_else(study):
    text = study.netlist()
    edited = study.cut_cascode_bias(text)
    assert len(instance_lines(edited, "XU")) == 34
    assert all(" VBC_CUT " in line for line in instance_lines(edited, "XU"))
    assert instance_lines(edited, "XR") == instance_lines(text, "XR")
    assert instance_lines(edited, "XCC") == instance_lines(text, "XCC")


def test_per_cell_cascodes_give_every_cell_its_own(study):
    edited = study.per_cell_cascodes(study.netlist())
    units = [line for line in instance_lines(edited, "XU") if line.endswith(" dac_unit")]
    assert len(units) == 255
    assert len({line.split()[4] for line in units}) == 255
    assert sum(" D0 " in line for line in units) == 8


def test_an_edit_that_finds_nothing_fails(study):
    with pytest.raises(ValueError, match="expected 1"):
        study.open_cascode_gate(study.open_cascode_gate(study.netlist()))
    with pytest.raises(ValueError, match="cut the bias of 0 units"):
        study.cut_cascode_bias(study.netlist().replace(" VBC S", " VBX S"))
    with pytest.raises(ValueError, match="found 0 OFF gates"):
        study.quiet_off_gates(study.bench().replace("+ VDD VDD", "+ VX VX"))


def test_core_holds_ripple_with_100ff_on_iref(study, tmp_path):
    deck = study.replaced(study.bench(), "\nIref IREF 0 {iref}", "\nIref IREF 0 {iref}\nCiref IREF 0 100f")
    figures = study.run(deck, study.netlist(), tmp_path, "tt")
    assert sim.figure(figures, "ripple_pct") <= 0.1


def test_one_open_cascode_gate_brings_the_core_under_2_gohm(study, tmp_path):
    deck = study.replaced(study.bench(), "\nVdd VDD", f"\n.option rshunt={study.RSHUNT}\nVdd VDD")
    intact = study.run(deck, study.netlist(), tmp_path / "intact", "tt")
    opened = study.run(deck, study.open_cascode_gate(study.netlist()), tmp_path / "open", "tt")
    assert sim.figure(intact, "rout_dc_mohm") >= 2000
    assert sim.figure(opened, "rout_dc_mohm") < 2000


def test_resistor_bodies_move_to_vss_alone(study):
    text = study.netlist()
    edited = study.resistors_over_substrate(text)
    changed = [pair for pair in zip(text.splitlines(), edited.splitlines()) if pair[0] != pair[1]]
    assert len(changed) == 2
    assert all(re.search(r" VBP VSS rppd | VBC VSS rhigh ", new) for _, new in changed), changed


def made_up_unit(index=0):
    """Unit figures in S, chosen unequal so that a swapped, doubled or missing stage shows."""
    values = {"lsb": 1.5e-9, "source_shunt": 0.5e-9,
              "cascode_gm": 3e-9, "cascode_gmb": 1e-9, "cascode_gds": 4e-9, "drain_shunt": 0.2e-9,
              "switch_gm": 0.6e-9, "switch_gmb": 0.4e-9, "switch_gds": 8e-9, "output_shunt": 0.05e-9}
    return {f"u{index}_{name}": value for name, value in values.items()}


def test_hand_stack_by_hand(study):
    # in nS: cascode 2 x 4 / (2 + 3 + 1 + 4) = 0.8, plus 0.2 on its drain gives 1.0,
    # switch 1.0 x 8 / (1.0 + 0.6 + 0.4 + 8) = 0.8, plus 0.05 on OUTP gives 0.85
    cascode, switch = study.Device(3e-9, 1e-9, 4e-9), study.Device(0.6e-9, 0.4e-9, 8e-9)
    conductance = study.stack_conductance(2e-9, [(cascode, 0.2e-9), (switch, 0.05e-9)])
    assert conductance == pytest.approx(0.85e-9, rel=1e-12)


def test_hand_unit_reads_each_device_in_its_place(study):
    # 0.85 nS as above, rshunt's 2 fS lies far inside the tolerance
    assert study.unit_conductance(made_up_unit(), 0) == pytest.approx(0.85e-9, rel=1e-5)

    # 34 such units in parallel
    figures = {}
    for index in range(34):
        figures.update(made_up_unit(index))
    assert study.hand_rout_mohm(figures) == pytest.approx(1 / (34 * 0.85e-9) / 1e6, rel=1e-5)


def test_hand_unit_with_a_figure_missing_fails(study):
    figures = made_up_unit()
    del figures["u0_switch_gds"]
    with pytest.raises(sim.SimError, match="u0_switch_gds"):
        study.unit_conductance(figures, 0)
    with pytest.raises(sim.SimError, match="no figure u1_"):
        study.hand_rout_mohm(made_up_unit())


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_open_cascode_gate_meets_its_hand_figure(study, tmp_path, corner):
    simulated, hand, figures = study.rout_case("open", corner, tmp_path)

    # the open cascode is in triode, an intact one passes on about 0.2 %
    assert study.swing_factor(figures, 0, "cascode") > 0.5
    assert study.swing_factor(figures, 1, "cascode") < 0.05
    assert hand == pytest.approx(simulated, rel=0.10)
