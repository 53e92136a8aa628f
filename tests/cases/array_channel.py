# Run as: klayout -zz -r tests/cases/array_channel.py -rd root=REPO -rd out=FILE.json
# The pin lists that dac_array hands to the channel router, with the density and tracks it got.
import json
import sys
import traceback

sys.path.insert(0, root)  # noqa: F821

from cirmap import cells, tech  # noqa: E402
from cirmap.route import channel  # noqa: E402

calls = []
plain = channel.route


def recording(top, bottom, *arguments, **options):
    routed = plain(top, bottom, *arguments, **options)
    calls.append({"top": list(top), "bottom": list(bottom),
                  "density": channel.density(top, bottom), "tracks": routed.tracks,
                  "trunks": len(routed.trunks), "jogs": len(routed.jogs)})
    return routed


# klayout -r exits 0 on an uncaught error, so a failed drawing leaves through sys.exit(1)
channel.route = recording
try:
    cells.named("dac_array").draw(tech.new_layout())
except Exception:
    traceback.print_exc()
    sys.exit(1)

with open(out, "w") as stream:  # noqa: F821
    json.dump({"calls": calls}, stream, indent=1)
