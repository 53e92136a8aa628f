import pytest

from cirmap import cells, tech
from conftest import ROOT, klayout_facts, patched_copy

# keys of a cell's facts that hold contact sizes, not a drawing offset
CONTACT_KEYS = ("contacts", "resistor_contacts")


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    return klayout_facts("draw_at_offset.py", ROOT, tmp_path_factory.mktemp("offsets"))


def test_every_published_cell_is_compared(facts):
    assert sorted(facts) == sorted(c.name for c in cells.published() if c.drawn)


def test_cells_drawn_at_an_offset_equal_the_cell_at_the_origin(facts):
    for name, offsets in facts.items():
        for offset, result in offsets.items():
            if offset in CONTACT_KEYS:
                continue
            assert result["layers"] >= 10, (name, offset)
            assert result["differ"] == [], (name, offset)


def test_every_contact_of_a_published_cell_is_the_kit_size(facts):
    size = tech.rule("Cnt_a")
    for name, result in facts.items():
        assert result["contacts"] == [[size, size]], name
        # the resistor PCell heads hold contact bars, one contact wide
        assert all(size in bar for bar in result["resistor_contacts"]), name
    assert facts["dac_mirror"]["resistor_contacts"] and not facts["dac_unit"]["resistor_contacts"]


def test_a_row_drawn_from_zero_is_seen(tmp_path):
    copy = patched_copy("unit_rows_ignore_origin.patch", tmp_path / "copy")
    facts = klayout_facts("draw_at_offset.py", copy, tmp_path)
    # at the large offset the rows' gates sit far from the first row's contact column, which
    # the gate contact refuses; at the small ones the rows are drawn and differ on Activ
    for offset, result in facts["dac_unit8"].items():
        if offset == "12.5,-7.345":
            assert "off the gate" in result["error"]
        elif offset not in CONTACT_KEYS:
            assert "1/0" in result["differ"], offset
    # the single-cell unit has no second row, so the bug leaves it alone
    assert all(r["differ"] == [] for o, r in facts["dac_unit"].items()
               if o not in CONTACT_KEYS)
