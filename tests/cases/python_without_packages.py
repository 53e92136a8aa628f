#!/usr/bin/env python3
# A stand-in for python3, handed to make as PYTHON by tests/test_makefile.py. It logs every call,
# fails the import of each module named in STAND_IN_MISSING, answers pip and pytest with
# STAND_IN_PIP_STATUS and 0, and hands every other call to the real interpreter.
import json
import os
import sys

arguments = sys.argv[1:]
with open(os.environ["STAND_IN_LOG"], "a") as log:
    log.write(json.dumps(arguments) + "\n")

missing = [name for name in os.environ.get("STAND_IN_MISSING", "").split(",") if name]
if arguments[:1] == ["-c"] and arguments[1].startswith("import "):
    sys.exit(1 if arguments[1].split()[1] in missing else 0)
if arguments[:2] == ["-m", "pip"]:
    sys.exit(int(os.environ.get("STAND_IN_PIP_STATUS", "0")))
if arguments[:2] == ["-m", "pytest"]:
    sys.exit(0)
os.execv(os.environ["STAND_IN_PYTHON"], [os.environ["STAND_IN_PYTHON"]] + arguments)
