"""The DAC's transfer curve from its unit currents, with DNL and INL against the end points."""

import operator

from cirmap.blocks.dac.segmentation import (  # noqa: F401
    BINARY_UNITS, CELLS_PER_UNIT, CODES, THERMOMETER_UNITS, UNITS)


class LinearityError(Exception):
    pass


def check_order(order):
    try:
        order = [operator.index(unit) for unit in order]
    except TypeError:
        raise LinearityError(f"switching order {order!r} is not a list of unit numbers") from None
    if sorted(order) != list(range(THERMOMETER_UNITS)):
        raise LinearityError(f"switching order {order} is not a permutation of units 0 to "
                             f"{THERMOMETER_UNITS - 1}")
    return order


def transfer(currents, order):
    order = check_order(order)
    if len(currents) != UNITS or not all(0 < value < float("inf") for value in currents):
        raise LinearityError(f"need {UNITS} positive unit currents, got {currents!r}")

    curve = []
    for code in range(CODES):
        on = order[:code // CELLS_PER_UNIT] + [unit for bit, unit in BINARY_UNITS if code & bit]
        curve.append(sum(currents[unit] for unit in on))
    return curve


def dnl(curve):
    lsb = curve[-1] / (CODES - 1)
    return [(curve[code] - curve[code - 1]) / lsb - 1 for code in range(1, CODES)]


def inl(curve):
    lsb = curve[-1] / (CODES - 1)
    slope = (curve[-1] - curve[0]) / (CODES - 1)
    return [(curve[code] - curve[0] - code * slope) / lsb for code in range(CODES)]
