import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ"},
    "ss": {"process": "ss", "vdd": 3.0, "temp": 125, "res": "wcs", "cap": "wcs"},
    "ff": {"process": "ff", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs"},
}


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


def corner_header(corner, vout=1.65):
    values = CORNERS[corner]
    models = kit() / "libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_{values['process']}",
        f".lib {models}/cornerMOSlv.lib mos_{values['process']}",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
        f".param vout={vout}",
        "",
    ])


def run_ngspice(deck, folder, corner, netlist_text):
    """Run one deck in its own folder, one thread; return the 'name = value' figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "corner.inc").write_text(corner_header(corner))
    (folder / "cells.spice").write_text(netlist_text)
    shutil.copy(deck, folder / "run.sp")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True, env=env, timeout=300)
    text = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in text.lower(), text
    figures = {}
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures
