"""Common-centroid placement of the DAC's LSB cells and the thermometer switching order."""

import itertools
import math
import random
from dataclasses import dataclass, replace


# fixed-seed deals that the balance search starts from, besides the serpentine one
SHUFFLES = 8

# moments in these parts of their mean, as whole numbers
QUANTUM = 10 ** 9


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Placement:
    """Sites (column, row) of every unit's cells and of the spares, column 0 at the left and
    row 0 at the bottom, and the thermometer units in switching order."""

    columns: int
    rows: int
    pitch: tuple
    sites: tuple
    spares: tuple
    order: tuple

    def unit_at(self, column, row):
        for unit, cells in enumerate(self.sites):
            if (column, row) in cells:
                return unit
        if (column, row) in self.spares:
            return None
        raise PlacementError(f"site ({column}, {row}) is off the {self.columns} x {self.rows} grid")

    def position(self, column, row):
        return ((column - (self.columns - 1) / 2) * self.pitch[0],
                (row - (self.rows - 1) / 2) * self.pitch[1])

    def centroid(self, unit):
        points = [self.position(*site) for site in self.sites[unit]]
        return (math.fsum(x for x, _ in points) / len(points), math.fsum(y for _, y in points) / len(points))

    def moments(self, unit):
        """Sums of dx^2, dy^2 and dx dy in um^2 over a unit's cells."""
        points = [self.position(*site) for site in self.sites[unit]]
        return (math.fsum(x * x for x, _ in points), math.fsum(y * y for _, y in points),
                math.fsum(x * y for x, y in points))

    @property
    def thermometer(self):
        largest = max(len(cells) for cells in self.sites)
        return tuple(unit for unit, cells in enumerate(self.sites) if len(cells) == largest)


# arguments

def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise PlacementError(f"{name} must be an integer of at least {least}, not {value!r}")
    return value


def _check(unit_sizes, columns, rows, pitch, spares):
    _count(columns, "columns", 1)
    _count(rows, "rows", 1)
    _count(spares, "spares", 0)
    try:
        sizes = tuple(unit_sizes)
    except TypeError:
        raise PlacementError(f"unit sizes must be a sequence of integers, not {unit_sizes!r}") \
            from None
    if not sizes:
        raise PlacementError("there are no units to place")
    for unit, size in enumerate(sizes):
        _count(size, f"the size of unit {unit}", 1)
    if (not isinstance(pitch, (tuple, list)) or len(pitch) != 2
            or not all(isinstance(p, (int, float)) and math.isfinite(p) and p > 0 for p in pitch)):
        raise PlacementError(f"pitch must be two positive numbers in um, not {pitch!r}")

    sites = columns * rows
    if sites % 2:
        raise PlacementError(f"a {columns} x {rows} grid has an odd number of sites, {sites}, "
                             f"so its centre site has no partner")
    cells = sum(sizes) + spares
    if cells != sites:
        missing = sites - cells
        gap = f"{abs(missing)} cell{'s' * (abs(missing) != 1)} {'short' if missing > 0 else 'over'}"
        raise PlacementError(f"{sum(sizes)} unit cells and {spares} spare{'s' * (spares != 1)} "
                             f"fill {cells} sites of the {columns} x {rows} grid of {sites}: {gap}")

    # with the grid filled and even, a single 1-cell unit always leaves an odd spare
    singles = [unit for unit, size in enumerate(sizes) if size % 2]
    if len(singles) > 1 or any(sizes[unit] != 1 or sizes[unit] == max(sizes) for unit in singles):
        odd = ", ".join(f"unit {unit} of {sizes[unit]}" for unit in singles)
        raise PlacementError(f"units are placed in pairs about the centre, and only one binary "
                             f"unit of 1 cell may be odd, sharing its pair with a spare: {odd}")
    return sizes, singles[0] if singles else None


# pairs about the centre

def _pairs(columns, rows, pitch):
    """Point-symmetric pairs of sites, nearest the centre first, with their moments in um^2."""
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mirror = (columns - 1 - column, rows - 1 - row)
            if (row, column) > (mirror[1], mirror[0]):
                continue
            dx = (column - (columns - 1) / 2) * pitch[0]
            dy = (row - (rows - 1) / 2) * pitch[1]
            pairs.append((dx * dx + dy * dy, row, column, ((column, row), mirror),
                          (2 * dx * dx, 2 * dy * dy, 2 * dx * dy)))
    pairs.sort(key=lambda pair: pair[:3])
    return [(sites, moments) for _, _, _, sites, moments in pairs]


