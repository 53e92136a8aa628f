# CIRMAP

CIRMAP is a Python layout-primitive library for the IHP SG13G2 process and the blocks that our EIT front ends share. Each block is described once as a circuit of named nets and instances. The netlist writer and the layout drawer both read that description, every transistor comes from the kit's SG13_dev PCells under `klayout -zz -r`, and every rule value is read by name from the kit's own rule table. The first block is the 8-bit segmented PMOS current DAC at 3.3 V. So far its cascoded unit source is drawn and signed off, as a single cell and as the 8-cell thermometer unit.

## Set-up

Two commands do everything:

```
make          # every layout, netlist and view, into build/
make check    # the unit tests, then signoff on every configuration
```

`make check` is what `.ci/run` calls. CI installs pytest, runs `make check` with an empty HOME, prints the time of each step and the open items in `signoff/pending`, and fails on any signoff verdict other than PASS or OPEN.

## Tools

| tool | version seen here | used for |
| --- | --- | --- |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | 0.3.0 | PCells, rule table, models, DRC deck |
| KLayout | 0.30.8 | drawing (`klayout -zz -r`), and the `klayout` Python module in tests |
| ngspice | 45 | benches and studies, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` |
| Magic and Netgen | 8.3.629 and 1.5.321 | extraction and LVS, run by signoff |
| signoff | 1.6c | the project's sign-off: DRC, LVS, extraction, the specification rows, the lock |
| Python | 3.11, with pytest 9.2 | tests and studies |
| GNU patch | 2.8 | applies the deliberate test bugs to copies of the code |

`signoff` is a tool the project needs and cannot do without. Only a last line of `SIGNOFF PASS` is signed off. Today the DAC reads `SIGNOFF OPEN`, because every row that is not built or not met yet stands in `signoff/pending` with its reason. The plan names no Python package that is not served here, so nothing was substituted.

## The cascoded unit source

`dac_unit` is one LSB cell (sg13_hv_pmos, W 0.6 um, L 10 um) on one cascode (sg13_hv_pmos, W 0.5 um, L 1 um). The LSB cell's drain and the cascode's source share one diffusion, and an ntap1 on the left ties the common n-well to VDD. The generator in `cirmap/blocks/dac/unit.py` takes the two sizes and the number of LSB cells and names the cell from them, so `unit(8)` is the thermometer unit `dac_unit8` (8 LSB cells on one cascode) and `unit(8, cascode=(2.0, 1.0))` is `dac_unit8_w0p6l10_w2l1`. Both published cells are signed off for DRC, LVS and extraction.

| port | direction | function |
| --- | --- | --- |
| VDD | supply | source and n-well of the LSB cells |
| VBP | input | LSB cell gates |
| VBC | input | cascode gate |
| S | inout | shared node between LSB cells and cascode |
| D | output | cascode drain, the unit's output |

The `unit` bench mirrors one cell from a reference copy with stacked diodes fed by 78.4 nA (20 uA / 255) and holds the output at vout = 1.65 V. The `unit8` bench does the same for `dac_unit8` with 8 x 78.4 nA. The 68 GOhm bound of the 8-cell row is the 2 GOhm `rout_dc` row of the whole DAC shared by its 34 units. The figures below come from the signoff step of `bash .ci/run` on a clean clone of commit f8732b2, on the extracted cells. The hand figures and operating points are written beside the rows in `signoff/dac.toml`.

| row | cell | bound | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| output current over 78.4 nA | `dac_unit` | 0.97 to 1.03 | 0.999998 | 0.999990 | 1.000000 |
| DC output resistance | `dac_unit` | at least 350 GOhm | 2945 GOhm | 710 GOhm | 3185 GOhm |
| DC output resistance | `dac_unit8` | at least 68 GOhm | 256 GOhm | 52.3 GOhm | 333 GOhm |

The 8-cell row fails at ss, where the cascode comes closest to triode, and stands in `signoff/pending` until the sizing study of the DAC core chooses another cascode or bias.

## Cells

Every cell kind is registered once in `cirmap/cells.py` with its description, its circuit generator, its drawer and the rule that names a cell from its arguments. The same arguments give back the same cell. `python3 -m cirmap.cells` prints the published cells, and the Makefile, `flows/build.py` and the layout tests all read that list. Every drawer takes an origin, and `tests/test_origin.py` draws each published cell at the origin and at three offsets and requires the two to be equal. Layer numbers are read by name from the kit's layer properties (`libs.tech/klayout/tech/sg13g2.lyp`) and rule values from its rule table.

## Timing

Each figure is a whole `bash .ci/run` on a clean clone of commit f8732b2 with the shared folder beside it.

| step | 8 cores | 2 cores (`taskset -c 0,1`) |
| --- | --- | --- |
| install | 1 s | 2 s |
| build | 4 s | 4 s |
| unit tests | 30 s | 28 s |
| signoff dac | 6 s | 8 s |
| whole run | 42 s | 43 s |

## Repository

| path | contents |
| --- | --- |
| `cirmap/tech.py` | layers and rule values by name from the kit's files, device limits and model names, the PCell library |
| `cirmap/circuit.py` | `Circuit`, `Port`, `Net`, `Instance` and the SPICE writer |
| `cirmap/shapes.py` | boxes drawn on the kit's layers, shared by the devices and the primitives |
| `cirmap/devices.py` | MOS devices and taps from the SG13_dev PCells, with terminals, gate contacts and Metal1 pins |
| `cirmap/geometry.py` | rectangles on the kit's grid |
| `cirmap/primitives/` | `pair` (two devices on one diffusion, or side by side) and `wires` (vias, straps, labels) |
| `cirmap/cells.py` | the cell registry |
| `cirmap/blocks/dac/` | the DAC's cells, one module a cell kind (so far `unit.py`) |
| `cirmap/checks/labels.py` | port labels on metal in a GDS cell |
| `cirmap/sim.py` | our own ngspice runs for studies and hand-calculation tests |
| `flows/build.py` | the `klayout -zz -r` entry point that writes `build/gds/CELL.gds` and `build/netlist/CELL.spice` |
| `benches/dac/` | the signoff benches `unit.sp` and `unit8.sp`, their hand-calculation decks `unit_op.sp` and `unit8_op.sp`, and `studies/` |
| `benches/dds/studies/` | the VDDL rail study |
| `signoff/` | `dac.toml`, the locked limits copied from the shared lock, and `pending` |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, among them the deliberate bugs that some tests apply to a copy |
| `doc/` | the design review table and study reports |

The locked limits in `signoff/*.limits.toml` are copies of the specification and are never edited here.
