import klayout.db as db
import pytest

from cirmap import tech
from cirmap.geometry import Box
from cirmap.primitives.wires import label, strap, via1


@pytest.fixture
def cell():
    layout = db.Layout()
    layout.dbu = tech.DBU
    yield layout.create_cell("wires")


def boxes(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name))
    return [Box.from_dbox(s.dbox) for s in cell.shapes(index).each()]


def test_via1_size_and_enclosures(cell):
    lower, upper = via1(cell, 1.0, 1.0)
    (cut,) = boxes(cell, "Via1")
    assert cut.width == pytest.approx(tech.rule("V1_a"))
    assert cut.x1 - lower.x1 == pytest.approx(tech.rule("V1_c1"))
    assert cut.y1 - upper.y1 >= tech.rule("Mn_c") - 1e-9
    assert cut.x1 - upper.x1 >= tech.rule("V1_c1") - 1e-9


def test_strap_under_minimum_width_refused(cell):
    with pytest.raises(ValueError, match="narrower than 0.16"):
        strap(cell, "Metal1", Box(0, 0, 0.155, 2))
    strap(cell, "Metal1", Box(0, 0, 0.16, 2))
    with pytest.raises(ValueError, match="narrower than 0.2"):
        strap(cell, "Metal2", Box(0, 0, 2, 0.195))


def test_label_puts_text_and_pin_over_the_box(cell):
    label(cell, "Metal1", "VDD", Box(0, 0, 1, 0.5))
    layout = cell.layout()
    texts = list(cell.shapes(layout.find_layer(*tech.layer("Metal1.text"))).each())
    assert [t.text.string for t in texts] == ["VDD"]
    assert texts[0].text.trans.disp == db.Point(500, 250)
    assert boxes(cell, "Metal1.pin") == [Box(0, 0, 1, 0.5)]
