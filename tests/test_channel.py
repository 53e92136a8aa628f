import random
import sys
from collections import Counter
from dataclasses import replace
from functools import cache
from pathlib import Path

import pytest

import cirmap.route.channel as router
from cirmap.route.channel import Branch, ChannelError, Jog, Trunk, density, route

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import random_channels  # noqa: E402

# no column holds pins of two different nets, so nothing is constrained
FREE_TOP = ["A", "B", None, "A", "C", None, "B", None]
FREE_BOTTOM = [None, None, "C", None, None, "D", None, "D"]

# A must be above B in column 0 and below it in column 2; A's pin in column 1 allows a dogleg
CYCLE_TOP = ["A", None, "B"]
CYCLE_BOTTOM = ["B", "A", "A"]


def test_unconstrained_channel_takes_its_density():
    channel = route(FREE_TOP, FREE_BOTTOM)
    assert density(FREE_TOP, FREE_BOTTOM) == 3
    assert channel.tracks == 3
    assert channel.jogs == []
    channel.check()


def test_density_is_the_busiest_column_on_either_end():
    top, bottom = ["A", "B", None, "C"], ["B", "A", "C", None]
    assert density(top, bottom) == 2
    assert density(top[::-1], bottom[::-1]) == 2
    assert density([], []) == 0


def test_cycle_is_broken_by_a_dogleg():
    with pytest.raises(ChannelError, match="nets A, B form a cycle that needs doglegs"):
        route(CYCLE_TOP, CYCLE_BOTTOM, doglegs=False)
    channel = route(CYCLE_TOP, CYCLE_BOTTOM)
    assert [(jog.net, jog.column) for jog in channel.jogs] == [("A", 1)]
    assert channel.tracks == 3
    channel.check()


def test_cycle_without_a_pin_to_dogleg_at_fails():
    with pytest.raises(ChannelError, match="nets A, B form a cycle that no dogleg or jog"):
        route(["A", "B"], ["B", "A"])

    # a free column outside the two nets does not help
    with pytest.raises(ChannelError, match="nets A, B form a cycle that no dogleg or jog can "
                                           "break"):
        route(["A", "B", None], ["B", "A", None])


def test_cycle_is_broken_in_a_free_column():
    # A must be above B in column 0 and below it in column 2. Each net has pins in columns 0 and
    # 2 only, so no pin column lies between, and A, the first net of the cycle, jogs in the free
    # column 1. Its left piece (0-1) holds B down, B holds its right piece (1-2) down, so the
    # three pieces take one track each: A 0-1 on 0, B 0-2 on 1, A 1-2 on 2, with the jog from
    # track 0 to track 2. The density is 2, but no order of these three saves a track.
    top, bottom = ["A", None, "B"], ["B", None, "A"]
    channel = route(top, bottom)
    assert density(top, bottom) == 2
    assert channel.tracks == 3
    assert channel.trunks == [Trunk("A", 0, 0, 1), Trunk("B", 1, 0, 2), Trunk("A", 2, 1, 2)]
    assert channel.jogs == [Jog("A", 1, 0, 2)]
    assert [(b.net, b.column, b.side, b.track) for b in channel.branches] == [
        ("B", 0, "bottom", 1), ("A", 0, "top", 0), ("A", 2, "bottom", 2), ("B", 2, "top", 1)]


def test_two_cycles_take_a_free_column_each():
    # A and B form one cycle over columns 0 to 3 and C and D another over columns 1 to 4, and
    # column 2 is the only free column between them. Once A jogs there, C jogs in column 3
    # instead, below B's top pin and above A's bottom pin. That makes one chain of six pieces:
    # A 0-2 over B (column 0), B over C 1-3 (column 3), C 1-3 over D (column 1), D over C 3-4
    # (column 4) and C 3-4 over A 2-3 (column 3). The density is 4.
    top, bottom = ["A", "C", None, "B", "D"], ["B", "D", None, "A", "C"]
    channel = route(top, bottom)
    assert density(top, bottom) == 4
    assert channel.tracks == 6
    assert channel.jogs == [Jog("A", 2, 0, 5), Jog("C", 3, 2, 4)]

    # With columns 2 and 3 free, A jogs in 2 (the middle of 0 and 4) and C in 3. Column 2 is
    # then crossed by both pieces of A, by B between them, and by C and D, so it needs 5 tracks
    # against a density of 4.
    top, bottom = ["A", "C", None, None, "B", "D"], ["B", "D", None, None, "A", "C"]
    channel = route(top, bottom)
    assert density(top, bottom) == 4
    assert channel.tracks == 5
    assert [(jog.net, jog.column) for jog in channel.jogs] == [("A", 2), ("C", 3)]


