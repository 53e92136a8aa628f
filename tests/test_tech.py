import subprocess

import pytest

from cirmap import sim, tech
from cirmap.tech import TechError
from conftest import ROOT


@pytest.fixture(autouse=True)
def fresh_tables():
    tech._load.cache_clear()
    tech._layer_table.cache_clear()
    yield
    tech._load.cache_clear()
    tech._layer_table.cache_clear()


def test_rule_read_from_kit_table():
    assert tech.rule("NW_e1") == pytest.approx(0.62)
    assert tech.rule("M1_a") == pytest.approx(0.16)
    assert tech.rule("Cnt_a") == pytest.approx(0.16)


def test_rule_missing_from_kit_table_fails_loudly():
    with pytest.raises(TechError, match="rule NOKIT_z is not in the kit's rule table"):
        tech.rule("NOKIT_z")


@pytest.mark.parametrize("case, message", [
    ("rules_missing_section.json", "has no 'drc_rules' section"),
    ("rules_garbled.json", "cannot read the kit table"),
    ("does_not_exist.json", "cannot read the kit table"),
])
def test_bad_rule_table_fails(root, monkeypatch, case, message):
    monkeypatch.setenv("CIRMAP_RULE_TABLE", str(root / "tests/cases" / case))
    with pytest.raises(TechError, match=message):
        tech.rule("M1_a")


def test_rule_that_is_not_a_number_fails(root, monkeypatch):
    monkeypatch.setenv("CIRMAP_RULE_TABLE", str(root / "tests/cases/rules_text_value.json"))
    with pytest.raises(TechError, match="not a number"):
        tech.rule("M1_a")


def test_device_parameter_missing_fails():
    with pytest.raises(TechError, match="parameter nokit_minW is not in the kit's device table"):
        tech.device_length("nokit_minW")


def test_model_names_match_kit_table():
    assert tech.model("pmosHV") == "sg13_hv_pmos"
    assert tech.model("nmosHV") == "sg13_hv_nmos"
    with pytest.raises(TechError):
        tech.model("nokit")


def test_snap_to_grid():
    assert tech.snap(0.1234) == pytest.approx(0.125)
    assert tech.snap_up(0.1201) == pytest.approx(0.125)
    assert tech.snap_up(0.12) == pytest.approx(0.12)


def test_layers_read_from_kit_properties():
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("Metal1") == tech.layer("Metal1.drawing") == (8, 0)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("Metal1.text") == (8, 25)
    assert tech.layer("ThickGateOx") == (44, 0)
    assert not hasattr(tech, "LAYERS")


def test_layer_the_kit_does_not_have_fails():
    with pytest.raises(TechError, match="have no layer nokit.drawing"):
        tech.layer("nokit")
    with pytest.raises(TechError, match="have no layer Metal1.nokit"):
        tech.layer("Metal1.nokit")


@pytest.mark.parametrize("case, message", [
    ("layers_garbled.lyp", "cannot read the kit's layer properties"),
    ("layers_bad_source.lyp", "has no number/datatype source: 'Metal1@1'"),
    ("layers_twice.lyp", "gives layer Metal1.drawing twice"),
    ("does_not_exist.lyp", "cannot read the kit's layer properties"),
])
def test_bad_layer_properties_fail(root, monkeypatch, case, message):
    monkeypatch.setenv("CIRMAP_LAYER_TABLE", str(root / "tests/cases" / case))
    with pytest.raises(TechError, match=message):
        tech.layer("Activ")


def test_device_lengths_read_with_their_prefix():
    assert tech.device_length("pmosHV_minW") == pytest.approx(0.30)
    assert tech.device_length("rhigh_maxL") == pytest.approx(1000.0)
    assert tech.device_length("ntap1_maxLW") == pytest.approx(10000.0)


# the kit named in PDK

def test_another_kit_in_pdk_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(tech.TechError, match="PDK is nokit, but CIRMAP is drawn for ihp-sg13g2"):
        tech.kit_root()
    with pytest.raises(tech.TechError, match="PDK is nokit"):
        sim.run("* refused\n.end\n", tmp_path)
    assert not (tmp_path / "run.sp").exists()


@pytest.mark.parametrize("named", [None, "", "ihp-sg13g2"])
def test_this_kit_or_none_in_pdk_is_taken(monkeypatch, named):
    if named is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", named)
    assert tech.kit_root().name == "ihp-sg13g2"


def test_makefile_refuses_another_kit():
    run = subprocess.run(["make", "-n", "all", "PDK=nokit"], cwd=ROOT, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode != 0
    assert "PDK is nokit, but CIRMAP is drawn for ihp-sg13g2 alone" in run.stderr
