"""Pelgrom sizing of the DAC's LSB cell and the linearity that its mismatch leaves."""

import argparse
import math
import os
import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cirmap import sim, tech
from cirmap.blocks.dac.segmentation import (
    BINARY_CELLS, CELLS_PER_UNIT as THERMOMETER_CELLS, FULL_CODE, THERMOMETER_UNITS, UNIT_CELLS)
from cirmap.blocks.dac.unit import LSB_CELL
from cirmap.devices import DeviceError, Mos

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/dac.limits.toml"
KIND = "pmosHV"
PREFIX = "sg13g2_hv_pmos"
ILSB = 20e-6 / 255

UNITS = UNIT_CELLS
DNL_LIMIT = 0.5
INL_LIMIT = 1.0


class PelgromError(Exception):
    pass


# kit mismatch parameters

@dataclass(frozen=True)
class Mismatch:
    """Mismatch terms of one device kind, with lengths in um."""

    avt: float
    abeta: float
    dw: float
    dl: float


# our name, the kit's parameter and its scale to um (the kit gives dW and dL in m)
TERMS = (
    ("avt", "delvto", 1.0),
    ("abeta", "factuo", 1.0),
    ("dw", "dw", 1e6),
    ("dl", "dl", 1e6),
)


def mismatch_library():
    return Path(os.environ.get(
        "CIRMAP_MISMATCH_LIBRARY",
        tech.kit_root() / "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"))


def mismatch(path=None, prefix=PREFIX):
    """The kit's mismatch terms, read by name from its model library."""
    path = Path(path) if path else mismatch_library()
    try:
        text = path.read_text()
    except OSError as error:
        raise PelgromError(f"cannot read the kit's mismatch parameters {path}: {error}") from None

    values = {}
    for term, suffix, scale in TERMS:
        name = f"{prefix}_{suffix}_mm"
        found = re.findall(rf"^\s*\.param\s+{name}\s*=(.*)$", text, re.M | re.I)
        if not found:
            raise PelgromError(f"{path} has no parameter {name}")
        if len(found) > 1:
            raise PelgromError(f"{path} sets parameter {name} {len(found)} times")
        written = found[0].strip()
        try:
            value = float(written)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise PelgromError(f"parameter {name} in {path} is not a positive number: {written!r}")
        values[term] = value * scale
    return Mismatch(**values)


# operating point

# The cell is diode-connected like the unit bench's reference copy. At 0.6 um its Vsd of
# 0.91 to 0.94 V is within 0.01 V of the mirrored cells' in the 8-cell unit.
DECK = """* LSB cell operating point for the Pelgrom budget
{header}
Vdd VDD 0 {{vdd}}
XM1 G G VDD VDD {model} w={w:g}u l={l:g}u ng=1
Iref G 0 {ilsb!r}
.control
set numdgt=8
op
let gm_id = @n.xm1.nsg13_hv_pmos[gm] / {ilsb!r}
let vsg_v = v(vdd) - v(g)
print gm_id vsg_v
.endc
.end
"""


@dataclass(frozen=True)
class OperatingPoint:
    corner: str
    w: float
    l: float
    gm_id: float
    vsg: float


def operating_point(corner, folder, size=LSB_CELL, limits=LIMITS):
    """gm/Id (1/V) and VSG of one cell carrying one LSB at a corner of the locked table."""
    device = Mos(KIND, *size)
    corners = sim.corners(limits)
    if corner not in corners:
        raise PelgromError(f"{limits} has no corner {corner}")
    deck = DECK.format(header=sim.corner_header(corners[corner]), model=device.spice_name,
                       w=device.w, l=device.l, ilsb=ILSB)
    figures = sim.run(deck, folder)
    gm_id = sim.figure(figures, "gm_id")
    if not 0 < gm_id < 50:
        raise PelgromError(f"gm/Id of {gm_id:g} /V at {corner} is no operating point of a MOS")
    return OperatingPoint(corner, device.w, device.l, gm_id, sim.figure(figures, "vsg_v"))


# one cell

def cell_sigma(w, l, gm_id, terms=None):
    """sigma(I)/I of one cell of W by L um at gm/Id in 1/V."""
    device = Mos(KIND, w, l)
    return _sigma(device.w, device.l, gm_id, terms or mismatch())


def _sigma(w, l, gm_id, terms):
    area = w * l
    return math.sqrt(((gm_id * terms.avt) ** 2 + terms.abeta ** 2) / area
                     + (terms.dw / w) ** 2 + (terms.dl / l) ** 2)


