import pytest

from conftest import ROOT, klayout_facts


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
