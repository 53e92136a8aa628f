"""Two-layer channel router on tracks and columns.

Nets are placed on horizontal tracks by the constrained left-edge method of "Wire Routing by
Optimizing Channel Assignment within Large Apertures": a net whose top pin shares a column with
another net's bottom pin must take a higher track. As in "A Dogleg Channel Router", every net is
split at its pin columns into pieces joined by vertical jogs. A cycle of these constraints that no
pin column breaks is broken by a jog in a free column (no pin on either side) or else beside
another net's pin, where the jog must stay clear of that pin's wire and so adds constraints of its
own. We fill the tracks in several orders and keep the one with the fewest tracks. Track 0 is next
to the top.
"""

from collections import defaultdict, namedtuple
from dataclasses import dataclass
from itertools import combinations

from cirmap.geometry import require_count

TOP, BOTTOM = "top", "bottom"


class ChannelError(Exception):
    pass


@dataclass(frozen=True)
class Trunk:
    net: str
    track: int
    first: int
    last: int


@dataclass(frozen=True)
class Branch:
    net: str
    column: int
    side: str
    track: int


@dataclass(frozen=True)
class Jog:
    net: str
    column: int
    upper: int
    lower: int


@dataclass(frozen=True)
class Feed:
    """A net whose only pins face each other in one column, joined straight across."""
    net: str
    column: int


# a stretch of one net's trunk between two columns where it may jog, a node of the constraint graph
Piece = namedtuple("Piece", "first last net")

# a vertical wire from track upper to track lower, the sides counting as tracks -1 and tracks
Vertical = namedtuple("Vertical", "net column upper lower pins")


def _pins(top, bottom):
    try:
        top, bottom = list(top), list(bottom)
    except TypeError:
        raise ChannelError("top and bottom must be lists of net names") from None
    if len(top) != len(bottom):
        raise ChannelError(f"top has {len(top)} columns but bottom has {len(bottom)}")

    pins = defaultdict(list)
    for side, names in ((TOP, top), (BOTTOM, bottom)):
        for column, net in enumerate(names):
            if net is None:
                continue
            if not isinstance(net, str) or not net:
                raise ChannelError(f"{side} pin {column}: net name {net!r} is not a string")
            pins[net].append((column, side))
    return top, bottom, dict(pins)


def _columns(pins):
    """Sorted pin columns of every net that needs a trunk."""
    columns = {net: sorted({column for column, _ in places}) for net, places in pins.items()}
    return {net: found for net, found in columns.items() if len(found) > 1}


def density(top, bottom):
    """The most trunks that must cross one column."""
    top, bottom, pins = _pins(top, bottom)
    crossing = [0] * len(top)
    for found in _columns(pins).values():
        for column in range(found[0], found[-1] + 1):
            crossing[column] += 1
    return max(crossing, default=0)


def _check_nets(pins):
    if not pins:
        raise ChannelError("a channel needs at least one net, and this one has none")
    lonely = sorted(net for net, places in pins.items() if len(places) == 1)
    if lonely:
        raise ChannelError(f"a net needs two pins, but {', '.join(lonely)} "
                           f"{'has' if len(lonely) == 1 else 'have'} only one")


def _constraints(pieces, top, bottom, jogs=None):
    """For every piece, the pieces that must sit on a higher track and the columns that say so."""
    by_net = defaultdict(list)
    for piece in pieces:
        by_net[piece.net].append(piece)

    def crossing(net, column):
        return [p for p in by_net[net] if p.first <= column <= p.last]

    above = {piece: {} for piece in pieces}
    for column, (upper, lower) in enumerate(zip(top, bottom)):
        if upper is None or lower is None or upper == lower:
            continue
        for low in crossing(lower, column):
            for high in crossing(upper, column):
                above[low].setdefault(high, []).append(column)

    # a jog beside a pin must stay clear of that pin's wire in the column
    for column, net in sorted((jogs or {}).items()):
        jogging = crossing(net, column)
        for low in jogging:
            for high in crossing(top[column], column):
                above[low].setdefault(high, []).append(column)
        for low in crossing(bottom[column], column):
            for high in jogging:
                above[low].setdefault(high, []).append(column)
    return above


