"""The Pelgrom prediction against signoff's 40-sample mismatch figures of the unit bench."""

import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cirmap import sim, tech
from cirmap.blocks.dac.unit import LSB_CELL
from cirmap.devices import DeviceError
from cirmap.sizing import pelgrom

ROW = "unit_mismatch"
STATISTIC = "sigma/mean"
SAMPLES = 40
TOLERANCE = 0.25

# The bench's reference copy sets VBP from its own cell, so the ratio carries the mismatch of
# two cells. The cascodes reach it only through the LSB cell's gds, about 2e-5 of the ratio.
CELLS_IN_RATIO = 2


class MonteCarloError(Exception):
    pass


def read_figures(report):
    """The row's figure at each corner, from a signoff run's report.json and its values.csv.

    report.json holds one figure a row, so the corners are read from spec/values.csv, which
    the same run writes, and the two must agree.
    """
    report = Path(report)
    try:
        data = json.loads(report.read_text())
    except OSError as error:
        raise MonteCarloError(f"cannot read signoff's report {report}: {error}") from None
    except ValueError as error:
        raise MonteCarloError(f"signoff's report {report} is garbled: {error}") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise MonteCarloError(f"signoff's report {report} is garbled: it has no figures")
    if f"spec.{ROW}" not in figures:
        raise MonteCarloError(f"signoff's report {report} has no figure of the row {ROW}")
    headline = figures[f"spec.{ROW}"]
    if isinstance(headline, bool) or not isinstance(headline, (int, float)):
        raise MonteCarloError(f"signoff's report {report} is garbled: the figure of {ROW} is "
                              f"{headline!r}")
    headline = _number(headline, f"the figure of {ROW} in {report}")

    table = report.parent / "spec" / "values.csv"
    try:
        with table.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MonteCarloError(f"cannot read signoff's figures {table}: {error}") from None
    except csv.Error as error:
        raise MonteCarloError(f"signoff's figures {table} are garbled: {error}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise MonteCarloError(f"signoff's figures {table} are garbled: "
                              f"no row, where and value columns")

    values = {}
    for row in rows:
        if row["row"] != ROW:
            continue
        where = re.fullmatch(r"(\w+), (\S+) of (\d+) samples", row["where"] or "")
        if not where:
            raise MonteCarloError(f"{table}: {ROW} is not given per corner and statistic: "
                                  f"{row['where']!r}")
        corner, statistic, samples = where.group(1), where.group(2), int(where.group(3))
        if (statistic, samples) != (STATISTIC, SAMPLES):
            raise MonteCarloError(f"{table}: {ROW} at {corner} is the {statistic} of {samples} "
                                  f"samples, not the {STATISTIC} of {SAMPLES}")
        if corner in values:
            raise MonteCarloError(f"{table} gives {ROW} at {corner} twice")
        values[corner] = _number(row["value"], f"{ROW} at {corner} in {table}")
    if not values:
        raise MonteCarloError(f"signoff's figures {table} have no row {ROW}")
    if not any(math.isclose(headline, value, rel_tol=1e-9) for value in values.values()):
        raise MonteCarloError(f"{report} gives {ROW} as {headline:g}, which is none of the "
                              f"corners' figures in {table}; the two are not from one run")
    return values


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if isinstance(text, bool) or not math.isfinite(value) or value <= 0:
        raise MonteCarloError(f"{what} is not a positive number: {text!r}")
    return value


@dataclass(frozen=True)
class Prediction:
    corner: str
    gm_id: float
    cell_sigma: float

    @property
    def ratio_sigma(self):
        return math.sqrt(CELLS_IN_RATIO) * self.cell_sigma


def predict(corners, folder):
    """The Pelgrom sigma of the unit bench's ratio at each corner, from the operating point."""
    terms = pelgrom.mismatch()
    predictions = {}
    for corner in corners:
        point = pelgrom.operating_point(corner, Path(folder) / corner)
        predictions[corner] = Prediction(corner, point.gm_id,
                                         pelgrom.cell_sigma(*LSB_CELL, point.gm_id, terms))
    return predictions


@dataclass(frozen=True)
class Comparison:
    corner: str
    predicted: float
    measured: float

    @property
    def deviation(self):
        return self.measured / self.predicted - 1

    @property
    def within(self):
        return abs(self.deviation) <= TOLERANCE


def compare(measured, predicted):
    """One comparison for each predicted corner, in the order of predicted (ratio sigmas)."""
    missing = [corner for corner in predicted if corner not in measured]
    if missing:
        raise MonteCarloError(f"signoff gives no figure of {ROW} at {', '.join(missing)}")
    unknown = [corner for corner in measured if corner not in predicted]
    if unknown:
        raise MonteCarloError(f"signoff gives {ROW} at {', '.join(unknown)}, which is no "
                              f"corner of the locked table")
    return [Comparison(corner, predicted[corner], measured[corner]) for corner in predicted]


def worst(comparisons):
    return max(comparisons, key=lambda comparison: abs(comparison.deviation))


def describe(comparison):
    verdict = "within" if comparison.within else "outside"
    return (f"predicted {comparison.predicted * 100:.3f} %  {SAMPLES} samples "
            f"{comparison.measured * 100:.3f} %  {comparison.deviation * 100:+.1f} %  "
            f"{verdict} {TOLERANCE * 100:.0f} %")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cirmap.sizing.montecarlo build/signoff/dac/report.json",
              file=sys.stderr)
        return 2
    try:
        measured = read_figures(argv[0])
        corners = list(sim.corners(pelgrom.LIMITS))
        predictions = predict(corners, pelgrom.ROOT / "build/sizing/montecarlo")
        comparisons = compare(measured, {corner: prediction.ratio_sigma
                                         for corner, prediction in predictions.items()})
    except (MonteCarloError, pelgrom.PelgromError, DeviceError, sim.SimError,
            tech.TechError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    print(f"{ROW}: sigma/mean of unit.iout_ratio against sqrt({CELLS_IN_RATIO}) x the Pelgrom "
          f"sigma(I)/I of the {LSB_CELL[0]:g} um by {LSB_CELL[1]:g} um cell")
    for comparison in comparisons:
        prediction = predictions[comparison.corner]
        print(f"{comparison.corner:<4} gm/Id {prediction.gm_id:.2f} /V  cell "
              f"{prediction.cell_sigma * 100:.3f} %  {describe(comparison)}")
    last = worst(comparisons)
    print(f"worst corner {last.corner}: {last.deviation * 100:+.1f} %")
    return 0 if all(comparison.within for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
