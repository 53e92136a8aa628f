"""Draw guard rings with the cirmap found under argv[1] and print every contact outside its band.

Run as: python3 tests/cases/ring_contacts.py ROOT. Prints one line a contact that lies outside
the ring's Activ or closer to its edge than Cnt.c, then 'contacts N', where N counts them all.
"""
import sys

sys.path.insert(0, sys.argv[1])

import klayout.db as db  # noqa: E402

from cirmap import tech  # noqa: E402
from cirmap.geometry import Box  # noqa: E402
from cirmap.primitives import ring  # noqa: E402

# wells of odd and even sizes, and one that only just takes a contact a side
WELLS = [(0.0, 0.0, 10.0, 6.0), (0.0, 0.0, 3.17, 2.215), (-4.005, 1.3, 7.77, 2.5)]

layout = db.Layout()
layout.dbu = tech.DBU
count = 0
for index, corners in enumerate(WELLS):
    for nwell in (False, True):
        cell = layout.create_cell(f"ring{index}_{int(nwell)}")
        ring.draw(cell, Box(*corners), nwell=nwell)
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
        contacts = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Cont"))))
        enclosure = round(tech.rule("Cnt_c") / tech.DBU)
        count += contacts.count()
        for contact in contacts.each():
            grown = db.Region(contact.bbox().enlarged(enclosure, enclosure))
            if not (grown - activ).is_empty():
                print(f"{cell.name}: contact {contact.bbox().to_dtype(tech.DBU)} outside its band")
print(f"contacts {count}")
