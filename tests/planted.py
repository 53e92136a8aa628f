import shutil
import subprocess
from pathlib import Path

from conftest import ROOT


def patched_deck(patch, deck, folder):
    """The text of a bench deck copied into folder with one of tests/cases' deliberate bugs applied."""
    copy = Path(folder) / deck
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / deck, copy)
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder), "-i",
                          str(ROOT / "tests/cases" / patch)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return copy.read_text()
