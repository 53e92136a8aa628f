import os
import subprocess
import sys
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


def build_cell(name, out):
    """Run the klayout flow for one cell into out/; fails the test if klayout fails."""
    env = dict(os.environ, KLAYOUT_PATH=str(kit() / "libs.tech/klayout"))
    run = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "flows/build.py"), "-rd", f"cell={name}",
         "-rd", f"out={out}"],
        capture_output=True, text=True, env=env, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return Path(out) / "gds" / f"{name}.gds", Path(out) / "netlist" / f"{name}.spice"


def run_deck(deck, folder, corner, netlist_text):
    """A bench deck that includes corner.inc and cells.spice, at one corner of the DAC table."""
    files = {"corner.inc": sim.corner_header(DAC_CORNERS[corner]), "cells.spice": netlist_text}
    return sim.run(Path(deck).read_text(), folder, files)