def test_cycle_is_broken_beside_a_bottom_pin():
    # A is above B in column 0 and below it in column 2, and column 1 holds only the bottom pin
    # of Y (1-3), so A jogs there and both its pieces must pass above Y. The constraints make one
    # chain, A 0-1 over B 0-2 over A 1-2 over Y, so the tracks are A 0-1 on 0, B on 1, A 1-2 on 2
    # and Y on 3, with A's jog in column 1 from track 0 to 2 and Y's branch rising to track 3.
    # The density is 3 (columns 1 and 2), and no column is left for a jog that would shorten the
    # chain. Without the jog beside Y no column can break the cycle.
    top, bottom = ["A", None, "B", None], ["B", "Y", "A", "Y"]
    channel = route(top, bottom)
    assert density(top, bottom) == 3
    assert channel.tracks == 4
    assert channel.trunks == [Trunk("A", 0, 0, 1), Trunk("B", 1, 0, 2), Trunk("A", 2, 1, 2),
                              Trunk("Y", 3, 1, 3)]
    assert channel.jogs == [Jog("A", 1, 0, 2)]
    assert Branch("Y", 1, "bottom", 3) in channel.branches


def test_cycle_is_broken_between_pins_of_two_other_nets():
    # As above, but column 1 holds the top pin of X (1-3) and the bottom pin of Y (1-4), so A's
    # jog there must pass below X and above Y. The chain is X, A 0-1, B, A 1-2, Y on tracks 0
    # to 4, with A's jog in column 1 from track 1 to 3, clear of X's branch down to track 0 and
    # Y's branch up to track 4. Column 1 is crossed by all four nets, so the density is 4.
    top, bottom = ["A", "X", "B", "X", None], ["B", "Y", "A", None, "Y"]
    channel = route(top, bottom)
    assert density(top, bottom) == 4
    assert channel.tracks == 5
    assert channel.trunks == [Trunk("X", 0, 1, 3), Trunk("A", 1, 0, 1), Trunk("B", 2, 0, 2),
                              Trunk("A", 3, 1, 2), Trunk("Y", 4, 1, 4)]
    assert channel.jogs == [Jog("A", 1, 1, 3)]
    assert {Branch("X", 1, "top", 0), Branch("Y", 1, "bottom", 4)} <= set(channel.branches)

    # with X on both sides of column 1 its wire fills the column
    with pytest.raises(ChannelError, match="nets A, B form a cycle that no dogleg or jog"):
        route(["A", "X", "B", "X"], ["B", "X", "A", None])


def test_jog_keeps_below_a_top_pin():
    # A jogs in column 1 beside the top pin of X (1-3), so X must be above both pieces of A:
    # X on 0, A 0-1 on 1, B on 2, A 1-2 on 3, and the jog runs from track 1 to 3. Without that
    # constraint the top-down fill would give A 0-1 track 0, B track 1, A 1-2 track 2 and X
    # track 3, and X's branch from the top pin down to track 3 would cross A's jog.
    top, bottom = ["A", "X", "B", "X"], ["B", None, "A", None]
    channel = route(top, bottom)
    channel.check()
    assert channel.trunks == [Trunk("X", 0, 1, 3), Trunk("A", 1, 0, 1), Trunk("B", 2, 0, 2),
                              Trunk("A", 3, 1, 2)]
    assert channel.jogs == [Jog("A", 1, 1, 3)]
    assert Branch("X", 1, "top", 0) in channel.branches

    moved = {0: 3, 1: 0, 2: 1, 3: 2}
    unconstrained = replace(
        channel,
        trunks=[replace(t, track=moved[t.track]) for t in channel.trunks],
        branches=[replace(b, track=moved[b.track]) for b in channel.branches],
        jogs=[replace(j, upper=moved[j.upper], lower=moved[j.lower]) for j in channel.jogs])
    with pytest.raises(ChannelError, match="vertical wires of X and A overlap in column 1"):
        unconstrained.check()


