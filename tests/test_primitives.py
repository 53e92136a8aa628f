import subprocess
import sys

import pytest

from cirmap import tech
from conftest import ROOT, klayout_facts, patched_copy


@pytest.fixture(scope="module")
def facts(tmp_path_factory):
    return klayout_facts("draw_primitives.py", ROOT, tmp_path_factory.mktemp("primitives"))


def strip_area_errors(facts):
    """Source and drain strips under M1.d, or lengthened by two grid steps or more past it."""
    errors = []
    minimum, grid = tech.rule("M1_d"), tech.rule("grid")
    for name, fact in facts.items():
        for index, terminal in enumerate(("s", "d")):
            if f"{terminal}_area" not in fact:
                continue
            area, drawn = fact[f"{terminal}_area"], fact["pcell_areas"][index]
            if area < minimum - 1e-9:
                errors.append(f"{name} {terminal}: {area:.4f} um2 is under M1.d")
            elif drawn < minimum and area >= minimum + 2 * grid * fact[f"{terminal}_width"] - 1e-9:
                errors.append(f"{name} {terminal}: {area:.4f} um2 is lengthened past M1.d")
            elif drawn >= minimum and area != pytest.approx(drawn):
                errors.append(f"{name} {terminal}: {area:.4f} um2 was changed from {drawn:.4f}")
    return errors


def contact_errors(facts):
    size = tech.rule("Cnt_a")
    return [f"{name}: contacts {fact['contacts']}" for name, fact in facts.items()
            if "contacts" in fact and fact["contacts"] != [[size, size]]]


DEVICES = [("pmosHV", 0.6, 10.0), ("nmosHV", 0.6, 0.45), ("pmos", 0.3, 0.13), ("nmos", 0.15, 0.13),
           ("pmosHV", 0.3, 10.0)]


@pytest.mark.parametrize("kind, w, l", DEVICES)
def test_each_mos_has_terminals_and_gate_contact(facts, kind, w, l):
    device = facts[f"{kind} {w:g}/{l:g}"]
    x1, y1, x2, y2 = device["activ"]
    assert (x1, y1) == (1.0, 2.0)
    assert device["channel"] == [pytest.approx(l), pytest.approx(w)]
    assert device["pins"] == ["d", "g", "s"]
    assert device["s_left_of_d"] and device["pad_above_activ"]
    assert device["pad_area"] >= tech.rule("M1_d") - 1e-9


def test_source_and_drain_strips_meet_the_area_rule_and_no_more(facts):
    assert strip_area_errors(facts) == []


def test_narrow_devices_need_the_lengthening(facts):
    # without these the area test above would only see strips that the PCell already drew
    for name in ("nmos 0.15/0.13", "pmosHV 0.3/10"):
        assert max(facts[name]["pcell_areas"]) < tech.rule("M1_d"), name


def test_every_contact_is_the_kit_size(facts):
    assert contact_errors(facts) == []


def test_area_check_cases():
    grid, minimum = tech.rule("grid"), tech.rule("M1_d")
    width = 0.16
    fact = {"pcell_areas": [0.04, 0.2], "s_width": width, "d_width": width, "d_area": 0.2}
    just_past = minimum + 2 * grid * width
    assert strip_area_errors({"x": dict(fact, s_area=minimum)}) == []
    assert strip_area_errors({"x": dict(fact, s_area=just_past - 1e-6)}) == []
    assert strip_area_errors({"x": dict(fact, s_area=just_past)}) != []
    assert strip_area_errors({"x": dict(fact, s_area=minimum - grid * width)}) != []
    assert strip_area_errors({"x": dict(fact, s_area=minimum, d_area=0.25)}) != []
    with pytest.raises(KeyError):
        strip_area_errors({"x": {"s_area": minimum}})


def test_doubled_lengthening_is_seen(tmp_path):
    copy = patched_copy("doubled_metal_lengthening.patch", tmp_path / "copy")
    errors = strip_area_errors(klayout_facts("draw_primitives.py", copy, tmp_path))
    assert any("nmos 0.15/0.13 s" in e for e in errors) and any("nmos 0.15/0.13 d" in e for e in errors)


def test_wide_gate_contact_is_seen(tmp_path):
    copy = patched_copy("wide_gate_contact.patch", tmp_path / "copy")
    errors = contact_errors(klayout_facts("draw_primitives.py", copy, tmp_path))
    assert len(errors) == 5 and all("0.17" in e for e in errors)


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


def test_off_centre_gate_contact_keeps_its_head_on_the_gate(facts):
    # centred on the contact, a 10 um head reached 4.7 um past the gate's end into the next tile
    fact = facts["off centre contact"]
    assert fact["poly"] == fact["gate"]
    assert "off the gate" in fact["refused"]


# ring contacts inside their Activ band

def ring_contacts(root):
    run = subprocess.run([sys.executable, str(ROOT / "tests/cases/ring_contacts.py"), str(root)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines and lines[-1].startswith("contacts ") and int(lines[-1].split()[1]) > 0, lines
    return lines[:-1]


def test_every_ring_contact_lies_inside_its_band():
    assert ring_contacts(ROOT) == []


def test_a_contact_outside_the_band_is_seen(tmp_path):
    copy = patched_copy("ring_contact_outside_band.patch", tmp_path / "copy")
    outside = ring_contacts(copy)
    assert outside and all("outside its band" in line for line in outside)