def _balance(pairs, groups):
    """Deal pairs into equal groups whose summed moments are as nearly equal as we can make them.

    Each moment is divided by its mean over the pairs, so x^2, y^2 and x y weigh alike whatever
    the pitch. In um^2 the y^2 moments of the long, thin tile would hardly count. A deal is
    improved by exchanging one or two pairs between two groups while the squared spread of the
    sums falls. That search stops in a local minimum which depends on the deal, so it starts
    from a serpentine deal, largest pairs first, and from SHUFFLES fixed-seed shuffles of it,
    and the result of least spread is kept.

    The corner pairs carry an x y moment that no other pairs of the same group can cancel
    without upsetting x^2 and y^2, so x y keeps a spread of about one corner pair.
    """
    # The search runs on whole numbers, so that the pairs' many equal moments tie exactly and
    # no rounding of a sum decides an exchange.
    scale = [math.fsum(m[k] for _, m in pairs) / len(pairs) or 1.0 for k in range(2)]
    scale.append(math.sqrt(scale[0] * scale[1]))
    vectors = [tuple(round(m[k] / scale[k] * QUANTUM) for k in range(3)) for _, m in pairs]
    ranked = sorted(range(len(pairs)), key=lambda p: (-sum(map(abs, vectors[p])), p))

    best = None
    for start in range(SHUFFLES + 1):
        order = list(ranked)
        if start:
            random.Random(start).shuffle(order)
        members = _exchange(_deal(order, groups), vectors)
        spread = _spread(members, vectors)
        if best is None or spread < best[0]:
            best = (spread, members)
    return [[pairs[p][0] for p in group] for group in best[1]]


def _deal(ranked, groups):
    members = [[] for _ in range(groups)]
    for rank, pair in enumerate(ranked):
        lap, step = divmod(rank, groups)
        members[step if lap % 2 == 0 else groups - 1 - step].append(pair)
    return members


def _spread(members, vectors):
    """The squared spread of the groups' sums, times the number of groups squared."""
    sums = [[sum(vectors[p][k] for p in group) for k in range(3)] for group in members]
    totals = [sum(total[k] for total in sums) for k in range(3)]
    return sum((len(sums) * total[k] - totals[k]) ** 2 for total in sums for k in range(3))


def _exchange(members, vectors):
    sums = [[sum(vectors[p][k] for p in group) for k in range(3)] for group in members]
    size = len(members[0])
    choices = {n: list(itertools.combinations(range(size), n)) for n in (1, 2)}

    def options(group):
        return {n: [(choice, tuple(sum(vectors[group[i]][k] for i in choice) for k in range(3)))
                    for choice in chosen]
                for n, chosen in choices.items()}

    table = [options(group) for group in members]
    improved = True
    while improved:
        improved = False
        for a, b in itertools.combinations(range(len(members)), 2):
            best, move = 0, None
            d0, d1, d2 = (sums[a][k] - sums[b][k] for k in range(3))
            for n in choices:
                for first, (o0, o1, o2) in table[a][n]:
                    for second, (i0, i1, i2) in table[b][n]:
                        # change of |A + s|^2 + |B - s|^2, A and B being the two groups' sums
                        s0, s1, s2 = i0 - o0, i1 - o1, i2 - o2
                        change = 2 * (s0 * (d0 + s0) + s1 * (d1 + s1) + s2 * (d2 + s2))
                        if change < best:
                            best, move = change, (first, second, (s0, s1, s2))
            if move:
                first, second, shift = move
                for i, j in zip(first, second):
                    members[a][i], members[b][j] = members[b][j], members[a][i]
                for k, step in enumerate(shift):
                    sums[a][k] += step
                    sums[b][k] -= step
                table[a], table[b] = options(members[a]), options(members[b])
                improved = True
    return members


# switching order

# We choose the order as in "Switching Sequence Optimization for Gradient Error Compensation
# in Thermometer-Decoded DAC Arrays" (Y. Cong and R. L. Geiger, IEEE Transactions on Circuits
# and Systems II). The INL at a thermometer code is the running sum of the switched units'
# deviations from their mean under a quadratic gradient, and the order keeps that sum small.
# Two greedy orders are built and the one of smaller worst INL is kept.

def gradients(placement):
    """Quadratic gradients in x^2, y^2 and x y over the physical positions, in LSB for each cell.

    Each reaches one LSB at R, the distance of the farthest cell from the centre (at x = R,
    y = R and x = y = R), so a gradient along the short side of the array counts for little.
    """
    reach = max(math.hypot(*placement.position(c, r))
                for c in (0, placement.columns - 1) for r in (0, placement.rows - 1)) or 1.0
    return (lambda x, y: (x / reach) ** 2, lambda x, y: (y / reach) ** 2,
            lambda x, y: x * y / reach ** 2)


