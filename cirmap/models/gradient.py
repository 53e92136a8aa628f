"""INL and DNL of the DAC array under threshold gradients, over its LSB cells' positions."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from cirmap import sim, tech
from cirmap.devices import DeviceError
from cirmap.models import transfer
from cirmap.place.centroid import PlacementError

ROOT = Path(__file__).resolve().parents[2]
GM_ID_FOLDER = ROOT / "build/centroid/gm_id_tt"
ANGLES = tuple(range(0, 181, 15))

# points closer than this (um) in y share a row, and in x and y are one site
TOLERANCE = 1e-3

# the threshold step that moves a cell's current by this share is the default gradient
DEFAULT_SHARE = 0.01


class GradientError(Exception):
    pass


@dataclass(frozen=True)
class Positions:
    """Centres (x, y) in um of every unit's LSB cells, by unit number, and of the spares."""

    units: tuple
    spares: tuple

    @property
    def sites(self):
        return tuple(point for cells in self.units for point in cells) + self.spares


@dataclass(frozen=True)
class Figures:
    """Largest |INL| and |DNL| over the codes, in LSB."""

    inl: float
    dnl: float


@dataclass(frozen=True)
class Sweep:
    linear: tuple
    bowl: Figures
    worst_angle: int
    worst: Figures


# positions

# The array module reads the kit as it loads, so it is imported only when needed. A missing kit
# then ends the command line with its message.
def dac_units():
    """Cells of every unit and the number of spares, from the DAC generator."""
    from cirmap.blocks.dac import array
    from cirmap.blocks.dac.segmentation import UNIT_CELLS

    return UNIT_CELLS, array.CORE[0] * array.CORE[1] - sum(UNIT_CELLS)


def _point(value, where):
    if (not isinstance(value, (list, tuple)) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                       and math.isfinite(v) for v in value)):
        raise GradientError(f"{where}: {value!r} is not a point [x, y] in um")
    return (float(value[0]), float(value[1]))


def load_positions(path):
    """The LSB cell positions that the centroid check writes, checked against the DAC's units."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise GradientError(f"cannot read positions {path}: {error.strerror or error}") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise GradientError(f"positions {path} are not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("units"), dict):
        raise GradientError(f"positions {path} have no table of units")

    unit_cells, spare_count = dac_units()
    names = [f"S{unit}" for unit in range(len(unit_cells))]
    table = data["units"]
    missing = [name for name in names if name not in table]
    if missing:
        raise GradientError(f"positions {path} have no unit {', '.join(missing)}")
    extra = sorted(set(table) - set(names))
    if extra:
        raise GradientError(f"positions {path} have units {', '.join(extra)}, which the DAC "
                            f"does not have")

    units = []
    for name, count in zip(names, unit_cells):
        cells = table[name]
        if not isinstance(cells, list):
            raise GradientError(f"positions {path}: unit {name} is not a list of points")
        if len(cells) != count:
            raise GradientError(f"positions {path}: unit {name} has {len(cells)} cells, "
                                f"not {count}")
        units.append(tuple(_point(point, f"positions {path}, unit {name}") for point in cells))

    spares = data.get("spares")
    if not isinstance(spares, list) or len(spares) != spare_count:
        raise GradientError(f"positions {path} must list {spare_count} spare cell(s), "
                            f"not {spares!r}")
    positions = Positions(tuple(units),
                          tuple(_point(point, f"positions {path}, spares") for point in spares))

    seen = {}
    for point in positions.sites:
        key = (round(point[0] / TOLERANCE), round(point[1] / TOLERANCE))
        if key in seen:
            raise GradientError(f"positions {path} put two cells at {point}")
        seen[key] = point
    return positions


def rows(sites):
    """Sites grouped into rows, bottom row first, each from left to right."""
    grouped = []
    for point in sorted(sites, key=lambda p: (p[1], p[0])):
        if grouped and point[1] - grouped[-1][0][1] <= TOLERANCE:
            grouped[-1].append(point)
        else:
            grouped.append([point])
    return [sorted(row) for row in grouped]


def row_by_row(positions):
    """The same sites dealt out row by row: unit 0 first, then 1 to 33, the spare last."""
    dealt = [point for row in rows(positions.sites) for point in row]
    units, start = [], 0
    for count in dac_units()[0]:
        units.append(tuple(dealt[start:start + count]))
        start += count
    return Positions(tuple(units), tuple(dealt[start:]))


# gradients, as a threshold shift in mV at (x, y)

def linear(positions, angle, edge_mv):
    """Rises by edge_mv from the first core site to the last along angle (degrees, 0 is +x)."""
    ux, uy = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    along = [x * ux + y * uy for x, y in positions.sites]
    low, high = min(along), max(along)
    if high - low <= 0:
        raise GradientError(f"the core sites have no extent at {angle} degrees")
    middle, span = (low + high) / 2, high - low
    return lambda x, y: edge_mv * (x * ux + y * uy - middle) / span


def bowl(positions, bowl_mv):
    """Zero at the centre of the core's bounding box, bowl_mv at the farthest core site."""
    sites = positions.sites
    cx = (min(x for x, _ in sites) + max(x for x, _ in sites)) / 2
    cy = (min(y for _, y in sites) + max(y for _, y in sites)) / 2
    reach = max((x - cx) ** 2 + (y - cy) ** 2 for x, y in sites)
    if reach <= 0:
        raise GradientError("the core sites have no extent")
    return lambda x, y: bowl_mv * ((x - cx) ** 2 + (y - cy) ** 2) / reach


# currents and figures

