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


# ngspice left the last seven nodes of a 106-node instance at 0 V when they were named VDD, like
# the parameter vdd (the switch bank in the well_load deck), and connected them with another name
LONG_INSTANCE = 99


def parameters(limits):
    corners = tomllib.loads(limits.read_text())["corner"]
    return {"vdd"} | {name.lower() for corner in corners for name in corner.get("params", {})}


def long_instances_on_parameters(text, names):
    found = []
    for statement in re.sub(r"\n\+", " ", text).splitlines():
        words = statement.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [w for w in words[1:-1] if "=" not in w]
        if len(nodes) > LONG_INSTANCE and {n.lower() for n in nodes} & names:
            found.append(words[0])
    return found


@pytest.mark.parametrize("deck", decks(ROOT / "signoff/dac.toml"))
def test_no_long_instance_has_a_node_named_like_a_parameter(deck):
    names = parameters(ROOT / "signoff/dac.limits.toml")
    assert long_instances_on_parameters((ROOT / deck).read_text(), names) == [], deck


def test_a_long_instance_on_vdd_is_seen():
    names = parameters(ROOT / "signoff/dac.limits.toml")
    assert {"vdd", "vout", "iref"} <= names
    nodes = " ".join(f"N{k}" for k in range(LONG_INSTANCE))
    assert long_instances_on_parameters(f"Xbig {nodes}\n+ VDD big\n", names) == ["Xbig"]
    assert long_instances_on_parameters(f"Xbig {nodes}\n+ VOUT\n+ N99 big\n", names) == ["Xbig"]
    fewer = " ".join(f"N{k}" for k in range(LONG_INSTANCE - 1))
    assert long_instances_on_parameters(f"Xbig {fewer} VDD big\n", names) == []
    assert long_instances_on_parameters(f"Xbig {nodes}\n+ GATEN VOUTX big\n", names) == []
