# CIRMAP

CIRMAP is a Python layout-primitive library for the IHP SG13G2 process and the blocks that our EIT front ends share. Each block is described once as a circuit of named nets and instances. The netlist writer and the layout drawer both read that description, every transistor comes from the kit's SG13_dev PCells under `klayout -zz -r`, and every rule value is read by name from the kit's own rule table. The first block is the 8-bit segmented PMOS current DAC at 3.3 V. So far its cascoded unit source is drawn and signed off.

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

`signoff` is a tool the project needs and cannot do without. Only a last line of `SIGNOFF PASS` is signed off. Today the DAC reads `SIGNOFF OPEN`, because every row that is not built or not met yet stands in `signoff/pending` with its reason. The plan names no Python package that is not served here, so nothing was substituted.

## The cascoded unit source

`dac_unit` is one LSB cell (sg13_hv_pmos, W 0.6 um, L 10 um) on one cascode (sg13_hv_pmos, W 0.5 um, L 1 um). The LSB cell's drain and the cascode's source share one diffusion, and an ntap1 on the left ties the common n-well to VDD. The generator in `cirmap/blocks/dac.py` takes the two sizes and the number of LSB cells. The thermometer unit `dac_unit8` (8 LSB cells on one cascode) comes from the same generator and is signed off for DRC, LVS and extraction too.

| port | function |
| --- | --- |
| VDD | source and n-well of the LSB cells |
| VBP | LSB cell gates |
| VBC | cascode gate |
| S | shared node between LSB cells and cascode |
| D | cascode drain, the unit's output |

The `unit` bench mirrors one cell from a reference copy with stacked diodes fed by 78.4 nA (20 uA / 255) and holds the output at vout = 1.65 V. The figures below come from `bash .ci/run` at commit 7c9b632, on the extracted cell. The hand figures and the bounds are written beside the rows in `signoff/dac.toml`.

| row | bound | tt | ss | ff |
| --- | --- | --- | --- | --- |
| output current over 78.4 nA | 0.97 to 1.03 | 0.999998 | 0.999990 | 1.000000 |
| DC output resistance | at least 350 GOhm | 2945 GOhm | 710 GOhm | 3185 GOhm |

At ss (125 C) the cascode drain junction's leakage conductance, 0.91 pS, halves the cascoded resistance of 2.0 TOhm. The LSB cell alone, with no cascode, gives 5.4 GOhm there.

## Timing

Each figure is a whole `bash .ci/run` on a clean clone of commit 7c9b632 with the shared folder beside it.

| step | 8 cores | 2 cores (`taskset -c 0,1`) |
| --- | --- | --- |
| install | 2 s | 2 s |
| build | 5 s | 6 s |
| unit tests | 10 s | 9 s |
| signoff dac | 8 s | 11 s |
| whole run | 25 s | 28 s |

## Repository

| path | contents |
| --- | --- |
| `cirmap/tech.py` | layers, kit rule values by name, device limits and model names, the PCell library |
| `cirmap/circuit.py` | `Circuit`, `Net`, `Instance` and the SPICE writer |
| `cirmap/devices.py` | MOS devices and taps from the SG13_dev PCells, with terminals, gate contacts and Metal1 pins |
| `cirmap/geometry.py` | rectangles on the kit's grid |
| `cirmap/primitives/` | `pair` (two devices on one diffusion, or side by side) and `wires` (vias, straps, labels) |
| `cirmap/blocks/dac.py` | the DAC's cells, so far the unit source |
| `cirmap/checks/labels.py` | port labels on metal in a GDS cell |
| `cirmap/sim.py` | our own ngspice runs for studies and hand-calculation tests |
| `flows/build.py` | the `klayout -zz -r` entry point that writes `build/gds/CELL.gds` and `build/netlist/CELL.spice` |
| `benches/` | signoff benches (`unit.sp`), the hand-calculation deck `unit_op.sp`, and `studies/` |
| `signoff/` | `dac.toml`, the locked limits copied from the shared lock, and `pending` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | the design review table and study reports |

The locked limits in `signoff/*.limits.toml` are copies of the specification and are never edited here.
