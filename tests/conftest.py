import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cirmap import sim  # noqa: E402

DAC_CORNERS = sim.corners(ROOT / "signoff/dac.limits.toml")


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture
def root():
    return ROOT


def klayout_env():
    return dict(os.environ, KLAYOUT_PATH=str(kit() / "libs.tech/klayout"))


def klayout(script, timeout=300, **variables):
    """Run a klayout -zz -r script with -rd variables and return the finished process."""
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    # the kit's PCell library writes a file of a fixed name under TMPDIR, so each run has its own
    with tempfile.TemporaryDirectory(prefix="klayout-") as folder:
        return subprocess.run(command, capture_output=True, text=True,
                              env=dict(klayout_env(), TMPDIR=folder), timeout=timeout)


def klayout_facts(script, root, folder):
    """Run a script of tests/cases against the code under root and read the JSON it writes."""
    out = Path(folder) / "facts.json"
    run = klayout(ROOT / "tests/cases" / script, root=root, out=out)
    assert run.returncode == 0 and out.is_file(), run.stdout + run.stderr
    return json.loads(out.read_text())


def patched_copy(patch, folder):
    """A copy of the product code with one of tests/cases' deliberate bugs applied."""
    folder = Path(folder)
    for part in ("cirmap", "flows"):
        shutil.copytree(ROOT / part, folder / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder), "-i",
                          str(ROOT / "tests/cases" / patch)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def build_cell(name, out):
    """Run the klayout flow for one cell into out/. A klayout failure fails the test."""
    run = klayout(ROOT / "flows/build.py", cell=name, out=out)
    assert run.returncode == 0, run.stdout + run.stderr
    return Path(out) / "gds" / f"{name}.gds", Path(out) / "netlist" / f"{name}.spice"


def run_deck(deck, folder, corner, netlist_text):
    """A bench deck that includes corner.inc and cells.spice, at one corner of the DAC table."""
    files = {"corner.inc": sim.corner_header(DAC_CORNERS[corner]), "cells.spice": netlist_text}
    return sim.run(Path(deck).read_text(), folder, files)
