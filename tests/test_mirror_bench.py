import cmath
import importlib.util
import math
import random

import pytest

from cirmap import cells, sim
from cirmap.blocks.dac import array, mirror  # noqa: F401
from cirmap.blocks.dac.segmentation import UNITS
from conftest import DAC_CORNERS, ROOT
from planted import patched_deck

CASES = ROOT / "tests/cases/settling"


@pytest.fixture(scope="module")
def settling():
    path = ROOT / "benches/dac/settling.py"
    spec = importlib.util.spec_from_file_location("settling", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def step_record(tau, start=20e-6, stop=420e-6, before=20e-6, after=10e-6, rising=False,
                spacing=1e-6):
    """An array current stepping by 10 uA at start and settling with one time constant."""
    times = [index * spacing for index in range(int(round(stop / spacing)) + 1)]
    current = [before if t < start else after + (before - after) * math.exp(-(t - start) / tau)
               for t in times]
    drive = [2.5e-6 if t < start else 1.25e-6 for t in times]
    if rising:
        current = [before + after - value for value in current]
    return times, current, drive


def write_record(path, times, *columns):
    lines = []
    for index, time in enumerate(times):
        lines.append(" ".join(f"{time:.9e} {column[index]:.9e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


# settling time
def test_settling_time_of_one_exponential(settling):
    # 10 uA settling to 39 nA takes tau x ln(10 uA / 39 nA) = 5.547 tau
    times, current, _ = step_record(15e-6)
    result = settling.settling_time(times, current, 20e-6, current[-1])
    assert result == pytest.approx(15e-6 * math.log(10e-6 / 39e-9), rel=2e-3)


def test_settling_just_past_the_bound_reads_past_it(settling):
    tau = 100.5e-6 / math.log(10e-6 / 39e-9)
    times, current, _ = step_record(tau, stop=600e-6)
    assert 100e-6 < settling.settling_time(times, current, 20e-6, current[-1]) < 101e-6


def test_rising_and_falling_steps_settle_alike(settling):
    falling = step_record(15e-6)
    rising = step_record(15e-6, rising=True)
    assert rising[1][-1] > rising[1][0] and falling[1][-1] < falling[1][0]
    assert settling.settling_time(rising[0], rising[1], 20e-6, rising[1][-1]) == pytest.approx(
        settling.settling_time(falling[0], falling[1], 20e-6, falling[1][-1]), rel=1e-6)


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_the_last_excursion_sets_the_time(settling, order):
    # two excursions out of the band, 300 nA and 60 nA, in both orders: the later one counts
    times = [index * 1e-6 for index in range(200)]
    current = [10e-6] * 200
    first, second = (300e-9, 60e-9) if order == "large first" else (60e-9, 300e-9)
    current[30] += first
    current[80] += second
    result = settling.settling_time(times, current, 0.0, 10e-6)
    assert 80e-6 < result < 81e-6


def test_a_current_that_never_leaves_the_band_fails(settling):
    times = [index * 1e-6 for index in range(100)]
    with pytest.raises(settling.SettlingError, match="never leaves the band"):
        settling.settling_time(times, [10e-6] * 100, 20e-6, 10e-6)


def test_a_current_still_outside_at_the_end_fails(settling):
    times, current, _ = step_record(15e-6, stop=60e-6)
    with pytest.raises(settling.SettlingError, match="at the end of the run"):
        settling.settling_time(times, current, 20e-6, 10e-6)


def test_a_run_too_short_for_its_final_value_fails(settling):
    times, current, _ = step_record(40e-6, stop=150e-6)
    with pytest.raises(settling.SettlingError, match="too short"):
        settling.final_value(times, current, 20e-6)


# time constant
@pytest.mark.parametrize("rising", [False, True])
def test_fitted_time_constant(settling, rising):
    times, current, _ = step_record(13e-6, rising=rising)
    fitted = settling.time_constant(times, current, 20e-6, current[-1])
    assert fitted == pytest.approx(13e-6, rel=5e-3)


def test_fit_takes_the_step_from_its_largest_departure(settling):
    # an exponential with a 1 uA spike at its start: the window scales with the spike, so the fit
    # finds too few samples rather than a wrong slope
    times, current, _ = step_record(13e-6)
    spiked = list(current)
    spiked[times.index(21e-6)] += 1e-3
    with pytest.raises(settling.SettlingError, match="too few to fit"):
        settling.time_constant(times, spiked, 20e-6, current[-1])


def test_a_current_moving_away_fails_the_fit(settling):
    times = [index * 1e-6 for index in range(100)]
    current = [10e-6 + 1e-9 * math.exp(t / 20e-6) for t in times]
    with pytest.raises(settling.SettlingError):
        settling.time_constant(times, current, 0.0, 10e-6)


# the step file
def test_step_file_reads_back(settling, tmp_path):
    times, current, drive = step_record(13e-6)
    write_record(tmp_path / "step.txt", times, current, [2.0] * len(times), drive)
    read_times, (read_current, _, read_drive) = settling.read_columns(tmp_path / "step.txt", 3)
    assert read_times == pytest.approx(times) and read_current == pytest.approx(current)
    assert settling.step_time(read_times, read_drive) == pytest.approx(20e-6, abs=1.01e-6)


@pytest.mark.parametrize("name, message", [("garbled.txt", "not a row of numbers"),
                                           ("short_row.txt", "expected 6"),
                                           ("absent.txt", "cannot read")])
def test_bad_step_files_fail(settling, name, message):
    with pytest.raises(settling.SettlingError, match=message):
        settling.read_columns(CASES / name, 3)


def test_a_step_file_going_back_in_time_fails(settling, tmp_path):
    times, current, drive = step_record(13e-6)
    times[50] = times[10]
    write_record(tmp_path / "step.txt", times, current, current, drive)
    with pytest.raises(settling.SettlingError, match="does not increase"):
        settling.read_columns(tmp_path / "step.txt", 3)


def test_a_drive_that_never_steps_fails(settling):
    with pytest.raises(settling.SettlingError, match="never steps"):
        settling.step_time([0, 1e-6, 2e-6], [2.5e-6] * 3)


# netlists
def mirror_cells(change=None):
    text = (CASES / "mirror_cells.spice").read_text()
    if change:
        assert text.count(change[0]) == 1
        text = text.replace(*change)
    return text


def test_vbp_load_counts_gates_wiring_and_the_resistor(settling):
    elements = settling.cell_elements(mirror_cells())
    wiring, gates, (far_end, resistor) = settling.vbp_load(elements)
    # 1 fF and 2 fF leave VBP, the 50 fF between its own pieces does not count
    assert wiring == pytest.approx(3e-15)
    assert gates == {(600, 10000): 3, (10000, 10000): 1}
    assert far_end == "VBPR" and resistor.params["l"] == "37u" and resistor.params["b"] == "9"
    assert settling.diode_count(elements, far_end) == 2


def test_two_resistors_on_vbp_fail(settling):
    elements = settling.cell_elements(mirror_cells(("XRSC IREF VBC", "XRSC IREF VBP")))
    with pytest.raises(settling.SettlingError, match="found 2 poly resistors"):
        settling.vbp_load(elements)


def test_no_reference_diode_fails(settling):
    with pytest.raises(settling.SettlingError, match="no diode-connected"):
        settling.diode_count(settling.cell_elements(mirror_cells()), "NOWHERE")


def test_spice_numbers(settling):
    assert settling.spice_number("5f") == pytest.approx(5e-15)
    assert settling.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert settling.spice_number("4.22538e-15") == pytest.approx(4.22538e-15)
    with pytest.raises(settling.SettlingError):
        settling.spice_number("VBP")


# the resistors by hand against the kit's models
RESISTORS = {"rhigh": (37e-6, 9, "rhigh w=0.5u l=37u b=9"),
             "rppd": (34.8e-6, 60, "rppd w=0.5u l=34.8u b=60")}


@pytest.mark.parametrize("kind", sorted(RESISTORS))
@pytest.mark.parametrize("corner, temp", [("ss", -40), ("ff", 125)])
def test_resistor_by_hand_matches_the_model(settling, tmp_path, kind, corner, temp):
    length, bends, line = RESISTORS[kind]
    header = sim.corner_header(dict(DAC_CORNERS[corner], temp=temp))
    deck = (CASES / "rhigh.sp").read_text().replace("rhigh w=0.5u l=37u b=9", line)
    figures = sim.run(deck, tmp_path, {"corner.inc": header})
    model = settling.kit_resistor(kind, settling.res_corner(corner))
    hand = settling.resistor_ohm(model, 0.5e-6, length, bends, temp)
    assert hand == pytest.approx(sim.figure(figures, "rhigh_ohm"), rel=2e-3)


# rhigh falls with temperature and rppd rises, so their slow and fast ends take opposite
# temperatures
@pytest.mark.parametrize("kind, slow_temp, fast_temp, spread",
                         [("rhigh", -40, 125, 2.44), ("rppd", 125, -40, 1.26)])
def test_spread_over_the_resistor_ends(settling, kind, slow_temp, fast_temp, spread):
    length, bends, _ = RESISTORS[kind]
    slow = settling.resistor_ohm(settling.kit_resistor(kind, "wcs"), 0.5e-6, length, bends, slow_temp)
    fast = settling.resistor_ohm(settling.kit_resistor(kind, "bcs"), 0.5e-6, length, bends, fast_temp)
    assert slow / fast == pytest.approx(spread, rel=0.01)


def test_an_unknown_resistor_fails(settling):
    with pytest.raises(settling.SettlingError, match="no hand model of the poly resistor rsil"):
        settling.kit_resistor("rsil", "typ")


def test_an_unknown_corner_fails(settling):
    with pytest.raises(settling.SettlingError, match="no corner nokit"):
        settling.res_corner("nokit")
    with pytest.raises(settling.SettlingError, match="no section res_nokit"):
        settling.kit_resistor("rhigh", "nokit")


# the bench on the schematic array, hand time constant against the fit
def mirror_deck(text=None):
    deck = text or (ROOT / "benches/dac/mirror.sp").read_text()
    return deck.replace(".option rshunt", ".include corner.inc\n.include cells.spice\n.option rshunt", 1)


def without_step(deck):
    """The deck's operating point and AC runs alone."""
    head, marker, _ = deck.partition("* IREF step")
    assert marker, "the deck has no IREF step"
    return head + ".endc\n.end\n"


def schematic_cells():
    return cells.named("dac_mirror").circuit.spice() + cells.named("dac_array").circuit.spice()


def run_cells(deck, folder, netlist, corner="ss"):
    files = {"corner.inc": sim.corner_header(DAC_CORNERS[corner]), "cells.spice": netlist}
    return sim.run(deck, folder, files)


def test_hand_time_constant_meets_the_fit_at_ss_cold(settling, tmp_path):
    header = sim.corner_header(dict(DAC_CORNERS["ss"], temp=-40))
    sim.run(mirror_deck(), tmp_path, {"corner.inc": header, "cells.spice": schematic_cells()})
    (tmp_path / "run.log").write_text((tmp_path / "run.out").read_text())
    result = settling.mirror(tmp_path, "ss", -40)
    assert result["lsb_gates"] == 256 and result["decoupling_gates"] == 12
    assert result["tau_hand_us"] == pytest.approx(result["tau_sim_us"], rel=0.03)
    # 5.54 time constants from a 10 uA step to 39 nA
    assert result["settle_us"] == pytest.approx(5.54 * result["tau_sim_us"], rel=0.05)


# repeatable figures
FIGURES = {"full_scale_ua", "full_scale_ratio", "vbp_v", "vbc_v", "lsb_gate_ff", "decoupling_ff",
           "diode_gm_us", "array_ripple_pct", "ideal_bias_ripple_pct", "bias_ripple_pct"}


def reordered(netlist, seed):
    """The same cells with the lines of each subcircuit shuffled, as another extraction orders them."""
    rng = random.Random(seed)
    lines, body = [], None
    for line in netlist.replace("\n+", " ").splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".ends":
            rng.shuffle(body)
            lines += body
            body = None
        if body is None:
            lines.append(line)
        else:
            body.append(line)
        if word == ".subckt":
            body = []
    if body is not None:
        raise ValueError("a subcircuit has no .ends")
    return "\n".join(lines) + "\n"


def test_two_runs_print_the_same_figures(tmp_path):
    deck, netlist = without_step(mirror_deck()), schematic_cells()
    first = run_cells(deck, tmp_path / "first", netlist)
    assert set(first) == FIGURES
    assert run_cells(deck, tmp_path / "second", netlist) == first


# KLU read the full scale 1.5e-5 apart on two extractions of one array that differed in their
# node order alone. Sparse holds these figures within about 1e-8 of each other.
@pytest.mark.parametrize("seed", [7, 8])
def test_figures_do_not_follow_the_node_order(tmp_path, seed):
    deck, netlist = without_step(mirror_deck()), schematic_cells()
    given = run_cells(deck, tmp_path / "given", netlist)
    other = run_cells(deck, tmp_path / "reordered", reordered(netlist, seed))
    assert set(other) == FIGURES
    for name, value in given.items():
        assert other[name] == pytest.approx(value, rel=1e-7, abs=1e-12), name


def test_reordering_keeps_every_line():
    netlist = schematic_cells()
    shuffled = reordered(netlist, 7)
    assert shuffled != netlist.replace("\n+", " ")
    assert sorted(shuffled.splitlines()) == sorted(netlist.replace("\n+", " ").splitlines())
    with pytest.raises(ValueError, match="no .ends"):
        reordered(".subckt cut A B\nR1 A B 1k\n", 7)


# the three ripple figures on stand-in cells of known transconductance
OMEGA = 2 * math.pi * 1e6
FEED, BIAS, BIAS_C = 400e3, 1e6, 10e-12
IREF_C, VBP_C = 100e-15, 5e-15
UNIT_GM = [10e-9 * (unit + 1) for unit in range(UNITS)]
UNIT_C = [2e-18 * (unit + 1) for unit in range(UNITS)]


def stand_in_cells():
    nets = " ".join(f"S{unit}" for unit in range(UNITS))
    units = "".join(f"G{unit} VDD S{unit} VDD VBP {gm:.6g}\nC{unit} S{unit} VSS {c:.6g}\n"
                    for unit, (gm, c) in enumerate(zip(UNIT_GM, UNIT_C)))
    return (f".subckt dac_mirror VDD VSS IREF VBP VBC\nRfeed VDD IREF {FEED:g}\n"
            f"Rbias IREF VBP {BIAS:g}\nCbias VBP VDD {BIAS_C:g}\nRcascode IREF VBC {BIAS:g}\n"
            f".ends dac_mirror\n.subckt dac_array VDD VSS VBP {nets}\n{units}.ends dac_array\n")


def hand_ripple(iref):
    """The deck's three ripple figures by hand, 1 V of AC on VDD taken as 100 mV."""
    full_scale = sum(UNIT_GM) * iref * FEED

    def array_current(ideal):
        # nodal equations of IREF and VBP, with the deck's own capacitors and its AC follower
        a, b = 1 / FEED + 1 / BIAS + 1j * OMEGA * IREF_C, -1 / BIAS
        c, d = -1 / BIAS, 1 / BIAS + 1j * OMEGA * (BIAS_C + VBP_C + ideal)
        e, f = 1 / FEED, 1j * OMEGA * (BIAS_C + ideal)
        vbp = (a * f - c * e) / (a * d - b * c)
        return sum(UNIT_GM) * (1 - vbp) - 1j * OMEGA * sum(UNIT_C)

    through_bias, ideal = array_current(1e-21), array_current(1.0)
    share = 0.1 / full_scale * 100
    return {"array_ripple_pct": abs(through_bias) * share,
            "ideal_bias_ripple_pct": abs(ideal) * share,
            "bias_ripple_pct": abs(through_bias - ideal) * share}, full_scale


def stand_in_figures(deck, folder):
    return run_cells(without_step(mirror_deck(deck)), folder, stand_in_cells(), corner="tt")


def test_ripple_figures_of_the_stand_in_cells(tmp_path):
    hand, full_scale = hand_ripple(DAC_CORNERS["tt"]["params"]["iref"])
    figures = stand_in_figures(None, tmp_path)
    assert figures["full_scale_ua"] == pytest.approx(full_scale * 1e6, rel=1e-3)
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


def test_ideal_bias_leaves_the_s_nets_capacitance_alone():
    # 1.19 fF at 1 MHz under 100 mV against 5.95 uA
    hand, full_scale = hand_ripple(2.5e-6)
    assert full_scale == pytest.approx(5.95e-6)
    assert hand["ideal_bias_ripple_pct"] == pytest.approx(OMEGA * 1.19e-15 * 0.1 / 5.95e-6 * 100)


def test_a_doubled_ideal_bias_figure_is_seen(tmp_path):
    deck = patched_deck("mirror_ideal_ripple_doubled.patch", "benches/dac/mirror.sp", tmp_path)
    hand, _ = hand_ripple(DAC_CORNERS["tt"]["params"]["iref"])
    figures = stand_in_figures(deck, tmp_path / "run")
    assert figures["ideal_bias_ripple_pct"] == pytest.approx(2 * hand["ideal_bias_ripple_pct"],
                                                             rel=1e-3)
    assert figures["bias_ripple_pct"] == pytest.approx(hand["bias_ripple_pct"], rel=1e-3)


def test_post_script_without_a_folder_fails(settling, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settling.main(["mirror"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_post_script_on_a_garbled_step_fails(settling, tmp_path, capsys):
    (tmp_path / "mirror_step.txt").write_text((CASES / "garbled.txt").read_text())
    assert settling.main(["mirror", "--folder", str(tmp_path), "--corner", "tt",
                          "--temp", "27"]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


# a whole run folder: the step record, the cells, the deck that ran and its log
def deck(stop="420u", change=None):
    text = (CASES / "transient.sp").read_text().replace("420u", stop)
    return text.replace(*change) if change else text


def mirror_folder(folder, stop=420e-6, spacing=1e-6, cells=None, log=None, run=None):
    times, current, drive = step_record(13e-6, stop=stop, spacing=spacing)
    write_record(folder / "mirror_step.txt", times, current, [2.0] * len(times), drive)
    (folder / "cells.spice").write_text(cells or mirror_cells())
    (folder / "run.sp").write_text(run or deck())
    (folder / "run.log").write_text(log or (CASES / "mirror_figures.txt").read_text())
    return folder


def post(settling, folder, *extra):
    return settling.main(["mirror", "--folder", str(folder), "--corner", "tt", *extra])


def test_whole_folder_gives_every_figure(settling, tmp_path, capsys):
    assert post(settling, mirror_folder(tmp_path), "--temp", "27") == 0
    printed = capsys.readouterr().out
    for name in ("settle_us", "tau_sim_us", "tau_hand_us", "tau_ratio", "r_hand_mohm"):
        assert f"\n{name} = " in "\n" + printed


def test_step_record_cut_short_fails(settling, tmp_path, capsys):
    # the review's record, cut at 175.6 of 420 us, after the current had settled
    assert post(settling, mirror_folder(tmp_path, stop=175.6e-6, spacing=0.4e-6), "--temp", "27") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "mirror_step.txt ends at 175.6 us, short of the deck's stop time of 420 us" in captured.err


@pytest.mark.parametrize("shift, passes", [(-2e-6, False), (-0.5e-6, True), (0.5e-6, True),
                                           (2e-6, False)])
def test_record_end_just_inside_and_past_the_stop_time(settling, tmp_path, shift, passes):
    # the record ends at 420 us and the deck stops at 420 us x (1 - shift)
    times, current, drive = step_record(13e-6)
    write_record(tmp_path / "mirror_step.txt", times, current, current, drive)
    (tmp_path / "run.sp").write_text(deck(f"{420 * (1 - shift):.9g}u"))
    if passes:
        assert settling.record(tmp_path, "mirror_step.txt", 3)[0][-1] == pytest.approx(420e-6)
    else:
        with pytest.raises(settling.SettlingError, match="short of the deck's|past the deck's"):
            settling.record(tmp_path, "mirror_step.txt", 3)


def test_record_cut_at_its_start_fails(settling, tmp_path):
    times, current, drive = step_record(13e-6)
    write_record(tmp_path / "mirror_step.txt", times[5:], current[5:], current[5:], drive[5:])
    (tmp_path / "run.sp").write_text(deck())
    with pytest.raises(settling.SettlingError, match="starts at 5 us, not at the deck's 0 us"):
        settling.record(tmp_path, "mirror_step.txt", 3)


@pytest.mark.parametrize("change, message", [
    (("tran 0.1u 420u 0 1u", "tran 0.1u 420u 0 1u\ntran 0.1u 100u"), "runs 2 transients, not one"),
    (("tran 0.1u 420u 0 1u", "* no transient"), "runs 0 transients, not one"),
    (("tran 0.1u 420u 0 1u", "tran 0.1u"), "the transient has no stop time"),
    (("tran 0.1u 420u 0 1u", "tran 0.1u {tstop}"), "'{tstop}' is not a SPICE number"),
    (("tran 0.1u 420u 0 1u", "tran 0.1u 420u 420u"), "runs from 0.00042 to 0.00042 s"),
])
def test_deck_without_one_readable_transient_fails(settling, tmp_path, change, message):
    mirror_folder(tmp_path, run=deck(change=change))
    with pytest.raises(settling.SettlingError, match=message):
        settling.record(tmp_path, "mirror_step.txt", 3)


def test_stop_time_comes_from_the_deck_that_ran(settling):
    assert settling.transient_span(deck()) == (0.0, pytest.approx(420e-6))
    assert settling.transient_span(deck("200u")) == (0.0, pytest.approx(200e-6))
    dotted = deck(change=("tran 0.1u 420u 0 1u", "")).replace(".end\n", ".tran 1u 1m 10u uic\n.end\n")
    assert settling.transient_span(dotted) == (pytest.approx(10e-6), pytest.approx(1e-3))


def test_folder_without_its_deck_fails(settling, tmp_path, capsys):
    (mirror_folder(tmp_path) / "run.sp").unlink()
    assert post(settling, tmp_path, "--temp", "27") == 1
    assert "cannot read the deck" in capsys.readouterr().err


# figures of the run log
@pytest.mark.parametrize("word", ["inf", "nan", "-inf", "0", "-0.33", "1e999", "0.33.1", "1_0"])
def test_diode_gm_that_is_not_a_positive_number_fails(settling, tmp_path, capsys, word):
    log = (CASES / "mirror_figures.txt").read_text().replace("3.31303936e-01", word)
    assert post(settling, mirror_folder(tmp_path, log=log), "--temp", "27") == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "diode_gm_us = " in captured.err


@pytest.mark.parametrize("word, passes", [("-1e-300", False), ("0", False), ("1e-300", True)])
def test_printed_figure_just_past_zero(settling, word, passes):
    if passes:
        assert settling.printed(f"x = {word}\n", "x") == pytest.approx(float(word))
    else:
        with pytest.raises(settling.SettlingError, match="is not above zero"):
            settling.printed(f"x = {word}\n", "x")


def test_figure_printed_twice_fails(settling):
    with pytest.raises(settling.SettlingError, match="printed x 2 times"):
        settling.printed("x = 1\nx = 2\n", "x")


# the temperature
@pytest.mark.parametrize("word", ["nan", "inf", "-273.15", "-273.16", "warm", "1_0"])
def test_bad_temperature_fails(settling, tmp_path, capsys, word):
    assert post(settling, mirror_folder(tmp_path), "--temp", word) == 1
    assert "temperature" in capsys.readouterr().err


def test_temperature_just_above_absolute_zero_reads(settling):
    assert settling.temperature("-273.14") == pytest.approx(-273.14)
    assert settling.temperature(125.0) == 125.0
    for value in (float("nan"), True, None):
        with pytest.raises(settling.SettlingError):
            settling.temperature(value)


def test_bad_temperature_from_the_environment_fails(settling, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "nan")
    assert post(settling, mirror_folder(tmp_path)) == 1
    assert "temperature of nan C" in capsys.readouterr().err


# counts and sizes read from the netlist
@pytest.mark.parametrize("bends, passes", [("-1", False), ("0", True), ("1.5", False),
                                           ("true", False), ("9", True)])
def test_bends_must_be_a_whole_number_from_zero(settling, tmp_path, capsys, bends, passes):
    cells = mirror_cells(("XRSP VBPR VBP VDD rhigh w=0.5u l=37u b=9",
                          f"XRSP VBPR VBP VDD rhigh w=0.5u l=37u b={bends}"))
    assert post(settling, mirror_folder(tmp_path, cells=cells), "--temp", "27") == (0 if passes else 1)
    if not passes:
        assert f"XRSP has b={bends}" in capsys.readouterr().err


@pytest.mark.parametrize("count, passes", [("0", False), ("1", True), ("1.5", False)])
def test_gate_count_must_be_a_whole_number_from_one(settling, count, passes):
    elements = settling.cell_elements(mirror_cells(("l=10u m=2", f"l=10u m={count}")))
    if passes:
        assert settling.vbp_load(elements)[1][(600, 10000)] == 2
    else:
        with pytest.raises(settling.SettlingError, match=f"X1 has m={count}"):
            settling.vbp_load(elements)


@pytest.mark.parametrize("change, message", [
    (("XRSP VBPR VBP VDD rhigh w=0.5u l=37u b=9", "XRSP VBPR VBP VDD rhigh w=0u l=37u b=9"),
     "XRSP has w=0u, not a length above zero"),
    (("XRSP VBPR VBP VDD rhigh w=0.5u l=37u b=9", "XRSP VBPR VBP VDD rhigh w=0.5u b=9"),
     "XRSP has no l="),
    (("X0 S0 VBP__1 VDD VDD sg13_hv_pmos", "X0 S0 VBP__1 VDD sg13_hv_pmos"),
     "X0 has 3 nodes, not d, g, s and b"),
    (("Cw0 VBP VDD 1f", "Cw0 VBP VDD -1f"), "a capacitance of -1e-15 F"),
    (("Cw0 VBP VDD 1f", "Cw0 VBP VDD 1q"), "'1q' is not a SPICE number"),
])
def test_unread_mirror_netlist_fails(settling, tmp_path, capsys, change, message):
    assert post(settling, mirror_folder(tmp_path, cells=mirror_cells(change)), "--temp", "27") == 1
    assert message in capsys.readouterr().err


def test_mirror_netlist_cut_at_any_line_fails(settling):
    lines = mirror_cells().splitlines(keepends=True)
    for count in range(len(lines)):
        with pytest.raises(settling.sim.NetlistError, match="no .subckt|has no .ends"):
            settling.cell_elements("".join(lines[:count]))


def test_resistor_model_in_capitals_is_read(settling):
    elements = settling.cell_elements(mirror_cells(("VBP VDD rhigh", "VBP VDD RHIGH")))
    assert settling.vbp_load(elements)[2][0] == "VBPR"