@dataclass(frozen=True)
class Sizing:
    w: float
    l: float
    sigma: float

    @property
    def area(self):
        return self.w * self.l


def size_cell(target, gm_id, max_width=None, terms=None):
    """The cell of least area whose sigma(I)/I is at most target, at gm/Id in 1/V.

    W runs from twice the kit's minimum, so that a halved cell can still be drawn, up to
    max_width, which stands for the width that the array tile leaves for the device and
    defaults to the kit's maximum. L runs over the kit's range. The largest legal cell is
    therefore max_width by the kit's longest L.

    gm_id is a number in 1/V or a function of W and L. A number holds only near the cell it
    was taken from, because gm/Id rises with W/L (from 7.6 /V at 0.6 um by 10 um to 22 /V at
    2.9 um by 2.7 um, both at ff), so size_at_corners passes a curve and checks the answer.
    """
    terms = terms or mismatch()
    if not callable(gm_id):
        gm_id = _constant(gm_id)
    grid = tech.rule("grid")
    narrowest = 2 * tech.device_length(f"{KIND}_minW")
    widest = tech.device_length(f"{KIND}_maxW") if max_width is None else max_width
    shortest = tech.device_length(f"{KIND}_minL")
    longest = tech.device_length(f"{KIND}_maxL")
    Mos(KIND, widest, longest)
    if widest < narrowest:
        raise PelgromError(f"a width limit of {widest:g} um is under twice the kit minimum, "
                           f"{narrowest:g} um")

    reach = _sigma(widest, longest, gm_id(widest, longest), terms)
    if target < reach:
        raise PelgromError(
            f"sigma(I)/I = {target:.4%} is past the largest legal cell: {widest:g} um by "
            f"{longest:g} um reaches {reach:.4%} at gm/Id = {gm_id(widest, longest):g} /V")

    # sigma falls with W and with L, so each L needs only a search for its narrowest W
    first_w, last_w = _steps(narrowest, grid, up=True), _steps(widest, grid, up=False)
    best = None
    for step_l in range(_steps(shortest, grid, up=True), _steps(longest, grid, up=False) + 1):
        l = step_l * grid
        if _sigma_at(last_w * grid, l, gm_id, terms) > target:
            continue
        low, high = first_w, last_w
        while low < high:
            middle = (low + high) // 2
            if _sigma_at(middle * grid, l, gm_id, terms) <= target:
                high = middle
            else:
                low = middle + 1
        key = (low * step_l, _sigma_at(low * grid, l, gm_id, terms))
        if best is None or key < best[0]:
            best = (key, low, step_l)

    w, l = round(best[1] * grid, 6), round(best[2] * grid, 6)
    return Sizing(w, l, cell_sigma(w, l, gm_id(w, l), terms))


def _constant(value):
    return lambda w, l: value


def _sigma_at(w, l, gm_id, terms):
    return _sigma(w, l, gm_id(w, l), terms)


def _steps(value, grid, up):
    count = value / grid
    return math.ceil(count - 1e-6) if up else math.floor(count + 1e-6)


# gm/Id against W/L

CURVE_AREA = 6.0
CURVE_POINTS = 13


@dataclass(frozen=True)
class GmIdCurve:
    """gm/Id at one LSB against W/L, interpolated in log(W/L).

    At one current gm/Id follows W/L to within about 5 % (seen at ff from 0.3 to 5.7 um wide).
    """

    corner: str
    points: tuple

    def __call__(self, w, l):
        ratio = math.log(w / l)
        nodes = [(math.log(r), gm_id) for r, gm_id in self.points]
        if not nodes[0][0] - 1e-6 <= ratio <= nodes[-1][0] + 1e-6:
            raise PelgromError(f"W/L = {w / l:g} is outside the gm/Id curve at {self.corner}")
        for (r0, g0), (r1, g1) in zip(nodes, nodes[1:]):
            if ratio <= r1:
                return g0 + (g1 - g0) * max(ratio - r0, 0.0) / (r1 - r0)
        return nodes[-1][1]


