#!/usr/bin/env python3
"""Generates placed_positions.json, the LSB cell positions of dac_array as the placer sets them."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from cirmap.blocks.dac import array  # noqa: E402
from cirmap.blocks.dac.tile import TILE_PITCH  # noqa: E402

OUT = Path(__file__).with_name("placed_positions.json")


def positions():
    """Tile centres of the placer's sites, with the dummy ring's lower left corner at the origin.

    These stand in for the centroid check's extraction from the GDS, which reads the same
    sites at the same pitch.
    """
    placed = array.placement()
    width, height = TILE_PITCH

    def centre(column, row):
        return [round((column + 1.5) * width, 4), round((row + 1.5) * height, 4)]

    units = {array.unit_net(unit): [centre(*site) for site in sites]
             for unit, sites in enumerate(placed.sites)}
    cells = [point for points in units.values() for point in points]
    return {
        "generated_by": "tests/cases/gradient/make_positions.py from the placer, not from a GDS",
        "gds": "build/gds/dac_array.gds", "cell": "dac_array",
        "limit_um": 0.1, "thermometer_units": len(placed.thermometer),
        "cells_per_unit": len(placed.sites[placed.thermometer[0]]),
        "lsb_centroid_um": [round(sum(x for x, _ in cells) / len(cells), 4),
                            round(sum(y for _, y in cells) / len(cells), 4)],
        "units": units,
        "spares": [centre(*site) for site in placed.spares],
    }


def text():
    """The JSON with one unit on a line."""
    data = positions()
    units = data.pop("units")
    lines = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in data.items()]
    lines += [' "units": {']
    lines += [f"  {json.dumps(net)}: {json.dumps(points)}," for net, points in units.items()]
    lines[-1] = lines[-1].rstrip(",")
    lines += [" }"]
    return "{\n" + "\n".join(lines) + "\n}\n"


if __name__ == "__main__":
    OUT.write_text(text())