def unit_currents(positions, field, gm_id):
    """Each unit's current in nominal LSB cells, to first order in the threshold shift.

    A higher threshold on the PMOS cell gives less current.
    """
    currents = []
    for cells in positions.units:
        shares = [1 - gm_id * field(x, y) * 1e-3 for x, y in cells]
        for (x, y), share in zip(cells, shares):
            if share <= 0:
                raise GradientError(f"a threshold shift of {field(x, y):.4g} mV turns off the "
                                    f"cell at ({x:g}, {y:g}) at gm/Id {gm_id:g} /V")
        currents.append(sum(shares))
    return currents


def figures(currents, order):
    try:
        curve = transfer.transfer(currents, order)
    except transfer.LinearityError as error:
        raise GradientError(str(error)) from None
    return Figures(max(map(abs, transfer.inl(curve))), max(map(abs, transfer.dnl(curve))))


def worst_linear(results):
    """The (angle, Figures) of largest INL, then of largest DNL, then of the smaller angle."""
    results = list(results)
    if not results:
        raise GradientError("no angles to choose the worst from")
    return max(results, key=lambda item: (item[1].inl, item[1].dnl, -item[0]))


def _number(value, name, positive=False):
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            or (positive and value <= 0)):
        kind = "a positive number" if positive else "a finite number"
        raise GradientError(f"{name} must be {kind}, not {value!r}")
    return float(value)


def sweep(positions, order, gm_id, edge_mv, bowl_mv):
    """Figures at every angle of ANGLES and in the bowl, and the worst angle."""
    gm_id = _number(gm_id, "gm/Id", positive=True)
    edge_mv = _number(edge_mv, "the linear gradient")
    bowl_mv = _number(bowl_mv, "the bowl gradient")
    order = tuple(order)

    results = tuple((angle, figures(unit_currents(positions, linear(positions, angle, edge_mv),
                                                  gm_id), order))
                    for angle in ANGLES)
    centre = figures(unit_currents(positions, bowl(positions, bowl_mv), gm_id), order)
    angle, worst = worst_linear(results)
    return Sweep(results, centre, angle, worst)


# command line

def gm_id_tt(folder):
    from cirmap.sizing import pelgrom

    try:
        return pelgrom.operating_point("tt", folder).gm_id
    except pelgrom.PelgromError as error:
        raise GradientError(str(error)) from None


def table(placed, reference, gm_id, edge_mv, bowl_mv):
    lines = [f"gm/Id {gm_id:.3f} /V, linear gradient {edge_mv:.4g} mV edge to edge, "
             f"bowl {bowl_mv:.4g} mV at the farthest cell",
             f"{'':<14}{'common centroid':<30}{'row by row'}",
             f"{'gradient':<14}{'INL LSB':<16}{'DNL LSB':<14}{'INL LSB':<16}{'DNL LSB'}"]
    row = "{:<14}{:<16}{:<14}{:<16}{}"
    for (angle, centroid), (_, rowwise) in zip(placed.linear, reference.linear):
        lines.append(row.format(f"{angle} deg", f"{centroid.inl:.5f}", f"{centroid.dnl:.5f}",
                                f"{rowwise.inl:.5f}", f"{rowwise.dnl:.5f}"))
    lines.append(row.format("bowl", f"{placed.bowl.inl:.5f}", f"{placed.bowl.dnl:.5f}",
                            f"{reference.bowl.inl:.5f}", f"{reference.bowl.dnl:.5f}"))
    lines.append(row.format("worst linear", f"{placed.worst.inl:.5f} at {placed.worst_angle}",
                            f"{placed.worst.dnl:.5f}",
                            f"{reference.worst.inl:.5f} at {reference.worst_angle}",
                            f"{reference.worst.dnl:.5f}"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cirmap.models.gradient",
        description="INL and DNL of the placed DAC array and of a row-by-row array under "
                    "linear and bowl threshold gradients.")
    parser.add_argument("positions", help="LSB cell positions in JSON, as the centroid check "
                                          "writes them")
    parser.add_argument("--gm-id", type=float,
                        help="gm/Id of the LSB cell in 1/V (default: its tt operating point)")
    parser.add_argument("--edge-mv", type=float,
                        help="linear gradient from the first site to the last in mV "
                             "(default: the step that moves a cell's current by 1 %%)")
    parser.add_argument("--bowl-mv", type=float,
                        help="bowl gradient at the farthest site in mV (default as --edge-mv)")
    parser.add_argument("--folder", default=str(GM_ID_FOLDER),
                        help="ngspice run folder for the operating point")
    arguments = parser.parse_args(argv)

    try:
        positions = load_positions(arguments.positions)
        gm_id = arguments.gm_id
        if gm_id is None:
            gm_id = gm_id_tt(arguments.folder)
        gm_id = _number(gm_id, "gm/Id", positive=True)
        step = DEFAULT_SHARE / gm_id * 1e3
        edge_mv = step if arguments.edge_mv is None else arguments.edge_mv
        bowl_mv = step if arguments.bowl_mv is None else arguments.bowl_mv

        from cirmap.blocks.dac import array

        placed = sweep(positions, array.switching_order(), gm_id, edge_mv, bowl_mv)
        reference = sweep(row_by_row(positions), range(transfer.THERMOMETER_UNITS), gm_id,
                          edge_mv, bowl_mv)
        text = table(placed, reference, gm_id, edge_mv, bowl_mv)
    except (GradientError, PlacementError, DeviceError, sim.SimError, tech.TechError,
            OSError) as error:
        # ngspice's failure carries its log, which stays in the run folder
        first = (str(error).splitlines() or [type(error).__name__])[0]
        print(f"gradient: {first}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
