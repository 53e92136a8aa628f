"""Post script of the array bench: transfer curve, DNL and INL from the unit currents."""

import argparse
import importlib
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

# Shared with the gradient model. Callers of the bench still import them from here.
from cirmap.models.transfer import (  # noqa: E402,F401
    BINARY_UNITS, CODES, THERMOMETER_UNITS, UNITS, LinearityError, check_order, dnl, inl,
    transfer)

DNL_LIMIT = 0.5
INL_LIMIT = 1.0

UNIT_LINE = re.compile(r"^[ \t]*iunit(\d+)[ \t]*=(.*)$", re.M | re.I)

# The deck echoes this line after its last figure. A log cut anywhere before it, even inside a
# number that still parses (iunit33 = 7.8), lacks it.
END_LINE = "array bench: unit currents printed"


def read_units(text):
    lines = text.splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip() == END_LINE]
    if not ends:
        raise LinearityError(f"the log ends before the bench's closing line {END_LINE!r}; "
                             "it was cut short or the deck did not finish")
    late = [line.strip() for line in lines[ends[0] + 1:] if UNIT_LINE.match(line)]
    if late:
        raise LinearityError(f"{late[0]!r} comes after the bench's closing line")

    currents = [None] * UNITS
    for match in UNIT_LINE.finditer(text):
        index, word = int(match.group(1)), match.group(2).strip()
        name = f"iunit{index}"
        if index >= UNITS:
            raise LinearityError(f"{name}: the array has units 0 to {UNITS - 1} only")
        if currents[index] is not None:
            raise LinearityError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise LinearityError(f"{name} = {word} is not a number") from None
        if not 0 < value < float("inf"):
            raise LinearityError(f"{name} = {word} is not a positive current")
        currents[index] = value

    missing = [str(index) for index, value in enumerate(currents) if value is None]
    if missing:
        raise LinearityError("no current printed for unit " + ", ".join(missing))
    return currents


def figures(currents, order):
    curve = transfer(currents, order)
    steps, errors = dnl(curve), inl(curve)
    thermometer = currents[:THERMOMETER_UNITS]
    mean = sum(thermometer) / THERMOMETER_UNITS
    linear = (all(abs(step) <= DNL_LIMIT for step in steps)
              and all(abs(error) <= INL_LIMIT for error in errors))
    return {
        "dnl_lsb": max(abs(step) for step in steps),
        "inl_lsb": max(abs(error) for error in errors),
        "linearity_ok": int(linear),
        "full_scale_ua": curve[-1] * 1e6,
        "thermometer_spread_pct": 100 * max(abs(value - mean) for value in thermometer) / mean,
    }


def order_from_placer():
    # imported here, because an order given on the command line must not need the placer
    try:
        array = importlib.import_module("cirmap.blocks.dac.array")
    except ImportError as error:
        raise LinearityError(f"no switching order from the placer: {error}") from None
    return check_order(array.switching_order())


def parse_order(text):
    try:
        return check_order([int(word) for word in text.split(",")])
    except ValueError:
        raise LinearityError(f"--order {text!r} is not a list of unit numbers") from None


def log_path():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LinearityError("SIGNOFF_DIR is not set and no --log was given")
    return Path(folder) / "run.log"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--order", help="thermometer switching order, in place of the placer's")
    parser.add_argument("--log", help="bench output (default $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)

    try:
        text = Path(arguments.log or log_path()).read_text()
        currents = read_units(text)
        if arguments.order is None:
            order = order_from_placer()
        else:
            order = parse_order(arguments.order)
        result = figures(currents, order)
    except (LinearityError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
