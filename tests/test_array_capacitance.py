import importlib.util
import tomllib

import pytest

from conftest import ROOT

from cirmap.blocks.dac import segmentation

CASES = ROOT / "tests/cases/array_capacitance"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


capacitance = load("array_capacitance", ROOT / "benches/dac/array_capacitance.py")
exits = load("draw_exits", CASES / "draw_exits.py")


def known():
    return (CASES / "known.spice").read_text()


def ratio_row():
    config = tomllib.loads((ROOT / "signoff/dac.toml").read_text())
    return next(row for row in config["spec"] if row["name"] == "array_s_vss_hand")


@pytest.fixture
def two_units(monkeypatch):
    monkeypatch.setattr(segmentation, "UNITS", 2)


@pytest.fixture
def exits_gds(tmp_path):
    return exits.draw(tmp_path / "exits.gds")


def test_hand_sums_of_the_known_netlist():
    # VBP to VSS: 0.5 fF + 0.25 fF, in either net order; VBP to VDD is left out
    # S nets: (100 + 101 + ... + 133) aF = 34 x 116.5 aF = 3.961 fF, plus 0.2 fF more on S3,
    # which makes S3 the largest at 103 aF + 0.2 fF, above S33's 133 aF
    values = capacitance.figures(known())
    assert values["vbp_vss_ff"] == pytest.approx(0.75)
    assert values["s_vss_ff"] == pytest.approx(3.961 + 0.2)
    assert values["s_vss_max_ff"] == pytest.approx(0.303)


@pytest.mark.parametrize("first, second", [("0.9f", "0.4f"), ("0.4f", "0.9f")])
def test_largest_s_net_in_either_order(first, second):
    text = known().replace("Cs5 S5 VSS 105a", f"Cs5 S5 VSS {first}") \
                  .replace("Cs6 S6 VSS 106a", f"Cs6 S6 VSS {second}")
    assert capacitance.figures(text)["s_vss_max_ff"] == pytest.approx(0.9)