def test_free_column_comes_before_one_beside_a_pin():
    # A and B form a cycle over columns 0 to 4. Column 2, beside X's top pin, is the middle,
    # but the free column 1 is taken, and X shares track 0 with A 0-1. The same holds mirrored.
    top, bottom = ["A", None, "X", "X", "B"], ["B", None, None, None, "A"]
    channel = route(top, bottom)
    assert channel.tracks == density(top, bottom) == 3
    assert channel.jogs == [Jog("A", 1, 0, 2)]

    mirrored = route(top[::-1], bottom[::-1])
    assert mirrored.tracks == 3
    assert mirrored.jogs == [Jog("A", 3, 0, 2)]


def test_split_that_strands_a_cycle_is_undone(monkeypatch):
    # A and B form a cycle over columns 0 to 4 and C and D one over columns 1 to 3. A first
    # jogs in column 2 beside X's top pin, the only column that C and D could use, so that split
    # is undone, and so is B's there. A jog of A in column 1 would pass below C and above D,
    # which closes a new cycle C, A 0-1, D while C and D still hold each other, so it is tried
    # only after the splits that close none. Taken then, it leaves C to jog in column 2, which
    # breaks the rest. The chain is X, C 1-2, A 0-1, B, A 1-4, D, C 2-3: seven tracks against a
    # density of 5 (column 2).
    top, bottom = ["A", "C", "X", "D", "B", "X"], ["B", "D", None, "C", "A", None]
    channel = route(top, bottom)
    assert density(top, bottom) == 5
    assert channel.tracks == 7
    assert [(t.net, t.track, t.first, t.last) for t in channel.trunks] == [
        ("X", 0, 2, 5), ("C", 1, 1, 2), ("A", 2, 0, 1), ("B", 3, 0, 4), ("A", 4, 1, 4),
        ("D", 5, 1, 3), ("C", 6, 2, 3)]
    assert channel.jogs == [Jog("A", 1, 2, 4), Jog("C", 2, 1, 6)]

    # the two undone splits are just within the search's bound
    monkeypatch.setattr(router, "UNDO", 2)
    assert route(top, bottom).jogs == channel.jogs
    monkeypatch.setattr(router, "UNDO", 1)
    with pytest.raises(ChannelError, match="nets C, D form a cycle that no dogleg or jog"):
        route(top, bottom)


def test_free_column_shortens_a_chain():
    # A (0-1) is above B (0-3) in column 0 and B above C (3-4) in column 3, a chain of three
    # over a density of 2. B jogs in the free column 2, so that its right piece (2-3) shares
    # track 0 with A and its left piece (0-2) shares track 1 with C.
    top, bottom = ["A", None, None, "B", "C"], ["B", "A", None, "C", None]
    channel = route(top, bottom)
    assert density(top, bottom) == 2
    assert channel.trunks == [Trunk("A", 0, 0, 1), Trunk("B", 0, 2, 3), Trunk("B", 1, 0, 2),
                              Trunk("C", 1, 3, 4)]
    assert channel.jogs == [Jog("B", 2, 0, 1)]

    # without the free column the chain sets the track count
    assert route(["A", None, "B", "C"], ["B", "A", "C", None]).tracks == 3


def test_jog_beside_a_pin_shortens_a_chain():
    # C is above D in column 4, D above B in column 3 and B above A in column 1, a chain of four
    # over a density of 3. B jogs in column 2 beside C's top pin, so both pieces of B stay below
    # C: C on track 0, B 1-2 beside D on track 1, A beside B 2-3 on track 2.
    top, bottom = ["A", "B", "C", "D", "C"], [None, "A", None, "B", "D"]
    channel = route(top, bottom)
    assert density(top, bottom) == 3
    assert channel.trunks == [Trunk("C", 0, 2, 4), Trunk("B", 1, 1, 2), Trunk("D", 1, 3, 4),
                              Trunk("A", 2, 0, 1), Trunk("B", 2, 2, 3)]
    assert channel.jogs == [Jog("B", 2, 1, 2)]
    assert route(top, bottom, doglegs=False).tracks == 4


