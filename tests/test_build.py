import subprocess

from conftest import ROOT, build_cell, klayout, patched_copy

BUILD = ROOT / "flows/build.py"


def test_unknown_cell_fails_and_names_the_known_ones(tmp_path):
    run = klayout(BUILD, cell="nosuch", out=tmp_path)
    assert run.returncode != 0
    assert "no published cell 'nosuch'; known: dac_unit, dac_unit8, " in run.stderr
    assert not (tmp_path / "gds").exists()


def test_missing_cell_name_fails(tmp_path):
    run = klayout(BUILD, out=tmp_path)
    assert run.returncode != 0
    assert "no cell given" in run.stderr and "known: dac_unit, dac_unit8, " in run.stderr


def test_drawer_error_prints_its_traceback(tmp_path):
    copy = patched_copy("unit_drawer_raises.patch", tmp_path / "copy")
    run = klayout(copy / "flows/build.py", cell="dac_unit", out=tmp_path / "out")
    assert run.returncode == 1
    assert "Traceback" in run.stderr and "KeyError: 'tie'" in run.stderr
    assert "cirmap/blocks/dac/unit.py" in run.stderr
    assert "drawing 'dac_unit' failed" in run.stderr


def test_drawer_error_leaves_the_earlier_files_alone(tmp_path):
    out = tmp_path / "out"
    for folder, text in (("gds", "old layout"), ("netlist", "old netlist")):
        (out / folder).mkdir(parents=True)
    (out / "gds/dac_unit.gds").write_text("old layout")
    (out / "netlist/dac_unit.spice").write_text("old netlist")
    copy = patched_copy("unit_drawer_raises.patch", tmp_path / "copy")
    run = klayout(copy / "flows/build.py", cell="dac_unit", out=out)
    assert run.returncode == 1
    assert (out / "gds/dac_unit.gds").read_text() == "old layout"
    assert (out / "netlist/dac_unit.spice").read_text() == "old netlist"
    assert sorted(p.name for p in out.rglob("*")) == ["dac_unit.gds", "dac_unit.spice", "gds",
                                                      "netlist"]


def test_drawer_error_writes_no_netlist(tmp_path):
    copy = patched_copy("unit_drawer_raises.patch", tmp_path / "copy")
    run = klayout(copy / "flows/build.py", cell="dac_unit", out=tmp_path / "out")
    assert run.returncode == 1
    assert list((tmp_path / "out").rglob("*.*")) == []


def test_two_builds_are_the_same_bytes(tmp_path):
    for name in ("dac_unit8", "lsb_array_c2r2"):
        first = build_cell(name, tmp_path / "first")
        second = build_cell(name, tmp_path / "second")
        for a, b in zip(first, second):
            assert a.read_bytes() == b.read_bytes(), a.name


def test_known_cell_builds(tmp_path):
    run = klayout(BUILD, cell="dac_unit8", out=tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "gds/dac_unit8.gds").is_file()
    assert (tmp_path / "netlist/dac_unit8.spice").read_text().startswith("* dac_unit8")


def test_makefile_builds_the_registry_cells():
    run = subprocess.run(["make", "-n", "-B", "all"], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    built = [line.split("cell=")[1].split()[0] for line in run.stdout.splitlines() if "cell=" in line]
    assert built == ["dac_unit", "dac_unit8", "dac_unit_w0p3l10_w0p5l1", "dac_unit8_w0p6l10_w4l0p5",
                     "dac_mirror", "dac_well_supply", "dac_cascode_bank", "dac_switch_bank",
                     "lsb_array_c2r2", "dac_array",
                     "ringed_pmos_p", "ringed_pmos_pn", "dac_core"]


def test_makefile_stops_when_the_cell_list_fails():
    run = subprocess.run(["make", "-n", "-B", "all", "PYTHON=false"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "the cell list from false -m cirmap.cells failed" in run.stderr


def test_schematic_only_cell_writes_its_netlist_alone(tmp_path):
    run = klayout(BUILD, cell="dac_core", out=tmp_path)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "netlist/dac_core.spice").is_file()
    assert not (tmp_path / "gds").exists()


def test_makefile_removes_a_half_written_target(tmp_path):
    half = tmp_path / "half.txt"
    run = subprocess.run(["make", "-f", "Makefile", "-f", "tests/cases/partial_target.mk",
                          f"HALF={half}", str(half)], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode != 0
    assert not half.exists()


def test_every_klayout_build_has_its_own_tmpdir():
    run = subprocess.run(["make", "-n", "-B", "all"], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    builds = [line for line in run.stdout.splitlines() if "flows/build.py" in line]
    assert builds and all("TMPDIR=$tmp klayout" in line and "mktemp -d" in line for line in builds)
