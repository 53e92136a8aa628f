# Run as: klayout -zz -r tests/cases/placement_in_klayout.py -rd root=REPO -rd out=FILE.json
# The DAC placement as KLayout's own Python computes it, where the flows draw the array.
import json
import sys

sys.path.insert(0, root)  # noqa: F821

from cirmap.blocks.dac import array  # noqa: E402

placed = array.placement()
with open(out, "w") as stream:  # noqa: F821
    json.dump({"python": sys.version.split()[0], "sites": placed.sites, "spares": placed.spares,
               "order": placed.order}, stream)