def test_tracks_fill_from_the_side_that_needs_fewer():
    # A (columns 1-4) must be above C (3-4), and B (0-2) is free. From the top, B takes track 0
    # first, A does not fit beside it, and C must wait for A: 3 tracks. From the bottom, B and
    # C share the lowest track and A goes above them: 2 tracks, the density. Turned upside
    # down, the channel needs the top-down fill instead.
    top, bottom = ["B", None, "B", "A", "A"], [None, "A", "B", "C", "C"]
    channel = route(top, bottom)
    assert density(top, bottom) == 2
    assert channel.trunks == [Trunk("A", 0, 1, 4), Trunk("B", 1, 0, 2), Trunk("C", 1, 3, 4)]

    flipped = route(bottom, top)
    assert flipped.trunks == [Trunk("B", 0, 0, 2), Trunk("C", 0, 3, 4), Trunk("A", 1, 1, 4)]
    assert channel.jogs == flipped.jogs == []


def test_longest_chain_goes_first():
    # Pieces: A 3-5, B 0-2 and 2-6, C 0-1, E 1-3 and 3-5, D a feed in column 4. A is above E,
    # E (1-3) and B (0-2) are above C, so A starts a chain of three. The plain top-down fill
    # puts B (0-6) on track 0, then A, E and C on a track each: 4 tracks. Taking A first puts
    # A and B (0-2) on track 0, E (1-5) on track 1, and C and B (2-6) on track 2, so the
    # channel takes its density of 3 with one jog of B in column 2.
    top = ["B", "E", "B", "A", "D", "A", None]
    bottom = ["C", "C", None, "E", "D", "E", "B"]
    channel = route(top, bottom)
    assert density(top, bottom) == 3
    assert channel.tracks == 3
    assert channel.trunks == [Trunk("B", 0, 0, 2), Trunk("A", 0, 3, 5), Trunk("E", 1, 1, 5),
                              Trunk("C", 2, 0, 1), Trunk("B", 2, 2, 6)]
    assert channel.jogs == [Jog("B", 2, 0, 2)]

    # whole nets only: every filling order needs 4 tracks
    whole = route(top, bottom, doglegs=False)
    assert (whole.tracks, whole.jogs) == (4, [])


def test_track_limit():
    with pytest.raises(ChannelError, match="needs 3 tracks but only 2"):
        route(FREE_TOP, FREE_BOTTOM, tracks=2)
    assert route(FREE_TOP, FREE_BOTTOM, tracks=3).tracks == 3


def test_hand_worked_channel():
    # Spans: A 0-3, B 0-1, C 1-2, D 2-4, so the density is 3 (columns 1 and 2).
    # Columns 0, 1 and 2 put A over B, B over C and C over D, so the longest path of the
    # vertical constraint graph holds four nets and no track can take two of them.
    # Each track can only take the net whose predecessors sit on earlier tracks, so the
    # left-edge fills one track a net, A to D from the top: 4 tracks, one above the density.
    # No net has a third pin column and no column is free, so no jog can shorten the chain.
    top = ["A", "B", "C", None, None]
    bottom = ["B", "C", "D", "A", "D"]
    channel = route(top, bottom)
    assert density(top, bottom) == 3
    assert channel.tracks == 4
    assert [(trunk.net, trunk.track) for trunk in channel.trunks] == [
        ("A", 0), ("B", 1), ("C", 2), ("D", 3)]


def test_facing_pins():
    channel = route(["A", None, "C"], ["A", None, "C"])
    assert channel.tracks == 0
    assert [(feed.net, feed.column) for feed in channel.feeds] == [("A", 0), ("C", 2)]
    assert channel.trunks == channel.branches == []


def test_single_pin_is_refused():
    with pytest.raises(ChannelError, match="a net needs two pins, but B has only one"):
        route(["A", "B", "C"], ["A", None, "C"])
    with pytest.raises(ChannelError, match="but B, D have only one"):
        route(["A", "B", "C", "D"], ["A", None, "C", None])

    channel = route(["A", "B", "B"], ["A", None, None])
    with pytest.raises(ChannelError, match="but B has only one"):
        replace(channel, top=("A", "B", None)).check()


