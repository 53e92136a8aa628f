import json
import os
import signal
import subprocess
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