def _curve_sizes():
    """Cells of about 6 um2 from the narrowest to the widest W/L that size_cell can pick."""
    narrowest = 2 * tech.device_length(f"{KIND}_minW")
    widest = tech.device_length(f"{KIND}_maxW")
    shortest = tech.device_length(f"{KIND}_minL")
    longest = tech.device_length(f"{KIND}_maxL")
    low, high = math.log(narrowest / longest), math.log(widest / shortest)
    sizes = []
    for index in range(CURVE_POINTS):
        ratio = math.exp(low + (high - low) * index / (CURVE_POINTS - 1))
        w = min(max(math.sqrt(ratio * CURVE_AREA), narrowest), widest)
        l = min(max(w / ratio, shortest), longest)
        sizes.append((tech.snap(w), tech.snap(l)))
    return sizes


def gm_id_curve(corner, folder, limits=LIMITS):
    """gm/Id against W/L at a corner, from one run of diode-connected cells at one LSB each."""
    corners = sim.corners(limits)
    if corner not in corners:
        raise PelgromError(f"{limits} has no corner {corner}")
    devices = [Mos(KIND, w, l) for w, l in _curve_sizes()]
    lines = ["* gm/Id against W/L at one LSB", sim.corner_header(corners[corner]),
             "Vdd VDD 0 {vdd}"]
    for index, device in enumerate(devices):
        lines += [f"XM{index} G{index} G{index} VDD VDD {device.spice_name} "
                  f"w={device.w:g}u l={device.l:g}u ng=1",
                  f"I{index} G{index} 0 {ILSB!r}"]
    lines += [".control", "set numdgt=8", "op"]
    for index in range(len(devices)):
        lines += [f"let gm_id_{index} = @n.xm{index}.nsg13_hv_pmos[gm] / {ILSB!r}",
                  f"print gm_id_{index}"]
    lines += [".endc", ".end", ""]
    figures = sim.run("\n".join(lines), folder)

    points = []
    for index, device in enumerate(devices):
        gm_id = sim.figure(figures, f"gm_id_{index}")
        if not 0 < gm_id < 50:
            raise PelgromError(f"gm/Id of {gm_id:g} /V at {corner} is no operating point of a MOS")
        points.append((device.w / device.l, gm_id))
    return GmIdCurve(corner, tuple(sorted(points)))


def size_at_corners(target, folder, max_width=None, limits=LIMITS, attempts=4):
    """The cell of least area that meets target at every corner, checked at its operating points.

    The worst of the corners' gm/Id curves sizes the cell. Where the cell's own operating
    points miss the target, the goal is tightened by the shortfall and the cell is sized again.
    """
    folder = Path(folder)
    terms = mismatch()
    curves = [gm_id_curve(corner, folder / f"{corner}_curve", limits)
              for corner in sim.corners(limits)]

    def worst(w, l):
        return max(curve(w, l) for curve in curves)

    goal = target
    for attempt in range(attempts):
        sizing = size_cell(goal, worst, max_width, terms)
        sigma = max(
            cell_sigma(sizing.w, sizing.l, operating_point(
                curve.corner, folder / f"{curve.corner}_check{attempt}", (sizing.w, sizing.l),
                limits).gm_id, terms)
            for curve in curves)
        if sigma <= target:
            return Sizing(sizing.w, sizing.l, sigma)
        goal *= target / sigma
    raise PelgromError(f"no cell met sigma(I)/I = {target:.4%} at its own operating points "
                       f"after {attempts} attempts")


# linearity of the 5 + 3 segmentation

def _switched(code):
    """1 for each unit that is on at a code, the thermometer units first, then the binary units."""
    thermometer, low = divmod(code, THERMOMETER_CELLS)
    return ([1 if index < thermometer else 0 for index in range(THERMOMETER_UNITS)]
            + [1 if low & weight else 0 for weight in BINARY_CELLS])


def _unit_sigmas(thermometer_sigma, binary_sigma):
    """sigma of each unit's current in LSB, from the sigma(I)/I of its cells."""
    return [math.sqrt(cells) * (thermometer_sigma if index < THERMOMETER_UNITS else binary_sigma)
            for index, cells in enumerate(UNITS)]


@dataclass(frozen=True)
class Linearity:
    inl_sigma: float
    inl_code: int
    dnl_sigma: float
    dnl_code: int