def _invert(above):
    below = {piece: {} for piece in above}
    for piece, higher in above.items():
        for other, columns in higher.items():
            below[other][piece] = columns
    return below


def _cycle(above):
    """The shortest cycle through the first piece in sorted order that lies on one, or None."""
    # peel off the pieces with nothing left above them; the rest lie on or below a cycle
    below = _invert(above)
    count = {piece: len(higher) for piece, higher in above.items()}
    settled = [piece for piece, left in count.items() if left == 0]
    while settled:
        piece = settled.pop()
        for other in below[piece]:
            count[other] -= 1
            if count[other] == 0:
                settled.append(other)
    stuck = sorted(piece for piece, left in count.items() if left)

    for start in stuck:
        parent, frontier = {}, [start]
        while frontier and start not in parent:
            following = []
            for piece in frontier:
                for other in sorted(above[piece]):
                    if other not in parent:
                        parent[other] = piece
                        following.append(other)
            frontier = following
        if start in parent:
            cycle, piece = [], parent[start]
            while piece != start:
                cycle.append(piece)
                piece = parent[piece]
            return [start] + cycle[::-1]
    return None


def _apart(held_down, held_up, column):
    """Whether column lies between the columns that hold a piece down and those that hold it up."""
    return max(held_down) < column < min(held_up) or max(held_up) < column < min(held_down)


def _cycle_error(cycle, reason):
    names = ", ".join(sorted({piece.net for piece in cycle}))
    return ChannelError(f"the vertical constraints of nets {names} form a cycle that {reason}")


def _jog_columns(top, bottom):
    """Columns where a net without a pin there may jog: the free ones, then those beside pins."""
    free, beside = [], []
    for column, (upper, lower) in enumerate(zip(top, bottom)):
        if upper is None and lower is None:
            free.append(column)
        elif upper != lower:
            beside.append(column)
    return free, beside


def _split(pieces, piece, column):
    return sorted([p for p in pieces if p != piece]
                  + [Piece(piece.first, column, piece.net), Piece(column, piece.last, piece.net)])


def _reaches(above, start, goal):
    seen, stack = {start}, [start]
    while stack:
        for other in above[stack.pop()]:
            if other == goal:
                return True
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return False


def _closes_cycle(above, net, column):
    """Whether a constraint that a jog of net in column adds lies on a cycle."""
    return any(column in columns and net in (low.net, high.net) and _reaches(above, high, low)
               for low, higher in above.items() for high, columns in higher.items())


def _candidates(cycle, above, free, beside, jogs):
    """Where the cycle may be split: the free columns first, each piece's nearest its middle."""
    found = []
    for columns in (free, beside):
        for index, piece in enumerate(cycle):
            held_down = above[cycle[index - 1]][piece]
            held_up = above[piece][cycle[(index + 1) % len(cycle)]]
            middle = (min(held_down + held_up) + max(held_down + held_up)) / 2
            between = [column for column in columns
                       if column not in jogs and _apart(held_down, held_up, column)]
            between.sort(key=lambda column: (abs(column - middle), column))
            found += [(piece, column) for column in between]
    return found


def _splits(pieces, jogs, candidates, top, bottom):
    """The pieces and jogs after each candidate split, those that close a new cycle last."""
    closing = []
    for piece, column in candidates:
        trial = _split(pieces, piece, column)
        trial_jogs = {**jogs, column: piece.net}
        if _closes_cycle(_constraints(trial, top, bottom, trial_jogs), piece.net, column):
            closing.append((trial, trial_jogs))
        else:
            yield trial, trial_jogs
    yield from closing


# splits undone before a channel is given up, which bounds the search where nothing routes
UNDO = 400


