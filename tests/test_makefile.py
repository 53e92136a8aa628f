import json
import os
import signal
import subprocess
import sys
import time

import pytest

from conftest import ROOT

STAND_IN = ROOT / "tests/cases/slow_klayout.py"
PYTHON_STAND_IN = ROOT / "tests/cases/python_without_packages.py"


def stand_in_folder(tmp_path, **settings):
    """A make folder beside the repository whose klayout is the stand-in, and its environment."""
    for part in ("cirmap", "flows"):
        (tmp_path / part).symlink_to(ROOT / part)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "klayout").symlink_to(STAND_IN)
    env = dict(os.environ, PDK="ihp-sg13g2", PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
               STAND_IN_NOTE=str(tmp_path / "note.json"))
    env.update({f"STAND_IN_{name.upper()}": str(value) for name, value in settings.items()})
    return env


def make_target(tmp_path, env, cell="dac_unit"):
    return subprocess.run(["make", "-f", str(ROOT / "Makefile"), f"build/gds/{cell}.gds"],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def test_terminated_build_leaves_no_klayout_behind(tmp_path):
    env = stand_in_folder(tmp_path, wait=30)
    note = tmp_path / "note.json"
    make = subprocess.Popen(["make", "-f", str(ROOT / "Makefile"), "build/gds/dac_unit.gds"],
                            cwd=tmp_path, env=env, stdout=subprocess.DEVNULL,
                            stderr=subprocess.DEVNULL)
    for _ in range(400):
        if note.is_file() and note.read_text():
            break
        time.sleep(0.05)
    else:
        make.kill()
        make.wait()
        pytest.fail("the klayout stand-in never started")

    stand_in = json.loads(note.read_text())
    try:
        make.send_signal(signal.SIGTERM)
        assert make.wait(timeout=60) != 0
        assert not alive(stand_in["pid"]), "klayout outlived the terminated make"
        assert not os.path.exists(stand_in["tmpdir"])
        assert not (tmp_path / "build/gds/dac_unit.gds").exists()
    finally:
        if alive(stand_in["pid"]):
            os.kill(stand_in["pid"], signal.SIGKILL)


def test_build_keeps_the_targets_and_removes_its_tmpdir(tmp_path):
    run = make_target(tmp_path, stand_in_folder(tmp_path))
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "build/gds/dac_unit.gds").is_file()
    assert (tmp_path / "build/netlist/dac_unit.spice").is_file()
    tmpdir = json.loads((tmp_path / "note.json").read_text())["tmpdir"]
    assert tmpdir and not os.path.exists(tmpdir)


def test_failed_klayout_fails_the_build_and_deletes_its_targets(tmp_path):
    run = make_target(tmp_path, stand_in_folder(tmp_path, status=3))
    assert run.returncode != 0
    assert "Error 3" in run.stderr
    assert not (tmp_path / "build/gds/dac_unit.gds").exists()
    tmpdir = json.loads((tmp_path / "note.json").read_text())["tmpdir"]
    assert not os.path.exists(tmpdir)


# test packages

def python_packages(tmp_path, goal, missing, pip_status=0, dry=False):
    log = tmp_path / "python.log"
    env = dict(os.environ, PDK="ihp-sg13g2", STAND_IN_LOG=str(log),
               STAND_IN_MISSING=",".join(missing), STAND_IN_PIP_STATUS=str(pip_status),
               STAND_IN_PYTHON=sys.executable)
    command = ["make", "--no-print-directory", goal, f"PYTHON={PYTHON_STAND_IN}"]
    run = subprocess.run(command + (["-n"] if dry else []), cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=120)
    calls = [json.loads(line) for line in log.read_text().splitlines()] if log.is_file() else []
    return run, [call for call in calls if call[:2] != ["-m", "cirmap.cells"]]


PIP = ["-m", "pip", "install", "--quiet", "--disable-pip-version-check"]


def test_missing_packages_are_installed_at_their_pins_before_the_tests(tmp_path):
    run, calls = python_packages(tmp_path, "test", ["pytest", "klayout.db"])
    assert run.returncode == 0, run.stderr
    assert calls == [["-c", "import pytest"], PIP + ["pytest==9.2.0"],
                     ["-c", "import klayout.db"], PIP + ["klayout==0.30.8"],
                     ["-m", "pytest", "-q", "tests"]]


@pytest.mark.parametrize("missing", [["pytest"], ["klayout.db"]])
def test_only_the_missing_package_is_installed(tmp_path, missing):
    run, calls = python_packages(tmp_path, "python-packages", missing)
    assert run.returncode == 0, run.stderr
    installs = [call[-1] for call in calls if call[:2] == ["-m", "pip"]]
    assert installs == [{"pytest": "pytest==9.2.0", "klayout.db": "klayout==0.30.8"}[missing[0]]]


def test_present_packages_are_left_alone(tmp_path):
    run, calls = python_packages(tmp_path, "python-packages", [])
    assert run.returncode == 0, run.stderr
    assert calls == [["-c", "import pytest"], ["-c", "import klayout.db"]]


def test_failed_install_fails_make(tmp_path):
    run, calls = python_packages(tmp_path, "test", ["pytest"], pip_status=1)
    assert run.returncode != 0
    assert ["-m", "pytest", "-q", "tests"] not in calls


def test_check_installs_the_packages_before_it_builds(tmp_path):
    run, _ = python_packages(tmp_path, "check", ["pytest"], dry=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "import pytest" in lines[0] and "pytest==9.2.0" in lines[0]
    assert "klayout==0.30.8" in lines[1]


def test_the_pins_are_named_once():
    named = [path for path in (ROOT / "Makefile", ROOT / ".ci/run")
             if "pytest==" in path.read_text() or "klayout==" in path.read_text()]
    assert named == [ROOT / "Makefile"]