def linearity_sigma(thermometer_sigma, binary_sigma=None):
    """Largest sigma of INL and of DNL over the codes, in LSB, to first order in the mismatch.

    Both sigmas are sigma(I)/I of one LSB cell, in the thermometer units and in the binary units.
    """
    if binary_sigma is None:
        binary_sigma = thermometer_sigma
    variances = [sigma ** 2 for sigma in _unit_sigmas(thermometer_sigma, binary_sigma)]

    # With unit errors e_j in LSB and the line through codes 0 and 255,
    # INL(c) = sum (on_j(c) - c/255) e_j and DNL(c) = sum (on_j(c) - on_j(c-1) - 1/255) e_j.
    inl, dnl = (0.0, 0), (0.0, 0)
    previous = _switched(0)
    for code in range(1, FULL_CODE + 1):
        now = _switched(code)
        inl_variance = sum((on - code / FULL_CODE) ** 2 * v for on, v in zip(now, variances))
        dnl_variance = sum((on - was - 1 / FULL_CODE) ** 2 * v
                           for on, was, v in zip(now, previous, variances))
        inl = max(inl, (math.sqrt(inl_variance), code))
        dnl = max(dnl, (math.sqrt(dnl_variance), code))
        previous = now
    return Linearity(inl[0], inl[1], dnl[0], dnl[1])


# linearity yield

# Siegmund's correction, -zeta(1/2) / sqrt(2 pi): a Gaussian walk seen only at its steps
# crosses a barrier like a continuous one whose barrier is this many step sigmas further out.
SIEGMUND = 0.5826


def _positive(*sigmas):
    if not all(isinstance(s, (int, float)) and math.isfinite(s) and s > 0 for s in sigmas):
        raise PelgromError(f"cell sigmas must be positive numbers, not {sigmas}")


