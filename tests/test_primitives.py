import json
import os
import subprocess

import pytest

from cirmap import tech
from conftest import ROOT, kit


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    out = tmp_path_factory.mktemp("primitives") / "facts.json"
    env = dict(os.environ, KLAYOUT_PATH=str(kit() / "libs.tech/klayout"))
    run = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "tests/cases/draw_primitives.py"),
         "-rd", f"root={ROOT}", "-rd", f"out={out}"],
        capture_output=True, text=True, env=env, timeout=300)
    assert run.returncode == 0 and out.is_file(), run.stdout + run.stderr
    return json.loads(out.read_text())


@pytest.mark.parametrize("kind, w, l", [("pmosHV", 0.6, 10.0), ("nmosHV", 0.6, 0.45),
                                        ("pmos", 0.3, 0.13), ("nmos", 0.15, 0.13)])
def test_each_mos_has_terminals_and_gate_contact(facts, kind, w, l):
    device = facts[kind]
    x1, y1, x2, y2 = device["activ"]
    assert (x1, y1) == (1.0, 2.0)
    assert device["channel"] == [pytest.approx(l), pytest.approx(w)]
    assert device["pins"] == ["d", "g", "s"]
    assert device["s_left_of_d"] and device["pad_above_activ"]
    assert device["pad_area"] >= tech.rule("M1_d") - 1e-9
    assert device["s_area"] >= tech.rule("M1_d") - 1e-9


def test_taps_drawn_at_requested_size(facts):
    for kind in ("ntap1", "ptap1"):
        x1, y1, x2, y2 = facts[kind]["activ"]
        assert (x2 - x1, y2 - y1) == (pytest.approx(1.0), pytest.approx(1.0))


def test_stacked_pair_shares_one_diffusion(facts):
    pair = facts["stacked"]
    assert pair["activ_pieces"] == 1
    assert pair["gap_gate_to_other_activ"] >= tech.rule("Gat_d")
    assert pair["shared_covers_both"]


def test_side_by_side_pair_keeps_activ_spacing(facts):
    pair = facts["side_by_side"]
    assert pair["activ_pieces"] == 2
    assert pair["activ_gap"] == pytest.approx(tech.rule("Act_b"))
