from collections import Counter

import pytest

from cirmap.route.channel import density, route
from conftest import ROOT, klayout_facts


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    return klayout_facts("array_channel.py", ROOT, tmp_path_factory.mktemp("array_channel"))


def test_array_channel_takes_its_density(facts):
    # the drains come in from the top and the exits leave in columns of their own, so no column
    # constrains two nets and left-edge on whole nets reaches the density
    assert len(facts["calls"]) == 1
    drawn = facts["calls"][0]
    top, bottom = drawn["top"], drawn["bottom"]
    assert density(top, bottom) == drawn["density"] == 34
    assert drawn["tracks"] == 34
    assert (drawn["trunks"], drawn["jogs"]) == (34, 0)
    assert not any(upper and lower for upper, lower in zip(top, bottom))

    # every S net has two pins or more, one trunk and no jog
    pins = Counter(net for net in top + bottom if net)
    assert len(pins) == 34 and min(pins.values()) >= 2
    channel = route(top, bottom)
    assert channel.tracks == 34 and channel.jogs == []
    assert sorted(trunk.net for trunk in channel.trunks) == sorted(pins)
    assert channel.trunks == route(top, bottom, doglegs=False).trunks