def _break_cycles(pieces, top, bottom):
    """Split pieces at jog columns until the constraint graph has no cycle."""
    free, beside = _jog_columns(top, bottom)
    pieces, jogs = sorted(pieces), {}
    levels, stuck, left = [], [], UNDO
    while True:
        above = _constraints(pieces, top, bottom, jogs)
        cycle = _cycle(above)
        if cycle is None:
            return pieces, above, jogs
        candidates = _candidates(cycle, above, free, beside, jogs)
        levels.append((cycle, _splits(pieces, jogs, candidates, top, bottom)))

        # A split that leaves a cycle that no later split breaks is undone and the next one
        # tried. A jog beside a pin adds constraints, and one that closes a new cycle goes last.
        while True:
            cycle, splits = levels[-1]
            following = next(splits, None)
            if following:
                pieces, jogs = following
                break
            stuck.append(cycle)
            levels.pop()
            if not levels or not left:
                raise _cycle_error(stuck[0], "no dogleg or jog can break")
            left -= 1


def _chains(graph):
    """The number of pieces on the longest path that starts at each piece and follows graph."""
    length = {}
    for start in graph:
        stack = [start]
        while stack:
            piece = stack[-1]
            if piece in length:
                stack.pop()
                continue
            waiting = [other for other in graph[piece] if other not in length]
            if waiting:
                stack.extend(waiting)
            else:
                length[piece] = 1 + max((length[other] for other in graph[piece]), default=0)
                stack.pop()
    return length


# track filling orders: the sides filled in turn, and whether the longest chain goes first
PLANS = [((TOP,), False), ((BOTTOM,), False), ((TOP, BOTTOM), False),
         ((TOP,), True), ((BOTTOM,), True), ((TOP, BOTTOM), True)]


def _assign(pieces, above, below, chain, sides, longest):
    """Tracks of the pieces, filled from the sides in turn; the top side fills downwards."""
    holding = {TOP: above, BOTTOM: below}
    releasing = {TOP: below, BOTTOM: above}
    filled = {TOP: [], BOTTOM: []}
    unplaced = {side: {p: len(holding[side][p]) for p in pieces} for side in (TOP, BOTTOM)}
    waiting = set(pieces)
    turn = 0
    while waiting:
        side = sides[turn % len(sides)]
        turn += 1

        # pieces placed on this track do not release their neighbours until the next track
        ready = [p for p in waiting if unplaced[side][p] == 0]
        if longest:
            ready.sort(key=lambda p: (-chain[side][p], p))
        else:
            ready.sort()
        # columns as bits; the nets on one track never share a column
        track, taken, taken_by = [], 0, defaultdict(int)
        for piece in ready:
            span = (2 << piece.last) - (1 << piece.first)
            if not span & taken & ~taken_by[piece.net]:
                track.append(piece)
                taken |= span
                taken_by[piece.net] |= span
        filled[side].append(track)
        waiting.difference_update(track)
        for piece in track:
            for other in releasing[side][piece]:
                unplaced[side][other] -= 1

    tracks = filled[TOP] + filled[BOTTOM][::-1]
    return {piece: index for index, track in enumerate(tracks) for piece in track}


