"""ngspice runs of our own: schematic studies and the tests' hand-calculation decks."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

from cirmap import tech

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+at=\s*\S+)?\s*$", re.M)


class SimError(Exception):
    pass


def corners(limits):
    """The [[corner]] tables of a locked limits file, by name."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"cannot read corners from {limits}: {error}") from None
    table = {c["name"]: c for c in data.get("corner", []) if "name" in c}
    if not table:
        raise SimError(f"{limits} has no [[corner]]")
    return table


def corner_header(corner, **params):
    """Model sections, temperature and parameters of one corner, as signoff loads them."""
    models = tech.kit_root() / "libs.tech/ngspice/models"
    process = corner["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    values = dict(corner.get("params", {}))
    values.update(params)
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def run(deck, folder, files=None, timeout=1200):
    """Run one deck in its own folder on one thread.

    Returns the figures that it printed as 'name = value'.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # OMP_NUM_THREADS alone leaves ngspice starting its own threads for the OSDI models
    kit_init = (tech.kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit_init.rstrip("\n") + "\nset num_threads=1\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, env=env, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice did not finish in {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or re.search(r"error|fatal|could not find|singular matrix", output, re.I):
        raise SimError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return {name: float(value) for name, value in FIGURE.findall(output)}


def figure(figures, name):
    if name not in figures:
        raise SimError(f"the run printed no figure {name}")
    return figures[name]
