import pytest

from cirmap import sim
from conftest import DAC_CORNERS, ROOT

DIVIDER = """* divider
V1 A 0 1
R1 A B 1k
R2 B 0 3k
.control
op
let vb = v(b)
print vb
.endc
.end
"""


def test_figures_read_from_a_run(tmp_path):
    figures = sim.run(DIVIDER, tmp_path)
    assert sim.figure(figures, "vb") == pytest.approx(0.75)


def test_missing_figure_fails(tmp_path):
    figures = sim.run(DIVIDER, tmp_path)
    with pytest.raises(sim.SimError, match="no figure va"):
        sim.figure(figures, "va")


def test_failed_run_fails(tmp_path):
    garbled = DIVIDER.replace("R2 B 0 3k", "R2 B 0 nokit_model")
    with pytest.raises(sim.SimError, match="ngspice failed"):
        sim.run(garbled, tmp_path)


def test_corners_from_locked_table():
    assert set(DAC_CORNERS) == {"tt", "ss", "ff"}
    assert DAC_CORNERS["ss"]["vdd"] == 3.0 and DAC_CORNERS["ff"]["temp"] == -40


def test_corners_from_garbled_or_empty_file_fail(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(sim.SimError, match="cannot read corners"):
        sim.corners(bad)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(sim.SimError, match="has no"):
        sim.corners(empty)
    with pytest.raises(sim.SimError, match="cannot read"):
        sim.corners(ROOT / "tests/cases/none.toml")


def test_singular_matrix_fails(tmp_path):
    floating = DIVIDER.replace("R2 B 0 3k", "R2 B 0 3k\nR3 D E 1k")
    with pytest.raises(sim.SimError, match="ngspice failed"):
        sim.run(floating, tmp_path)


def test_measure_lines_read(tmp_path):
    deck = DIVIDER.replace("op\nlet vb = v(b)\nprint vb",
                           "tran 1n 10n\nmeas tran vb_max max v(b)")
    figures = sim.run(deck, tmp_path)
    assert sim.figure(figures, "vb_max") == pytest.approx(0.75)


def test_each_run_is_held_to_one_thread(tmp_path):
    sim.run(DIVIDER, tmp_path)
    init = (tmp_path / ".spiceinit").read_text()
    assert init.rstrip().endswith("set num_threads=1")
    assert "osdi" in init
