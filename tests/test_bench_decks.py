"""Every signoff bench deck sets rshunt = 1e15 (finding 25 of the design review)."""

import re
import tomllib

import pytest

from conftest import ROOT

SHUNT = re.compile(r"^\.option\b[^\n]*\brshunt\s*=\s*(\S+)", re.M | re.I)


def decks(config):
    benches = tomllib.loads(config.read_text()).get("bench", [])
    return [bench["deck"] for bench in benches if "deck" in bench]


def shunts(text):
    return [float(value) for value in SHUNT.findall(text)]


def test_the_configuration_names_decks():
    assert len(decks(ROOT / "signoff/dac.toml")) >= 6


@pytest.mark.parametrize("deck", decks(ROOT / "signoff/dac.toml"))
def test_every_bench_sets_rshunt_1e15(deck):
    assert shunts((ROOT / deck).read_text()) == [1e15], deck


# a deck at the plan's 1e12, and one whose shunt is only in a comment, are the bad cases
def test_a_deck_at_1e12_or_without_a_shunt_is_seen():
    assert shunts(".option rshunt=1e12 klu\n") == [1e12]
    assert shunts("* .option rshunt=1e15\n.tran 1u 1m\n") == []
