"""Two S exits across a ring band, for the hand figure of the capacitance bench.

Run as: python3 tests/cases/array_capacitance/draw_exits.py OUT.gds
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from cirmap import tech  # noqa: E402

# The cross-section of dac_array: Metal2 exits 0.2 um wide cross 0.27 um of bare substrate and
# the 0.30 um ring band, and a Metal1 VDD shield sits 0.24 um inside the well's edge. S1 stands
# 1.565 um right of S0, as the paired exits of the array do, and S0 runs on up into the well to
# a Metal1 branch.
WIDTH = 30.0
SHAPES = [
    ("NWell", (0.0, 0.0, WIDTH, 20.0)),
    ("Metal1", (-0.57, -0.57, 30.57, -0.27)),
    ("Metal1", (0.0, 0.24, 30.0, 0.64)),
    ("Metal2", (10.0, -0.57, 10.2, 9.2)),
    ("Via1", (10.005, 9.005, 10.195, 9.195)),
    ("Metal1", (10.0, 9.0, 10.2, 14.0)),
    ("Metal2", (11.765, -0.57, 11.965, 1.0)),
]
LABELS = [
    ("Metal2.text", "S0", 10.1, -0.42),
    ("Metal2.text", "S1", 11.865, -0.42),
    ("Metal1.text", "VSS", 5.0, -0.42),
    ("Metal1.text", "VDD", 5.0, 0.44),
]


def draw(path, shapes=SHAPES, mirror=False):
    """Write the exits to path; mirror=True flips them about the well's centre line."""
    def x(value):
        return WIDTH - value if mirror else value

    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("exits")
    for name, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*tech.layer(name))).insert(db.DBox(x(x1), y1, x(x2), y2))
    for name, text, x_label, y_label in LABELS:
        cell.shapes(layout.layer(*tech.layer(name))).insert(
            db.DText(text, db.DTrans(x(x_label), y_label)))
    layout.write(str(path))
    return path


if __name__ == "__main__":
    draw(sys.argv[1])