@pytest.mark.parametrize("top, bottom, message", [
    (["A", "B"], ["A"], "top has 2 columns but bottom has 1"),
    (["A", 3], ["A", None], "net name 3 is not a string"),
    (["A", ""], ["A", None], "net name '' is not a string"),
    (None, [], "lists of net names"),
])
def test_garbled_input(top, bottom, message):
    with pytest.raises(ChannelError, match=message):
        route(top, bottom)
    with pytest.raises(ChannelError, match=message):
        density(top, bottom)


@pytest.mark.parametrize("tracks", [-1, 2.0, True])
def test_garbled_track_limit(tracks):
    with pytest.raises(ChannelError, match="whole number"):
        route(FREE_TOP, FREE_BOTTOM, tracks=tracks)


def test_random_channel():
    rng = random.Random(9)
    nets = [f"n{i}" for i in range(14)] + [None] * 4
    top = [rng.choice(nets) for _ in range(40)]
    bottom = [rng.choice(nets) for _ in range(40)]
    count = Counter(top + bottom)
    top = [net if count[net] > 1 else None for net in top]
    bottom = [net if count[net] > 1 else None for net in bottom]
    channel = route(top, bottom)
    channel.check()
    assert channel.tracks >= density(top, bottom)
    assert channel.jogs


# the seeded random channels that take one track over their density
OVER_DENSITY = {9, 10, 14}


@cache
def random_route(seed):
    top, bottom = random_channels.channel(seed)
    try:
        return density(top, bottom), route(top, bottom)
    except ChannelError as error:
        return density(top, bottom), error


@pytest.mark.parametrize("seed", random_channels.SEEDS)
def test_random_channels(seed):
    least, channel = random_route(seed)
    if isinstance(channel, ChannelError):
        raise channel
    channel.check()
    assert least <= channel.tracks <= least + (seed in OVER_DENSITY)


def test_random_channels_summary():
    results = {seed: random_route(seed) for seed in random_channels.SEEDS}
    routed = {seed: (least, channel.tracks) for seed, (least, channel) in results.items()
              if not isinstance(channel, ChannelError)}
    mean = sum(tracks / least for least, tracks in routed.values()) / len(routed)
    print(f"\nrandom channels: {len(routed)} of {len(results)} route, "
          f"mean tracks over density {mean:.4f}")
    assert sorted(routed) == list(random_channels.SEEDS)


# check, on channels altered after routing
def test_check_trunks_on_one_track():
    channel = route(["A", "A", "B", "B"], [None] * 4)
    assert {trunk.track for trunk in channel.trunks} == {0}
    channel.check()
    touching = [replace(t, first=1) if t.net == "B" else t for t in channel.trunks]
    with pytest.raises(ChannelError, match="trunks of A and B share a column on track 0"):
        replace(channel, trunks=touching).check()


def test_check_vertical_wires_in_one_column():
    channel = route(["A", "B", None], [None, "A", "B"])
    assert {t.net: t.track for t in channel.trunks} == {"B": 0, "A": 1}
    channel.check()
    swapped = replace(channel, trunks=[replace(t, track=1 - t.track) for t in channel.trunks],
                      branches=[replace(b, track=1 - b.track) for b in channel.branches])
    with pytest.raises(ChannelError, match="vertical wires of .* overlap in column 1"):
        swapped.check()


def test_check_connectivity():
    channel = route(CYCLE_TOP, CYCLE_BOTTOM)
    with pytest.raises(ChannelError, match="net A do not join all its pins"):
        replace(channel, jogs=[]).check()
    with pytest.raises(ChannelError, match="ends on track 1 where A has no trunk"):
        replace(channel, branches=channel.branches + [Branch("A", 1, "bottom", 1)]).check()
    with pytest.raises(ChannelError, match="does not start at a pin"):
        replace(channel, branches=channel.branches + [Branch("A", 2, "top", 2)]).check()
    with pytest.raises(ChannelError, match="belongs to no net"):
        replace(channel, trunks=channel.trunks + [Trunk("Z", 0, 2, 2)]).check()
    with pytest.raises(ChannelError, match="outside"):
        replace(channel, tracks=2).check()