def deviations(placement):
    """Each thermometer unit's INL step in LSB under each gradient of gradients().

    The steps are taken against the mean of the thermometer units, so INL after k units is
    the running sum of the first k steps and returns to zero at the last. The binary units
    sit near the centre and see less of a quadratic gradient than the average cell, which
    no switching order can change, so they are left out.
    """
    units = placement.thermometer
    cells = len(placement.sites[units[0]])
    steps = {unit: [] for unit in units}
    for field in gradients(placement):
        currents = {unit: math.fsum(1 + field(*placement.position(*site))
                              for site in placement.sites[unit]) for unit in units}
        mean = math.fsum(currents.values()) / len(units)
        for unit in units:
            steps[unit].append((currents[unit] - mean) / mean * cells)
    return steps


def worst_inl(placement, order):
    """Largest |INL| in LSB at the thermometer codes, over the gradients of gradients()."""
    steps = deviations(placement)
    if sorted(order) != sorted(steps):
        raise PlacementError(f"order {tuple(order)} is no permutation of the thermometer units "
                             f"{tuple(sorted(steps))}")
    running = [0.0] * len(next(iter(steps.values())))
    worst = 0.0
    for unit in order:
        running = [total + step for total, step in zip(running, steps[unit])]
        worst = max(worst, max(abs(total) for total in running))
    return worst


def greedy_order(placement, look_ahead=False):
    """At each code, the unit that keeps the largest running INL smallest.

    With look_ahead a unit is judged by the worse of its own code and the best code that can
    follow it, which keeps a large step from being left until the running INL has drifted.
    """
    steps = deviations(placement)
    running = [0.0] * len(next(iter(steps.values())))
    order, left = [], sorted(steps)

    def after(total, unit):
        return [t + s for t, s in zip(total, steps[unit])]

    def worst(total):
        return max(map(abs, total))

    def cost(unit):
        total = after(running, unit)
        if not look_ahead:
            return (worst(total), unit)
        following = min((worst(after(total, other)) for other in left if other != unit),
                        default=0.0)
        return (max(worst(total), following), worst(total), unit)

    while left:
        unit = min(left, key=cost)
        running = after(running, unit)
        order.append(unit)
        left.remove(unit)
    return tuple(order)


def better_order(first, second, placement):
    """The order of smaller worst_inl; the first one on a tie."""
    return second if worst_inl(placement, second) < worst_inl(placement, first) else first


# placement

def place(unit_sizes, columns=16, rows=16, pitch=(1.0, 1.0), spares=1):
    """Give every cell of unit_sizes a site on the grid and choose the thermometer order."""
    sizes, single = _check(unit_sizes, columns, rows, pitch, spares)
    pitch = tuple(float(p) for p in pitch)
    pairs = _pairs(columns, rows, pitch)
    sites = {unit: [] for unit in range(len(sizes))}
    spare_sites = []

    # The 1-cell unit and its spare take the pair nearest the centre, and the other binary
    # units the next pairs, smallest unit first. They carry the least current, and the
    # thermometer units share every pair around them without a gap. Further spares take the
    # outermost pairs, where a quadratic gradient is largest.
    if single is not None:
        (unit_site, spare_site), _ = pairs.pop(0)
        sites[single].append(unit_site)
        spare_sites.append(spare_site)
    largest = max(sizes)
    binary = sorted((unit for unit in range(len(sizes))
                     if sizes[unit] < largest and unit != single),
                    key=lambda unit: (sizes[unit], unit))
    for unit in binary:
        for _ in range(sizes[unit] // 2):
            sites[unit] += pairs.pop(0)[0]
    for _ in range((spares - len(spare_sites)) // 2):
        spare_sites += pairs.pop()[0]

    # thermometer units from the balanced groups
    thermometer = [unit for unit in range(len(sizes)) if sizes[unit] == largest]
    for unit, group in zip(thermometer, _balance(pairs, len(thermometer))):
        sites[unit] = [site for pair in group for site in pair]

    placement = Placement(columns, rows, pitch,
                          tuple(tuple(sorted(sites[unit])) for unit in range(len(sizes))),
                          tuple(sorted(spare_sites)), ())
    order = better_order(greedy_order(placement), greedy_order(placement, look_ahead=True),
                         placement)
    return replace(placement, order=order)


def site_map(placement):
    """Unit index of every site, top row first, with a dot for a spare."""
    width = len(str(len(placement.sites) - 1))
    lines = []
    for row in reversed(range(placement.rows)):
        units = (placement.unit_at(column, row) for column in range(placement.columns))
        lines.append(" ".join("." * width if u is None else f"{u:>{width}}" for u in units))
    return "\n".join(lines)