def _phi(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def _inside(sigma, limit=DNL_LIMIT):
    return 1 - 2 * _phi(-limit / sigma)


def _normal_points(count, span):
    """Nodes and weights of a standard normal on an even grid over +-span."""
    step = 2 * span / (count - 1)
    nodes = [-span + index * step for index in range(count)]
    weights = [math.exp(-x * x / 2) for x in nodes]
    total = sum(weights)
    return [(x, w / total) for x, w in zip(nodes, weights)]


def _bridge_inside(lower, upper, end, variance, images=6):
    """Chance that a Brownian bridge from 0 to end over variance stays within (lower, upper)."""
    if not lower < 0 < upper or not lower < end < upper:
        return 0.0
    width = upper - lower
    total = 0.0
    for k in range(-images, images + 1):
        total += math.exp(-2 * k * width * (end + k * width) / variance)
        total -= math.exp(-((2 * upper - end + 2 * k * width) ** 2 - end ** 2) / (2 * variance))
    return min(1.0, max(0.0, total))


def yield_estimate(thermometer_sigma, binary_sigma, points=15):
    """Expected share of DACs with |DNL| <= 0.5 LSB and |INL| <= 1 LSB at every code.

    Both sigmas are sigma(I)/I of one LSB cell, in the thermometer units and in the binary
    units. The estimate errs low by up to about 0.02 where the thermometer cells dominate.
    """
    _positive(thermometer_sigma, binary_sigma)
    step = math.sqrt(THERMOMETER_CELLS) * thermometer_sigma
    span = THERMOMETER_UNITS * step ** 2
    shift = SIEGMUND * step
    binary = [math.sqrt(cells) * binary_sigma for cells in BINARY_CELLS]
    top = THERMOMETER_UNITS * THERMOMETER_CELLS
    # INL(248) = (7/255) x (sum of thermometer errors) - (248/255) x (sum of binary errors)
    tail = (FULL_CODE - top) / FULL_CODE * math.sqrt(span)

    # Given the binary errors, the INL at codes 8m is a bridge from 0 to INL(248), and every
    # other code adds an offset of the binary units that is the same in each segment, so the
    # band narrows by the largest offsets. The carry DNLs are then independent apart from
    # their common binary part. INL against carry DNL, and the binary DNL steps, are taken
    # as independent.
    grid = _normal_points(points, 5.0)
    ends = _normal_points(7, 4.0)
    total = 0.0
    for x4, w4 in grid:
        for x2, w2 in grid:
            for x1, w1 in grid:
                b4, b2, b1 = x4 * binary[0], x2 * binary[1], x1 * binary[2]
                carried = b4 + b2 + b1
                offsets = [b4 * (low >> 2 & 1) + b2 * (low >> 1 & 1) + b1 * (low & 1)
                           - low * carried / FULL_CODE for low in range(THERMOMETER_CELLS)]
                upper = INL_LIMIT - max(offsets) + shift
                lower = -INL_LIMIT - min(offsets) - shift
                band = sum(weight * _bridge_inside(
                    lower, upper, x * tail - top / FULL_CODE * carried, span)
                    for x, weight in ends)

                centre = carried * (FULL_CODE + 1) / FULL_CODE
                carry = (_phi((centre + DNL_LIMIT) / step)
                         - _phi((centre - DNL_LIMIT) / step)) ** THERMOMETER_UNITS
                total += w4 * w2 * w1 * band * carry

    # the binary steps 0 to 1, 1 to 2 and 3 to 4 hold e1, e2 - e1 and e4 - e2 - e1
    steps = (_inside(binary_sigma) * _inside(math.sqrt(3) * binary_sigma)
             * _inside(math.sqrt(7) * binary_sigma))
    return total * steps


def yield_montecarlo(thermometer_sigma, binary_sigma, samples=4000, seed=1):
    """Share of synthetic DACs that meet DNL and INL at every code.

    Each unit's current is drawn as one Gaussian with the summed variance of its cells,
    which has the same distribution as drawing every cell.
    """
    _positive(thermometer_sigma, binary_sigma)
    generator = random.Random(seed)
    sigmas = _unit_sigmas(thermometer_sigma, binary_sigma)
    passed = 0
    for _ in range(samples):
        currents = [cells + generator.gauss(0.0, sigma) for cells, sigma in zip(UNITS, sigmas)]
        passed += _linear(currents)
    return passed / samples


def _linear(currents):
    thermometer = [0.0]
    for current in currents[:THERMOMETER_UNITS]:
        thermometer.append(thermometer[-1] + current)
    b4, b2, b1 = currents[THERMOMETER_UNITS:]
    binary = [b4 * (low >> 2 & 1) + b2 * (low >> 1 & 1) + b1 * (low & 1)
              for low in range(THERMOMETER_CELLS)]
    lsb = (thermometer[-1] + binary[-1]) / FULL_CODE

    code, previous = 0, 0.0
    for base in thermometer:
        for offset in binary:
            level = (base + offset) / lsb
            if abs(level - code) > INL_LIMIT:
                return False
            if code and abs(level - previous - 1) > DNL_LIMIT:
                return False
            code, previous = code + 1, level
    return True


# table

def table():
    terms = mismatch()
    w, l = LSB_CELL
    print(f"LSB cell sg13_hv_pmos {w:g} um by {l:g} um, diode-connected at one LSB "
          f"({ILSB * 1e9:.1f} nA)")
    print(f"kit mismatch: Avt {terms.avt * 1e3:g} mV um, Abeta {terms.abeta * 100:g} % um, "
          f"dW {terms.dw * 1e3:g} nm, dL {terms.dl * 1e3:g} nm")
    print()
    row = "{:<6} {:>9} {:>7} {:>6} {:>10} {:>10} {:>10} {:>7} {:>8}"
    print(row.format("corner", "gm/Id", "W", "L", "sigma(I)/I", "INL sigma", "DNL sigma",
                     "yield", "MC yield"))
    for corner in sim.corners(LIMITS):
        point = operating_point(corner, ROOT / "build/sizing/pelgrom" / corner)
        sigma = cell_sigma(w, l, point.gm_id, terms)
        linearity = linearity_sigma(sigma)
        print(row.format(corner, f"{point.gm_id:.2f} /V", f"{w:g} um", f"{l:g} um",
                         f"{sigma * 100:.3f} %", f"{linearity.inl_sigma:.3f} LSB",
                         f"{linearity.dnl_sigma:.3f} LSB", f"{yield_estimate(sigma, sigma):.4f}",
                         f"{yield_montecarlo(sigma, sigma):.4f}"))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cirmap.sizing.pelgrom",
        description="Pelgrom budget of the DAC's LSB cell at each corner of the locked table.")
    parser.add_argument("--target", type=float,
                        help="size the cell of least area for this sigma(I)/I (0.0125 for 1.25 %%)")
    parser.add_argument("--max-width", type=float, help="widest W in um that the tile allows")
    arguments = parser.parse_args(argv)
    try:
        if arguments.target is None:
            table()
        else:
            sizing = size_at_corners(arguments.target, ROOT / "build/sizing/size",
                                     arguments.max_width)
            print(f"least area for sigma(I)/I <= {arguments.target:.3%} at every corner: "
                  f"W {sizing.w:g} um, L {sizing.l:g} um ({sizing.area:.2f} um2), "
                  f"worst sigma(I)/I {sizing.sigma:.3%}")
    except (PelgromError, DeviceError, sim.SimError, tech.TechError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
