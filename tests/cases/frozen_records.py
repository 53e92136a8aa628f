"""Print every result record of the gradient model, under the cirmap in argv[1], that is not frozen and hashable.

Run as: python3 tests/cases/frozen_records.py ROOT. Prints one line a fault, then 'records N'.
"""
import dataclasses
import sys

sys.path.insert(0, sys.argv[1])

from cirmap.models.gradient import Figures, Positions, Sweep  # noqa: E402

figures = Figures(0.3, 0.1)
records = [
    figures,
    Positions(units=(((1.0, 2.0),), ((3.0, 4.0),)), spares=((5.0, 6.0),)),
    Sweep(linear=((0, figures), (90, Figures(0.4, 0.2))), bowl=Figures(0.1, 0.1), worst_angle=90,
          worst=Figures(0.4, 0.2)),
]
for record in records:
    name = type(record).__name__
    field = dataclasses.fields(record)[0].name
    twin = dataclasses.replace(record)
    try:
        setattr(twin, field, None)
        print(f"{name}: {field} can be changed")
    except dataclasses.FrozenInstanceError:
        pass
    try:
        if hash(record) != hash(dataclasses.replace(record)) or len({record, twin}) != 1:
            print(f"{name}: equal records hash apart")
    except TypeError:
        print(f"{name}: not hashable")
print(f"records {len(records)}")
