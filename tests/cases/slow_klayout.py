#!/usr/bin/env python3
# A stand-in for klayout, put first on the PATH by tests/test_makefile.py. It notes its pid and
# TMPDIR, waits, and then writes the targets of its cell as klayout would, so a late one is seen.
import json
import os
import sys
import time
from pathlib import Path

variables = dict(argument.split("=", 1) for argument in sys.argv[1:] if "=" in argument)
Path(os.environ["STAND_IN_NOTE"]).write_text(
    json.dumps({"pid": os.getpid(), "tmpdir": os.environ.get("TMPDIR")}))
time.sleep(float(os.environ.get("STAND_IN_WAIT", "0")))

for folder, suffix in (("gds", "gds"), ("netlist", "spice")):
    target = Path(variables["out"]) / folder / f"{variables['cell']}.{suffix}"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("written by the klayout stand-in\n")
sys.exit(int(os.environ.get("STAND_IN_STATUS", "0")))