@dataclass
class Channel:
    top: tuple
    bottom: tuple
    tracks: int
    trunks: list
    branches: list
    jogs: list
    feeds: list

    def _verticals(self, owner, wired, width):
        found = []
        for wire in self.branches + self.jogs + self.feeds:
            if wire.net not in wired:
                raise ChannelError(f"{wire} belongs to no net of two or more pins")
            if not 0 <= wire.column < width:
                raise ChannelError(f"{wire} lies outside the {width} columns")
            tracks = [wire.track] if isinstance(wire, Branch) else []
            tracks += [wire.upper, wire.lower] if isinstance(wire, Jog) else []
            if any(not 0 <= track < self.tracks for track in tracks):
                raise ChannelError(f"{wire} lies outside the {self.tracks} tracks")
            if isinstance(wire, Branch):
                if owner.get((wire.side, wire.column)) != wire.net:
                    raise ChannelError(f"{wire} does not start at a pin of its net")
                span = (-1, wire.track) if wire.side == TOP else (wire.track, self.tracks)
                ends = [(wire.side, wire.column)]
            elif isinstance(wire, Jog):
                if wire.upper >= wire.lower:
                    raise ChannelError(f"{wire} does not run downwards")
                span, ends = (wire.upper, wire.lower), []
            else:
                ends = [(TOP, wire.column), (BOTTOM, wire.column)]
                if any(owner.get(end) != wire.net for end in ends):
                    raise ChannelError(f"{wire} does not join two pins of its net")
                span = (-1, self.tracks)
            found.append(Vertical(wire.net, wire.column, *span, ends))
        return found

    def check(self):
        """Re-verify the wires: no shorts on a track or in a column, every net in one piece."""
        top, bottom, pins = _pins(self.top, self.bottom)
        _check_nets(pins)
        width = len(top)
        owner = {(side, column): net for net, places in pins.items() for column, side in places}
        wired = {net for net, places in pins.items() if len(places) > 1}
        require_count("the channel's track count", self.tracks, 0, ChannelError)

        # trunks
        for trunk in self.trunks:
            if trunk.net not in wired:
                raise ChannelError(f"{trunk} belongs to no net of two or more pins")
            if not (0 <= trunk.first <= trunk.last < width and 0 <= trunk.track < self.tracks):
                raise ChannelError(f"{trunk} lies outside the {width} columns "
                                   f"or {self.tracks} tracks")
        for a, b in combinations(self.trunks, 2):
            if a.track == b.track and a.net != b.net and a.first <= b.last and b.first <= a.last:
                raise ChannelError(f"trunks of {a.net} and {b.net} share a column "
                                   f"on track {a.track}")

        # vertical wires
        verticals = self._verticals(owner, wired, width)
        for a, b in combinations(verticals, 2):
            crossing = a.upper <= b.lower and b.upper <= a.lower
            if a.column == b.column and a.net != b.net and crossing:
                raise ChannelError(f"vertical wires of {a.net} and {b.net} overlap "
                                   f"in column {a.column}")

        # connectivity
        parent = {}

        def find(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                node = parent[node]
            return node

        def join(a, b):
            parent[find(a)] = find(b)

        for (i, a), (j, b) in combinations(enumerate(self.trunks), 2):
            if (a.net, a.track) == (b.net, b.track) and a.first <= b.last and b.first <= a.last:
                join(("trunk", i), ("trunk", j))
        for k, (net, column, upper, lower, ends) in enumerate(verticals):
            for end in ends:
                join(("wire", k), end)
            for track in {upper, lower} - {-1, self.tracks}:
                landing = [i for i, t in enumerate(self.trunks)
                           if (t.net, t.track) == (net, track) and t.first <= column <= t.last]
                if not landing:
                    raise ChannelError(f"a wire of {net} in column {column} ends on track {track} "
                                       f"where {net} has no trunk")
                for i in landing:
                    join(("wire", k), ("trunk", i))
        for (k, a), (m, b) in combinations(enumerate(verticals), 2):
            if a[:2] == b[:2] and a.upper <= b.lower and b.upper <= a.lower:
                join(("wire", k), ("wire", m))

        for net in sorted(wired):
            nodes = [(side, column) for column, side in pins[net]]
            nodes += [("trunk", i) for i, t in enumerate(self.trunks) if t.net == net]
            nodes += [("wire", k) for k, wire in enumerate(verticals) if wire.net == net]
            if len({find(node) for node in nodes}) > 1:
                raise ChannelError(f"the wires of net {net} do not join all its pins in one piece")


def _wire(top, bottom, pins, track_of):
    """The channel's wires for pieces on tracks."""
    # trunks, joining pieces of one net that meet on a track
    trunks = []
    for piece in sorted(track_of, key=lambda p: (track_of[p], p.first)):
        track = track_of[piece]
        last = trunks[-1] if trunks else None
        if last and (last.track, last.net, last.last) == (track, piece.net, piece.first):
            trunks[-1] = Trunk(piece.net, track, last.first, piece.last)
        else:
            trunks.append(Trunk(piece.net, track, piece.first, piece.last))

    # branches to the nearest piece, jogs between the pieces of a column
    pieces_of = defaultdict(list)
    for piece in track_of:
        pieces_of[piece.net].append(piece)
    branches, jogs, feeds = [], [], []
    for net, places in pins.items():
        if net not in pieces_of:
            feeds.append(Feed(net, places[0][0]))
            continue
        ends = {column for column, _ in places}
        ends.update(column for piece in pieces_of[net] for column in (piece.first, piece.last))
        for column in sorted(ends):
            here = sorted({track_of[p] for p in pieces_of[net] if p.first <= column <= p.last})
            for side in (side for at, side in places if at == column):
                branches.append(Branch(net, column, side, here[0] if side == TOP else here[-1]))
            if len(here) > 1:
                jogs.append(Jog(net, column, here[0], here[-1]))

    return Channel(tuple(top), tuple(bottom), max(track_of.values(), default=-1) + 1, trunks,
                   sorted(branches, key=lambda b: (b.column, b.side)),
                   sorted(jogs, key=lambda j: (j.column, j.upper)),
                   sorted(feeds, key=lambda f: f.column))


def _better(channel, best):
    return best is None or (channel.tracks, len(channel.jogs)) < (best.tracks, len(best.jogs))


def _best(top, bottom, pins, choices, most=None):
    """The best channel of every filling order, None if all need more than most tracks."""
    best = None
    for pieces, above, _ in choices:
        below = _invert(above)
        chain = {TOP: _chains(below), BOTTOM: _chains(above)}
        for sides, longest in PLANS:
            track_of = _assign(pieces, above, below, chain, sides, longest)
            tracks = max(track_of.values(), default=-1) + 1
            if (best is not None and tracks > best.tracks) or (most is not None and tracks > most):
                continue
            channel = _wire(top, bottom, pins, track_of)
            if _better(channel, best):
                best = channel
    return best


def _shorten(top, bottom, pins, pieces, above, jogs, best):
    """Split pieces at the jog columns left over, one at a time, while each split saves a track."""
    least = density(top, bottom)
    free, beside = _jog_columns(top, bottom)
    jogs = dict(jogs)
    while best.tracks > least:
        below = _invert(above)
        found = None
        for group in (free, beside):
            for piece in pieces:
                held_down = [c for columns in below[piece].values() for c in columns]
                held_up = [c for columns in above[piece].values() for c in columns]
                if not held_down or not held_up:
                    continue
                for column in group:
                    if column in jogs or not _apart(held_down, held_up, column):
                        continue
                    trial = _split(pieces, piece, column)
                    trial_jogs = {**jogs, column: piece.net}
                    trial_above = _constraints(trial, top, bottom, trial_jogs)
                    if _closes_cycle(trial_above, piece.net, column):
                        continue
                    most = best.tracks - 1 if found is None else found[0].tracks
                    channel = _best(top, bottom, pins, [(trial, trial_above, trial_jogs)], most)
                    if channel and (found is None or _better(channel, found[0])):
                        found = channel, trial, trial_above, trial_jogs
        if found is None:
            break
        best, pieces, above, jogs = found
    return best


def route(top, bottom, tracks=None, doglegs=True):
    """Route a channel, using at most tracks tracks (None for any number)."""
    top, bottom, pins = _pins(top, bottom)
    if tracks is not None:
        require_count("tracks", tracks, 0, ChannelError)
    _check_nets(pins)

    # whole nets where they have no cycle, pieces between pin columns with doglegs
    columns = _columns(pins)
    whole = [Piece(found[0], found[-1], net) for net, found in columns.items()]
    above = _constraints(whole, top, bottom)
    cycle = _cycle(above)
    choices = [] if cycle else [(whole, above, {})]
    if doglegs:
        split = [Piece(first, last, net)
                 for net, found in columns.items() for first, last in zip(found, found[1:])]
        choices.append(_break_cycles(split, top, bottom))
    elif cycle:
        raise _cycle_error(cycle, "needs doglegs")

    # the fewest tracks, then the fewest jogs, of every filling order
    best = _best(top, bottom, pins, choices)
    if doglegs:
        best = _shorten(top, bottom, pins, *choices[-1], best)
    if tracks is not None and best.tracks > tracks:
        raise ChannelError(f"the channel needs {best.tracks} tracks but only {tracks} are allowed "
                           f"(density {density(top, bottom)})")
    best.check()
    return best