@pytest.mark.parametrize("change, message", [
    (("C0 VBP VSS 0.5f", "C0 VBP VSS 0.5q"), "is not a capacitance"),
    (("C0 VBP VSS 0.5f", "C0 VBP VSS"), "too few nodes"),
    (("Cs33 S33 VSS 133a", ""), "no capacitance on S33"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(capacitance.CapacitanceError, match=message):
        capacitance.figures(known().replace(*change))


def test_netlist_cut_at_any_line_fails():
    lines = known().splitlines(keepends=True)
    assert lines[-1] == ".ends\n"
    for count in range(len(lines)):
        with pytest.raises(capacitance.CapacitanceError, match="no .subckt|has no .ends"):
            capacitance.figures("".join(lines[:count]))


@pytest.mark.parametrize("change, message", [
    ((".subckt dac_array", ".subckt dac_arrays"), "no .subckt dac_array"),
    (("Cy S0 S1 27.6f", "Cy S0 S1 27.6.1f"), "'27.6.1f' is not a capacitance"),
    (("Cy S0 S1 27.6f", "Cy S0 S1 -27.6f"), "a capacitance of -2.76e-14 F"),
    (("Cy S0 S1 27.6f", "Vy S0 S1 27.6f"), "cannot read 'Vy"),
    (("X0 S0 VBP VDD VDD", "X0 w=1 S0 VBP VDD VDD"), "a parameter before the nodes"),
])
def test_unread_netlist_fails(change, message):
    assert known().count(change[0]) == 1
    with pytest.raises(capacitance.CapacitanceError, match=message):
        capacitance.figures(known().replace(*change))


def test_main_refuses_a_cut_netlist(capsys, tmp_path, two_units, exits_gds):
    path = tmp_path / "cut.spice"
    path.write_text("".join(known().splitlines(keepends=True)[:-3]))
    assert capacitance.main([str(path), "--layout", str(exits_gds)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "dac_array has no .ends" in captured.err


def test_netlist_without_capacitors_fails():
    text = "\n".join(line for line in known().splitlines() if not line.startswith("C"))
    with pytest.raises(capacitance.CapacitanceError, match="no capacitor"):
        capacitance.figures(text)


def test_main_prints_figures_and_fails_without_a_netlist(capsys, tmp_path, monkeypatch,
                                                         two_units, exits_gds):
    layout = ["--layout", str(exits_gds)]
    assert capacitance.main([str(CASES / "known.spice")] + layout) == 0
    out = capsys.readouterr().out
    assert "vbp_vss_ff = 0.75\n" in out
    # S0 and S1 carry 100 aF and 101 aF, over the hand figure of the two exits below
    assert "s_vss_ratio = 0.689" in out
    assert capacitance.main([str(tmp_path / "missing.spice")] + layout) == 1
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert capacitance.main(layout) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_pieces_of_a_net_count_as_the_net():
    # the netlist extracted with wire resistance names pieces S3__label3xn1 and so on
    text = known().replace("Cx S3 VSS 0.2f", "Cx S3__label3xn1 VSS__label0 0.2f\nCz S3 S3__label3xn1 9f")
    values = capacitance.figures(text)
    assert values["s_vss_ff"] == pytest.approx(3.961 + 0.2)
    assert values["s_vss_max_ff"] == pytest.approx(0.303)


def test_units_come_from_the_segmentation(two_units):
    # with two units only S0 and S1 count, 100 aF + 101 aF
    text = "\n".join(line for line in known().splitlines()
                     if not line.startswith("Cs") or line.split()[1] in ("S0", "S1"))
    assert capacitance.figures(text)["s_vss_ff"] == pytest.approx(0.201)


def test_hand_figure_of_two_exits(exits_gds):
    # F(c, s) = (2/pi) atan(0.02 c s): F(67.225, 0.51) = 0.3826, F(67.225, 8) = 0.9410,
    # F(18.18, 8) = 0.7892, F(35.015, 8) = 0.8876, F(18.18, 1.565) = 0.3293,
    # F(67.225, 1.565) = 0.7176
    # each exit: 67.225 x 0.2 x 0.30 + 31.073 x 0.2 x 0.3826 + 18.18 x 0.2 x 0.27 + 34.798 x 0.2
    #   = 4.034 + 2.378 + 0.982 + 6.960 = 14.353 aF
    # the outer sides: 34.798 x 0.27 + 49.543 x 0.30 x 0.9410 + 34.798 x 0.30 x 0.2108
    #   = 9.395 + 13.986 + 2.201 = 25.582 aF
    # the sides facing each other 1.565 um apart: 34.798 x 0.27 x 0.3293 + 49.543 x 0.30 x 0.7176
    #   = 3.094 + 10.665 = 13.759 aF
    # exits 2 x (14.353 + 25.582 + 13.759) = 107.39 aF
    # free edges over the well: Metal2 9.2 + 8.2 + 0.2 of S0 and 1.0 + 0.2 of S1 = 18.8 um,
    # Metal1 5.0 + 5.0 + 0.2 + 0.2 = 10.4 um of S0's branch, whose bottom end is 8.36 um above
    # the shield; tail 18.8 x 34.798 x 0.2108 + 10.4 x 39.585 x 0.1124 = 137.90 + 46.29 = 184.20 aF
    # 291.59 aF in all; Magic, run once on this layout outside the tests, gives 291.9 aF
    hand = capacitance.hand_figure(exits_gds, ["S0", "S1"], capacitance.magic_coefficients())
    assert hand["s_vss_hand_exits_ff"] == pytest.approx(0.10739, abs=2e-5)
    assert hand["s_vss_hand_tail_ff"] == pytest.approx(0.18420, abs=2e-5)
    assert hand["s_vss_hand_ff"] == pytest.approx(0.29159, abs=2e-5)


def test_hand_figure_is_the_same_mirrored(tmp_path, exits_gds):
    # S1 left of S0: the free and the facing side change places
    mirrored = exits.draw(tmp_path / "mirrored.gds", mirror=True)
    magic = capacitance.magic_coefficients()
    assert capacitance.hand_figure(mirrored, ["S0", "S1"], magic)["s_vss_hand_ff"] == \
        pytest.approx(capacitance.hand_figure(exits_gds, ["S0", "S1"], magic)["s_vss_hand_ff"])


@pytest.mark.parametrize("bound, step", [("min", -1), ("min", 1), ("max", -1), ("max", 1)])
def test_ratio_just_past_each_bound(bound, step):
    # Cx on S3 sets the extracted sum to 3.961 fF + Cx, so that it lands 0.001 of the hand figure
    # inside or outside the row's bound
    row = ratio_row()
    hand = 5.0 if bound == "min" else 3.4
    target = row[bound] + step * 0.001
    extra_af = (target * hand - 3.961) * 1000
    text = known().replace("Cx S3 VSS 0.2f", f"Cx S3 VSS {extra_af:.4f}a")
    values = capacitance.figures(text, {"s_vss_hand_ff": hand})
    assert values["s_vss_ratio"] == pytest.approx(target)
    inside = (step > 0) if bound == "min" else (step < 0)
    assert (row["min"] <= values["s_vss_ratio"] <= row["max"]) == inside


def test_missing_or_garbled_layout_fails(tmp_path, two_units):
    magic = capacitance.magic_coefficients()
    with pytest.raises(capacitance.CapacitanceError, match="there is no layout"):
        capacitance.hand_figure(tmp_path / "missing.gds", ["S0", "S1"], magic)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS stream\n")
    with pytest.raises(capacitance.CapacitanceError, match="cannot read the layout"):
        capacitance.hand_figure(garbled, ["S0", "S1"], magic)
    assert capacitance.main([str(CASES / "known.spice"), "--layout", str(garbled)]) == 1


def test_layout_without_a_net_or_with_a_wide_exit_fails(tmp_path, exits_gds):
    magic = capacitance.magic_coefficients()
    with pytest.raises(capacitance.CapacitanceError, match="has no net S2"):
        capacitance.hand_figure(exits_gds, ["S0", "S1", "S2"], magic)
    shapes = [(name, (11.765, -0.57, 12.065, 1.0)) if box[0] == 11.765 else (name, box)
              for name, box in exits.SHAPES]
    wide = exits.draw(tmp_path / "wide.gds", shapes=shapes)
    with pytest.raises(capacitance.CapacitanceError, match="exit of S1 is 0.3 um wide"):
        capacitance.hand_figure(wide, ["S0", "S1"], magic)


@pytest.mark.parametrize("change, message", [
    (("defaultperimeter   allm2 metal2 34.798", ""), "has no defaultperimeter allm2 metal2"),
    (("defaultareacap     allm1 metal1 35.015", "defaultareacap     allm1 metal1 35.0x5"),
     "is not a number"),
    (("sidehalo 8", "sidehalo 8\n sidehalo 9"), "sidehalo is given twice"),
])
def test_garbled_magic_rules_fail(tmp_path, change, message):
    text = (capacitance.tech.kit_root() / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    assert text.count(change[0]) == 1
    path = tmp_path / "extract.tech"
    path.write_text(text.replace(*change))
    with pytest.raises(capacitance.CapacitanceError, match=message):
        capacitance.magic_coefficients(path)
    with pytest.raises(capacitance.CapacitanceError, match="cannot read the Magic"):
        capacitance.magic_coefficients(tmp_path / "missing.tech")
