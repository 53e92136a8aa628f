import pytest

from conftest import ROOT, klayout_facts, patched_copy

DECOUPLING = {"VBP": 12, "VBC": 5, "IREF": 5}


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    return klayout_facts("draw_mirror.py", ROOT, tmp_path_factory.mktemp("mirror"))


def test_reference_cells_are_the_array_tiles(facts):
    mirror, array = facts["mirror_children"], facts["array_children"]
    assert mirror["dac_lsb_active_w0p6l10"] == 32
    assert mirror["dac_lsb_dummy_w0p6l10"] == 2 * (8 + 4) + 4
    # one master for both cells, so that the reference matches the array cell for cell
    assert array["dac_lsb_active_w0p6l10"] > 0 and array["dac_lsb_dummy_w0p6l10"] > 0


def test_resistors_sit_in_the_vdd_well_without_thick_oxide(facts):
    assert facts["resistors"] == 2
    assert facts["resistors_outside_well"] == 0
    assert facts["resistors_under_oxide"] == 0
    assert facts["wells"] == 1


def test_bias_pins_leave_between_vdd_wires(facts):
    metal2 = facts["metal2_labels"]
    bottom = min(y for _, _, y in metal2 if y < 0)
    edge = sorted((x, text) for text, x, y in metal2 if abs(y - bottom) < 1e-6)
    names = [text for _, text in edge]
    for net in ("VBP", "VBC"):
        index = names.index(net)
        assert names[index - 1] == names[index + 1] == "VDD", names
    iref = [(x, y) for text, x, y in metal2 if text == "IREF"]
    assert len(iref) == 1 and iref[0][0] < facts["bbox"][0] + 1.0


def test_every_port_is_labelled(facts):
    texts = {text for text, _, _ in facts["metal1_labels"] + facts["metal2_labels"]}
    assert texts == {"VDD", "VSS", "IREF", "VBP", "VBC"}


def test_decoupling_gates_in_the_circuit_and_the_drawing(facts):
    assert facts["circuit_capacitors"] == DECOUPLING
    assert facts["drawn_capacitors"] == DECOUPLING


# each planted patch leaves one gate out of one group, or out of every group
@pytest.mark.parametrize("patch, circuit, drawn", [
    ("mirror_vbp_capacitor_missing.patch", {"VBP": 11}, {"VBP": 11}),
    ("mirror_vbc_capacitor_undrawn.patch", {}, {"VBC": 4}),
    ("mirror_iref_capacitor_unlisted.patch", {"IREF": 4}, {}),
    ("capacitor_grid_one_short.patch", {}, {"VBP": 11, "VBC": 4, "IREF": 4}),
])
def test_a_missing_decoupling_gate_is_seen(tmp_path, patch, circuit, drawn):
    copy = patched_copy(patch, tmp_path / "copy")
    found = klayout_facts("draw_mirror.py", copy, tmp_path)
    assert found["circuit_capacitors"] == dict(DECOUPLING, **circuit)
    assert found["drawn_capacitors"] == dict(DECOUPLING, **drawn)
    with pytest.raises(AssertionError):
        test_decoupling_gates_in_the_circuit_and_the_drawing(found)
