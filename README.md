# CIRMAP

The first block drawn with CIRMAP is an 8-bit segmented PMOS current-steering DAC for the IHP SG13G2 process, running at 3.3 V on sg13_hv_pmos. The five MSBs are decoded into 31 thermometer units of 8 LSB cells each, and the three LSBs switch binary units of 4, 2 and 1 cells. The 255 cells give a full scale of 20 uA, so one LSB is 78.4 nA. Every unit has its own cascode and a switch pair that steers its current to OUTP or OUTN, which are held near 1.65 V. The code will reach the switches through a 1.2 V digital path (decoder, retiming latches and level shifters) that is not built yet.

CIRMAP itself is a Python layout-primitive library for the blocks that our EIT front ends share. Each block is described once as a circuit of named nets and instances, and the netlist writer and the layout drawer both read that description. Every transistor comes from the kit's SG13_dev PCells under `klayout -zz -r`, and every rule value is read by name from the kit's own rule table. So far the DAC's cascoded unit source is drawn and signed off as a single cell, as the 8-cell thermometer unit and as the mirror's reference unit. Its current-source array is drawn, routed, signed off and proved common-centroid from its GDS. Its mirror, the supply of its switches' well and its two banks are drawn and signed off alone, and its current-steering core exists as a schematic made of the drawn cells' circuits.

## Specification and status

The specification is locked in `signoff/dac.limits.toml`, a copy that is never edited here. Every row must hold on the extracted DAC at these corners:

| corner | process | VDD | temperature | resistors and capacitors | VDDL |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| ss | ss | 3.0 V | 125 C | wcs | 1.08 V |
| ff | ff | 3.6 V | -40 C | bcs | 1.32 V |

IREF is fed by an ideal sink of 2.5 uA, OUTP and OUTN are held at 1.65 V, D is driven at VDDL levels and CLK is held low, which leaves the retiming latches open. One LSB is the OUTP current at code 255 divided by 255, and INL is taken against the line through codes 0 and 255. A row with samples runs 40 fixed-seed mismatch samples at each of its corners.

No locked row has a figure yet. Each waits for the whole DAC and for the bench named beside it:

| row | what it holds | bound | status | bench |
| --- | --- | --- | --- | --- |
| `linearity_yield` | share of 40 samples with \|DNL\| <= 0.5 LSB and \|INL\| <= 1 LSB at every code | at least 0.9 | not built | `op` |
| `dnl` | largest \|DNL\| over the 255 steps, without mismatch | at most 0.5 LSB | not built | `op` |
| `inl` | largest \|INL\| over the 256 codes, without mismatch | at most 1 LSB | not built | `op` |
| `full_scale` | OUTP current at code 255, 40 samples | 19 to 21 uA | not built | `op` |
| `rout` | OUTP impedance at 10 kHz and code 255, 40 samples | at least 10 MOhm | not built | `op` |
| `rout_dc` | DC output resistance at code 255, without mismatch | at least 2000 MOhm | not built | `op` |
| `rout_nominal` | the `rout` row without mismatch | at least 10 MOhm | not built | `op` |
| `ripple` | OUTP change under 100 mV of VDD ripple at 1 MHz, as a share of full scale, 40 samples | at most 0.1 % | not built | `op` |
| `supply` | VDD current at code 255 with the reference branch, 40 samples | at most 30 uA | not built | `op` |
| `carry_settling` (stretch) | from the 127-to-128 change of D until OUTP stays within 0.5 LSB, one 64 MHz period | at most 15.625 ns | not built | `settle` |
| `area` (stretch) | bounding box of the DAC layout | at most 25,000 um² | not built | none, read from the layout |
| `zout_500k` (stretch) | OUTP impedance at 500 kHz and code 255 | at least 2 MOhm | not built | `op` |

Note that the `op` bench must set rshunt to 1e15, because 1e12 puts 35 pS on OUTP (study *DAC core: topology, bias and headroom*).

Until the DAC exists we judge its core with rows of our own in `signoff/dac.toml`. The core is not drawn yet, so these rows are judged on its schematic, and their layout items stand open in `signoff/pending`. Their figures are under [The core](#the-core), from the signoff step of `make check` at commit 89175bb.

| row | bound | status |
| --- | --- | --- |
| `core_full_scale` | 19 to 21 uA | met on the schematic only |
| `core_supply` | at most 30 uA | met on the schematic only |
| `core_ripple` | at most 0.1 % | met on the schematic only |
| `core_rout_dc` | at least 2000 MOhm | met on the schematic only |
| `core_rout` | at least 10 MOhm | met on the schematic only |
| `core_cascode_margin` | at least 0.1 V | met on the schematic only |
| `core_vddq` | at least 2.15 V | met on the schematic only |
| `core_zout_500k` (stretch) | at least 2 MOhm | met on the schematic only |
| `powerup_vddq_cold` | at least 2.15 V | met on the schematic only |
| `powerup_outp` | at most 39 nA | met on the schematic only |
| `powerup_outp_cold` | at most 39 nA | met on the schematic only |

Every other row of `signoff/dac.toml` belongs to a drawn part (the unit cells, the mirror, the well supply, the array and the banks). Each of those rows that has a bound is met on the extracted layout in the same run. The mismatch rows carry no bound of their own and are judged by the Monte Carlo check, where the one open item is the 0.3 um cell at tt, a listed miss (see [Unit sizing](#unit-sizing)).

`signoff` is a tool the project needs and cannot do without. Only a last line of `SIGNOFF PASS` is signed off. Today the DAC reads `SIGNOFF OPEN`, because every row that is not built or not met yet stands in `signoff/pending` with its reason.

## The digital path

The digital path is not built yet. A 5-to-31 thermometer decoder in 1.2 V logic, in row and column form, will decode the five MSBs, and the three binary bits will pass through matched buffers. Next come 34 retiming latches at 1.2 V, open while CLK is low, so that all 34 switch pairs move together at the falling edge. With CLK held low the path from D to OUTP is combinational, and every static figure is taken from a DC operating point. Then 34 level shifters drive the switch gates between VSS and VDD. They must cross SP and SN at or below 0.35 V at every corner, so that a pair makes before it breaks, and a row of one unit whose drain rises at most 0.16 V will hold that (finding 24 in *Design review*).

The whole DAC will have these pins:

| pin | direction | domain | function |
| --- | --- | --- | --- |
| D[7:0] | input | VDDL | code, offset binary, D7 is the MSB |
| CLK | input | VDDL | 64 MHz, the retiming latches are open while it is low |
| IREF | input | VDD | reference current sunk by the master DAC, 2.5 uA at full amplitude |
| OUTP | output | VDD | code x LSB, into a node near 1.65 V |
| OUTN | output | VDD | (255 - code) x LSB |
| VDD | supply | 3.3 V | current sources, bias, switches and level-shifter outputs |
| VDDL | supply | 1.2 V | decoder and level-shifter inputs |
| VSS | ground | 0 V | substrate and guard ring |

## The cascoded unit source

`dac_unit` is one LSB cell (sg13_hv_pmos, W 0.6 um, L 10 um) on one cascode (sg13_hv_pmos, W 0.5 um, L 1 um). The LSB cell's drain and the cascode's source share one diffusion, and an ntap1 on the left ties the common n-well to VDD. The generator in `cirmap/blocks/dac/unit.py` takes the two sizes and the number of LSB cells and names the cell from them. For example, `unit(8)` is the thermometer unit `dac_unit8` (8 LSB cells on one cascode), and `unit(8, cascode=(4.0, 0.5))` is the mirror's reference unit `dac_unit8_w0p6l10_w4l0p5`, whose wider cascode grows downwards from the first row. `dac_unit_w0p3l10_w0p5l1` has a 0.3 um LSB cell, half the width, for the Pelgrom check at the size of the halved-W fault. The four published units are signed off for DRC, LVS and extraction.

| port | direction | function |
| --- | --- | --- |
| VDD | supply | source and n-well of the LSB cells |
| VBP | input | LSB cell gates |
| VBC | input | cascode gate |
| S | inout | shared node between LSB cells and cascode |
| D | output | cascode drain, the unit's output |

The `unit` bench mirrors one cell from a reference copy with stacked diodes fed by 78.4 nA and holds the output at 1.65 V. The `unit8` bench mirrors `dac_unit8` from the DAC's own reference, four reference units on stacked diodes fed by IREF. Its 68 GOhm bound is the 2 GOhm `rout_dc` row of the whole DAC shared by the 34 units. The hand figures and operating points are written beside the rows in `signoff/dac.toml`. Figures from the signoff step of `make check` at commit 89175bb, on the extracted cells:

| row | cell | bound | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| output current over 78.4 nA | `dac_unit` | 0.97 to 1.03 | 0.999999 | 0.999990 | 1.000000 |
| DC output resistance | `dac_unit` | at least 350 GOhm | 2936 GOhm | 710 GOhm | 3175 GOhm |
| DC output resistance | `dac_unit8` | at least 68 GOhm | 245 GOhm | 121 GOhm | 293 GOhm |

### Unit sizing

The LSB cell is sized by the Pelgrom code in `cirmap/sizing/pelgrom.py`. It reads the kit's HV PMOS mismatch terms by name from its model library (threshold 4.5 mV um, current factor 0.4 % um, width and length 3 nm each) and takes gm/Id from an ngspice operating point of the cell at each corner, diode-connected at one LSB like the reference copy of the unit bench. One cell's relative current sigma is

```
sigma(I)/I = sqrt((gm/Id x Avt)^2 / (W L) + Abeta^2 / (W L) + (dW / W)^2 + (dL / L)^2)
```

From that the code works out the INL and DNL sigma of the 5 + 3 segmentation, with INL taken against the line through codes 0 and 255, and the share of DACs with |DNL| <= 0.5 LSB and |INL| <= 1 LSB at every code. The share is an analytic estimate, and a synthetic Monte Carlo of 4000 DACs in plain Python stands beside it. At commit d64054f, `python3 -m cirmap.sizing.pelgrom` prints:

| corner | gm/Id | W | L | sigma(I)/I | INL sigma | DNL sigma | yield | Monte Carlo yield |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 6.32 /V | 0.6 um | 10 um | 1.275 % | 0.102 LSB | 0.049 LSB | 1.0000 | 1.0000 |
| ss | 5.02 /V | 0.6 um | 10 um | 1.062 % | 0.085 LSB | 0.041 LSB | 1.0000 | 1.0000 |
| ff | 7.58 /V | 0.6 um | 10 um | 1.488 % | 0.119 LSB | 0.058 LSB | 1.0000 | 1.0000 |

With `--target 0.0125` it sizes the cell of least area that meets 1.25 % at every corner, with W from 0.6 um (twice the kit minimum, so that a halved cell can still be drawn) up to `--max-width` and L up to the kit's 10 um. A target that even the largest of these cells misses is refused. Because gm/Id rises with W/L, the search uses a gm/Id curve over W/L at each corner and then checks the answer at its own operating point.

The `unit_mismatch` stretch row runs the `unit` bench on 40 fixed-seed mismatch samples at tt, ss and ff, and `unit_narrow_mismatch` does the same on the 0.3 um cell. Both the reference copy and the measured cell vary, so the ratio's sigma is sqrt(2) times one cell's. The `array_unit_mismatch` row runs the `array` bench at tt only and divides thermometer unit 0 by the mean of all 31 thermometer units. Each unit holds 8 cells and the reference cell's error is common to every unit, which makes the ratio's sigma sqrt(30/248) = 0.348 times one cell's.

After signoff, `make check` runs `python3 -m cirmap.sizing.montecarlo build/signoff/dac/report.json`. It fails when a corner lies more than 25 % from the prediction, when the report, a row or a corner is missing or garbled, or when a row is given at a corner that the check does not list for it. The corners are read from `spec/values.csv` of the same run, because report.json holds one figure a row. A corner that misses fails unless `signoff/pending` lists it as a `miss:pelgrom:ROW:CORNER` row, and a listed corner that holds fails too, so that its row comes off the list. The 0.3 um cell misses at tt and is listed. Figures from the Monte Carlo step of `make check` at commit 89175bb:

| row | cell | corner | predicted | 40 samples | off by |
| --- | --- | --- | --- | --- | --- |
| `unit_mismatch` | 0.6/10 um | tt | 1.802 % | 1.641 % | -9.0 % |
| `unit_mismatch` | 0.6/10 um | ss | 1.502 % | 1.316 % | -12.4 % |
| `unit_mismatch` | 0.6/10 um | ff | 2.105 % | 1.968 % | -6.5 % |
| `unit_narrow_mismatch` | 0.3/10 um | tt | 2.278 % | 1.704 % | -25.2 %, listed miss |
| `unit_narrow_mismatch` | 0.3/10 um | ss | 2.004 % | 1.538 % | -23.3 % |
| `unit_narrow_mismatch` | 0.3/10 um | ff | 2.574 % | 1.978 % | -23.1 % |
| `array_unit_mismatch` | 0.6/10 um | tt | 0.443 % | 0.374 % | -15.7 % |

## The bias mirror

`dac_mirror` (`cirmap/blocks/dac/mirror.py`) sets VBP and VBC from IREF. It holds 32 reference cells in the array's own tile, 8 by 4 inside a ring of 28 dummy tiles from the array primitive, on four diode-connected cascodes of 4 um by 0.5 um. The reference's gate node reaches VBP through rppd of 1.10 MOhm at tt (0.5 um by 34.8 um, 60 bends), and IREF reaches VBC through rhigh of 1.10 MOhm (0.5 um by 30.25 um, 10 bends), both in the n-well on VDD. VBP has 12, VBC 5 and IREF 5 pmosHV gates of 10 um by 10 um to VDD, so that the bias follows VDD and the array sees little of its ripple. VBP takes rppd because with rhigh of 1.22 MOhm it settled in 105.7 us at ss and -40 C on the schematic mirror, over the 100 us row. A p+ guard ring on VSS closes around the cell, which is 148.2 um by 61.2 um (9074.6 um²).

| port | direction | function |
| --- | --- | --- |
| VDD | supply | 3.3 V, on Metal1 and Metal2 beside VBP and VBC |
| VSS | ground | the guard ring |
| IREF | input | the reference current from the master DAC, at most 100 fF to VSS |
| VBP | output | the LSB cells' gate bias, on Metal2 between VDD wires |
| VBC | output | the cascodes' gate bias, on Metal2 between VDD wires |

The mirror and the well supply (under [The switch bank](#the-switch-bank)) are both clean in DRC, LVS and extraction. signoff's LVS does not compare a resistor's body terminal, so `make check-bodies` reads signoff's extracted netlists and requires every rhigh and rppd body of both cells on VDD. The pending row `lvs:rhigh_body` records the gap.

The `mirror` bench runs the extracted mirror into the extracted `dac_array` with every S net held 0.7 V below VDD, 100 fF on IREF and 5 fF on VBP. Its full-scale rows run at tt, ss and ff, and its settling, time-constant and ripple rows at each of them at -40 and 125 C. Figures from the signoff step of `make check` at commit 89175bb, each row's worst point:

| row | bound | worst figure |
| --- | --- | --- |
| full scale from the mirror, IREF 2.5 uA | 19 to 21 uA | 19.906 uA (ss) |
| full scale over IREF x 255 / 32 | 0.995 to 1.005 | 0.99919 (ss) |
| settling to within 39 nA after IREF steps from 2.5 to 1.25 uA | at most 100 us | 77.50 us (ss, 125 C) |
| time constant by hand over the fitted one | 0.8 to 1.2 | 0.9971 (ff, 125 C) |
| ripple that the bias adds, 100 fF on IREF | at most 0.064 % | 0.0530 % (ff, -40 C) |
| the same at ff, 125 C, 3.0 V | at most 0.064 % | 0.0368 % |

By hand the full scale is 19.906 uA at every corner, and the settling at ss and 125 C is 78 us. The ripple bound is what the 0.1 % row leaves after the 0.0356 % that the core reads with VBP and VBC tied to VDD. The working of every bound and hand figure is written beside its row in `signoff/dac.toml`, and the study *DAC core: topology, bias and headroom* gives every point and the three attempts at the VBP resistor.

## The current-source array

`dac_array` holds the DAC's 255 LSB cells and one spare in a 16 x 16 core, placed in common-centroid order by `cirmap/place/centroid.py`, inside one ring of dummy cells. A channel under the core merges the cells' drains into the 34 S nets, which leave at the bottom edge for the cascode bank. The whole array sits in one n-well on VDD inside a closed p+ guard ring on VSS.

| port | direction | function |
| --- | --- | --- |
| VDD | supply | sources, n-well, taps and shields, on the Metal1 bus at the top |
| VSS | ground | the guard ring, on Metal1 |
| VBP | input | every LSB gate, on Metal2 at the bottom left |
| S0 to S33 | inout | unit source nets on Metal2 at the bottom edge, numbered as in `dac_core` (0 to 30 thermometer, then 4, 2 and 1 LSB) |

Every site holds the same tile, `cirmap/blocks/dac/tile.py`, an sg13_hv_pmos of 0.6 um by 10 um with no tap and no cascode, 10.89 um by 1.33 um. Its gate contact sits at the top edge beside the VDD strip, which runs the tile's full height so that a column of tiles joins it. VBP crosses every tile on Metal2 at the gate contact's height. The drain pad takes a Via1, and a Metal2 jog carries the drain to one of 19 drain tracks on Metal1 over the gate. A dummy tile ties gate and drain to its own VDD strip. The spare keeps its gate on VBP with its drain on VDD, so that it loads VBP like the others and carries no current. The array primitive `cirmap/primitives/array.py` repeats the tile with mirrored rows if asked, draws the dummy ring and places an ntap1 on every column's strip below and above the ring. It refuses a core whose farthest tile lies more than LU.a from a tap. `cirmap/primitives/ring.py` draws the p+ ring with its contacts and Metal1, and optionally an n-well ring outside it.

Each thermometer unit and the binary 4 and 2 are made of point-symmetric pairs about the array's centre, so their centroids fall on it exactly and a linear gradient cancels in every unit. The 1-LSB unit shares the pair nearest the centre with the spare. The pairs are dealt to the thermometer units so that their quadratic moments (the sums of dx², dy² and dx dy) come out about equal. The switching order is then chosen as in "Switching Sequence Optimization for Gradient Error Compensation in Thermometer-Decoded DAC Arrays" (Cong and Geiger), to keep the running error under quadratic gradients small. Of two candidate orders the placer keeps the one with the lower largest INL under unit quadratic gradients, 0.119 LSB when each gradient reaches 1 LSB at the farthest cell. The search that balances the moments runs on whole numbers and starts from nine fixed deals, so that KLayout's Python, which draws the array, and python3, which runs the post scripts, place alike. `python3 -c 'from cirmap.blocks.dac import array; array.print_placement()'` prints the map and the order.

### The centroid proof

`make check-centroid` proves the placement from the generated GDS, not from the placer. `cirmap/checks/centroid.py` extracts the transistors and nets of `build/gds/dac_array.gds` itself, with KLayout's layout-to-netlist on the kit's layers, and names the nets by their labels. It takes every sg13_hv_pmos whose gate is on VBP and whose other diffusion is on VDD as an LSB cell of the S net on its drain, or as a spare when both diffusions are on VDD. A transistor on an S net under any other gate (a cascode on VBC, say) is counted as left out. Each of the 31 thermometer units must have exactly 8 cells, and its centroid must lie within 0.1 um of the centroid of all 256 LSB cells, the spare included, because the spare fills the core beside the units. The offsets are compared in exact fractions of the 1 nm database unit. The check prints one line a unit (count, centroid, offset) and a last line of `centroid PASS`. It exits 1 with a `centroid FAIL` line on a unit that fails, a missing or unreadable GDS, a missing or shorted label, or a transistor on VBP that it cannot classify. It runs on every `make`, which writes the positions to `build/centroid/dac_array.json`, and again in `make check`.

In `make check` at commit 89175bb it printed every thermometer unit at (98.010, 11.875) um with 8 cells and an offset of 0.0000 um. By hand, core site (c, r) has its gate centre at ((c + 1) x 10.89 + 5.445, (r + 1) x 1.33 + 0.57) um, and every unit's sites average to column and row 7.5. The 1-LSB unit S33 reads 5.4855 um off, which is its site (7, 7) beside the spare at (8, 8), and it is not judged.

The fault `tests/cases/unit_off_centre.patch` makes the placer trade the first thermometer unit's cell nearest the spare with the spare. `signoff/dac.toml` plants it, rebuilds `dac_array` and expects `make check-centroid` to print `centroid FAIL S0: off centre by more than 0.1 um`. S0 then reads 1.164 um off and no other unit fails.

The gradient loop, `cirmap/models/gradient.py`, runs next on those positions. It shifts every cell's threshold by a linear gradient at 0 to 180 degrees in steps of 15, and then by a bowl centred on the core. A cell's current moves by gm/Id times its shift, with gm/Id from the LSB cell's operating point at tt (6.317 /V). Each gradient moves a cell's current by 1 % (1.583 mV), from the first site to the last for the linear one and at the farthest site for the bowl. The loop builds the transfer curve in the placer's switching order with the bench post script's own DNL and INL (`cirmap/models/transfer.py`), and does the same for the same sites filled row by row and switched in sequence. Figures from the centroid step of `make check` at commit 89175bb:

| gradient | common centroid INL | DNL | row by row INL | DNL |
| --- | --- | --- | --- | --- |
| worst linear | 0.00033 LSB | 0.00033 LSB | 0.339 LSB (90 degrees) | 0.0750 LSB |
| bowl | 0.0272 LSB | 0.0298 LSB | 0.0108 LSB | 0.0162 LSB |

The row-by-row figure at 90 degrees is worked out by hand beside `tests/test_gradient.py`. With a = 0.01 / 15 per row the running sum peaks at code 128 at 512 a, and the worst INL is a (512 - 128 x 7.5 / 255) / (1 + 7.5 a / 255) = 0.3388 LSB. The placed array's linear error comes from the 1-LSB unit alone. Under the bowl the placed array reads worse than the row-by-row one, because the binary units sit at the centre where the bowl is flat. Their 7 cells carry about 0.4 % more than 7 average thermometer cells, and that shows at the carries. Both figures are small beside one unit's mismatch (0.37 % sigma).

### The channel and the area

The channel router in `cirmap/route/channel.py` is a constrained left-edge router on the vertical constraint graph. As in "A Dogleg Channel Router", every net doglegs at each of its pin columns. A cycle of constraints that no pin column breaks takes a jog in a free column, or else in a column beside another net's pin, where the jog stays clear of that pin's wire, one jogging net a column. The tracks are filled in six orders (from the top, from the bottom and alternating, each by left edge or longest chain first) and the fewest kept, and a leftover jog column may shorten a chain by a track. A net of one pin is refused with its name. Of twenty random channels from `tests/cases/random_channels.py` (30 nets, 60 columns, 2 to 4 pins a net, seeds 1 to 20) all 20 route, 17 at their density and 3 one track over it, a mean of tracks over density of 1.0061 (`python3 -m pytest -q -s tests/test_channel.py` at commit 44cbdfd). `Channel.check()` verifies every result for shorts and connectivity on its own. `cirmap/route/draw.py` turns its tracks into Metal2 trunks and Metal1 branches at 0.47 um and 0.5 um pitch.

In the array the drain tracks enter the channel from the top and the exits leave at the bottom in columns of their own, so the channel has no vertical constraint and takes exactly its density of 34 tracks. VDD shields run on Metal2 under the lowest trunk and outside the VBP spine, and on Metal1 under the channel and beside the array, all over the n-well, so that S and VBP face VDD and not the ring.

The area by hand is (18 x 10.89 + 3.3) um by (18 x 1.33 + 2.7 + 16.1 + 2.6) um. Here 3.3 um is the shields, well and ring at the two sides, 2.7 um the top taps, bus and ring, 16.1 um the channel and 2.6 um the shields, exits and ring below it. That is 199.3 um by 45.3 um, or 9,030 um².

### Array figures

The `array` bench holds every S net at vdd - 0.7 V, about the cascode source voltage that the sizing study found, and takes VBP from one diode-connected LSB cell fed by one LSB. It prints the 34 unit currents, and its post script `benches/dac/linearity.py` builds the transfer curve from them and the placer's switching order and prints DNL, INL (against the line through codes 0 and 255) and the linearity flag. `dac_array` is extracted with wire resistance. The `array_capacitance` bench reads the extracted netlist. Figures from the signoff step of `make check` at commit 89175bb:

| row | bound | tt | ss | ff |
| --- | --- | --- | --- | --- |
| area (goal) | at most 10,000 um² | 9,042 um² | | |
| thermometer units' spread about their mean, no mismatch | at most 0.1 % | 0.00236 % | 0.00194 % | 0.00277 % |
| unit 0 over the thermometer mean, sigma of 40 samples (stretch) | within 25 % of 0.443 % | 0.374 % | | |
| share of 40 samples with \|DNL\| <= 0.5 and \|INL\| <= 1 LSB | at least 0.9 | 1.00 | | |
| capacitance from all S nets to VSS | at most 8 fF | 3.48 fF | | |
| capacitance from VBP to VSS | at most 2 fF | 0 fF | | |
| extracted capacitance from all S nets to VSS over the hand figure | 0.8 to 1.2 | 0.956 | | |

At 1 MHz, 0.1 % of full scale under 100 mV of ripple is the current of 32 fF, and each capacitance bound takes a quarter of it, a femtofarad on VBP counting about 3.5 times. The `array_capacitance` bench also works out the S nets' capacitance to VSS by hand from the GDS, with the coefficients of the kit's Magic extraction, and its own row holds the extracted sum within 20 % of that figure:

| part of the 34 S nets | by hand |
| --- | --- |
| exits, where Metal2 0.2 um wide crosses 0.27 um of bare substrate and the 0.30 um ring band to the cell edge | 1.86 fF |
| fringe left beyond Magic's 8 um halo, on 82 um of Metal2 and 265 um of Metal1 edge that no shape of the same metal faces | 1.78 fF |
| sum | 3.64 fF |
| extracted | 3.48 fF, 0.956 of the sum |

Magic puts the share (2/pi) atan(0.02 c s) of an edge's fringe within a distance s of it, c being the area coefficient of the layer below, and leaves what falls beyond the halo on the substrate even over the well. That is 21 % of a free Metal2 edge's 34.8 aF/um and 11 % of a free Metal1 edge's 39.6 aF/um, and about half the extracted figure. Over the well that fringe would end on the well in silicon, so the extracted figure errs high. An exit side with no other crossing within the halo takes 25.6 aF, and one facing its pair 1.565 um away takes 13.8 aF. The remaining 4 % is about 0.7 aF a cell that Magic takes off an S net through the cell's own drain diffusion. The working is written beside the `array_s_vss_hand` row in `signoff/dac.toml`. The VBP spine's crossing gives about 0.08 fF by hand, and Magic gives it none. We have not traced why.

The crossings at ss, -40 C, 3.0 V and ff, 125 C, 3.0 V were run once outside CI on the array of commit 0d80a0d with `signoff sim signoff/dac.toml array --corner ss --at temp=-40 --at vdd=3.0` and `--corner ff --at temp=125 --at vdd=3.0`. The spread read 0.0027 % and 0.0020 %, unit 0's sigma 0.418 % and 0.325 %, and every sample met the linearity flag.

The array and ring primitives are also signed off alone on small instances in `signoff/dac.toml`. `lsb_array_c2r2` is a core of 2 x 2 tiles with every drain pinned (435 um²), and `ringed_pmos_p` and `ringed_pmos_pn` are one PMOS inside the p+ ring, without and with the n-well ring.

## The cascode bank

The two banks sit under the array, between its S exits and the outputs, and are drawn in `cirmap/blocks/dac/banks.py`. Both hold their 34 units at a pitch of 5.77 um, the slope of a line fitted through the array's S exits, with one dummy at each end. The exits themselves come in pairs 1.7 to 3 um apart with gaps of 8 to 10 um between, so no single pitch meets all of them, and the drawn core's channel will take the offsets of up to 4.1 um. Each bank is signed off alone inside its own p+ guard ring on VSS.

`dac_cascode_bank` holds one sg13_hv_pmos of 0.5 um by 1 um per unit. Its gate goes up to VBC on Metal2 between two VDD lines on Metal2, and its source up to the S pin and its drain down to the D pin, both on Metal2 from Via1 on the device's own strips. An n-well tie sits between every two cascodes and connects to both VDD lines. The dummies carry their gate on VBC with source and drain on VDD, so that every cascode has the same neighbours. The n-well is a band under the lines and ties with a finger down round each cascode, 1 um below its Activ. The finger keeps the fringe of the gate poly over the well (on VDD), and the gaps between fingers put the drains' fringe on the substrate. For the same reason the ring keeps 2 um from the well at the sides and below, and the band reaches up to the ring, so that the S pins leave over the well. The cell is 210.4 um by 9.85 um (2072 um²).

| port | direction | function |
| --- | --- | --- |
| VDD | supply | the n-well and the two lines beside VBC, on Metal2 at the left edge |
| VSS | ground | the guard ring |
| VBC | input | every cascode gate, on Metal2 at the left edge between VDD wires |
| S0 to S33 | inout | cascode sources, on Metal2 at the top edge, numbered as in `dac_core` |
| D0 to D33 | inout | cascode drains, on Metal2 at the bottom edge |

The `banks_capacitance` bench reads the cascode bank's extracted netlist with `benches/dac/banks_capacitance.py`. It prints the wiring capacitance between nets and the wire resistance from each cascode's source to its S pin for all 34 units. Each bound is worked out beside its row in `signoff/dac.toml`. Figures from the signoff step of `make check` at commit 89175bb:

| row | bound | figure | basis of the bound |
| --- | --- | --- | --- |
| wiring from VDD, VBC and the S nets to OUTP, OUTN and the drains | at most 4 fF | 3.87 fF | an eighth of the 32 fF that 0.1 % of ripple at 1 MHz allows |
| VBC to VSS | at most 2 fF | 1.54 fF | as for VBP in the array |
| spread of the S wire resistance over the thermometer units | at most 450 Ohm | 0 Ohm (29.0 Ohm each) | 2.2e-9 of a unit's current per Ohm |

The resistance bound is the spread that would move one thermometer unit's current by 1e-6, a thousandth of the 0.1 % spread of `array_spread`. A resistance between a cascode's source and its S pin carries the unit's 627 nA and lowers its LSB cells' source-drain voltage by that drop. A difference of dR therefore moves the unit by 8 gds_l x 627 nA x dR, with gds_l / I = 3.5e-3 /V for the LSB cell at ss (the `unit8` row's operating point). Every source reads the same 29.0 Ohm, so the S side moves no unit.

The S nets also read 2.8 fF to VSS, which no row holds, because much of it is where the pins cross the bank's own ring, and the drawn core will not have that ring.

## The switch bank

`dac_switch_bank` holds one pair of sg13_hv_pmos of 0.3 um by 0.4 um per unit that share their source diffusion. That diffusion falls under the cascode's drain, so each D net drops straight in. The pairs and their ties sit in an n-well on VDDQ, with a VDDQ line on Metal1 above them. Under the pairs run the OUTP trunk on Metal3, then a VSS line, the OUTN trunk and another VSS line on Metal2, 2 um apart. The gates run down past them on Metal1 to the SP and SN pins at the bottom edge, where the level shifters will sit. OUTN drops to its trunk 0.4 um beside its strip, away from the SN gate's column, because the two side by side on Metal1 at minimum space put 12 fF between OUTN and the SN gates in a first drawing. Each bank keeps 0.9 um (half of NW.b1, the space between n-wells on different nets) between its well and the edge at which the two banks meet. The cell is 206.6 um by 12.6 um (2603 um²).

| port | direction | function |
| --- | --- | --- |
| VDDQ | supply | the switches' n-well, on Metal2 at the left edge |
| VSS | ground | the guard ring and the lines beside the trunks |
| OUTP | output | the trunk on Metal3, leaving at the left edge |
| OUTN | output | the trunk on Metal2, leaving at the left edge |
| D0 to D33 | inout | the pairs' sources, on Metal2 at the top edge |
| SP0 to SP33, SN0 to SN33 | input | the switch gates, on Metal2 at the bottom edge, low on SPk to steer unit k to OUTP |

The `banks` bench holds the extracted switch bank at code 255 (every SP at VSS and every SN at VDDQ, so the ON switches join the drains to OUTP) and reads the capacitance on OUTP from an AC run at 1 MHz. The `banks_trunk` bench reads the extracted netlist and prints the wire resistance from each ON switch to the OUTP pin for all 34 units. Figures from the signoff step of `make check` at commit 89175bb:

| row | bound | figure | by hand |
| --- | --- | --- | --- |
| capacitance on OUTP at code 255, switch bank and trunk | at most 60 fF | 56.6, 57.1 and 56.4 fF at tt, ss and ff | 58.6 fF at tt, of which 26.2 fF is switches from the operating point and 32.5 fF extracted wiring |
| spread of the OUTP wire resistance over the thermometer units | at most 2100 Ohm | 38.1 Ohm (37.1 to 75.2 Ohm) | 20 uA x dR over 68 GOhm, 4.7e-10 of a unit's current per Ohm |

The 60 fF bound is this bank's share of the 160 fF that the 500 kHz stretch row allows on OUTP. The resistance bound, like the cascode bank's, is the spread that would move one thermometer unit's current by 1e-6. On the output side the cascode divides the drop. The 38.1 Ohm along the trunk moves a switch by at most 20 uA x 38.1 Ohm = 0.76 mV, and at the least 68 GOhm of a cascoded unit that is 1.1e-11 A, 1.8e-8 of its current.

The SN gates sit on VDD at code 255 and follow its ripple. They read 1.3 fF of wiring to OUTP and the drains, which no row holds. Run once outside CI, `signoff sim signoff/dac.toml banks` at ss with -40 C and 3.0 V, ff with 125 C and 3.0 V, ss with -40 C and 3.6 V and ff with -40 C and 3.0 V read 57.0, 57.5, 55.6 and 57.4 fF on OUTP.

### The quiet well and its supply

The switches sit in a well of their own so that VDD's ripple does not reach OUTP through them. `dac_well_supply` (`cirmap/blocks/dac/well.py`) feeds that well. It holds rhigh of 2.50 MOhm at tt (0.5 um by 37.95 um, 19 bends) from VDD to VDDQ in an n-well on VDD, and 9 nmosHV gates of 10 um by 10 um (about 4.5 pF) from VDDQ to VSS, in a p+ guard ring.

The resistor alone gives the well no DC strength. At ss, 0.4 uA drawn from VDDQ pulled it to 2.01 V, and on the core's schematic 1 uA took it to 1.27 V (0.86 V at -40 C), under OUTP, where the OUTP current fell by 245 nA (332 nA). The cell therefore also holds a clamp MQ, a diode-connected pmosHV of 10 um by 0.5 um from VDD to VDDQ. It sits in the resistor's n-well above the well tie, and its drain is joined to the VDDQ column on Metal2 across the resistor. The clamp holds VDDQ about one threshold under VDD and carries nothing while the well is unloaded. It adds 13.1 fF from VDD to VDDQ at tt (the kit's model at zero bias), which lifts the well's ripple at 1 MHz from 1.41 % to 1.44 % of VDD's. The cell keeps its 51.0 um by 42.8 um (2178.8 um²).

| port | direction | function |
| --- | --- | --- |
| VDD | supply | 3.3 V |
| VSS | ground | the capacitors' channels and the guard ring |
| VDDQ | output | the switches' n-well |

The `well_load` bench wires the five extracted parts as `dac_core` at code 255 and steps a load on VDDQ up from 0 to 1 uA, each point starting from the last. Its two rows run at ss, at -40 C, where the clamp's threshold is highest, and at 125 C, where the switches' junctions leak most. Figures from the signoff step of `make check` at commit 89175bb:

| row | bound | ss, -40 C | ss, 125 C |
| --- | --- | --- | --- |
| `well_clamp_vddq`, VDDQ with 1 uA drawn from it | at least 2.15 V | 2.2693 V | 2.4806 V |
| `well_clamp_outp`, change of the OUTP current at code 255 | at most 39 nA | 0.0021 nA | 0.0278 nA |

By hand at ss and -40 C, where rhigh is 3.64 MOhm, the resistor carries 0.20 uA and the clamp the other 0.80 uA, at which the clamp needs a VSG of 0.73 V, so VDDQ sits at 2.27 V. The switches' junctions then see 0.62 V of reverse bias instead of 1.35 V, and their leakage is all that moves OUTP. Run once outside CI, ff at 125 C and 3.0 V read 2.603 V and 0.025 nA.

Note that the deck drives the SN gates from a node named GATEN through a 0 V source. With the switch bank's 106 nodes on one instance, ngspice left the last seven (SN27 to SN33) at 0 V when they were named VDD, like the corner parameter vdd. `tests/test_bench_decks.py` now refuses a bench instance of over 99 nodes that names a node like a corner parameter.

VDDQ after power-up is judged in the core's `powerup` bench below.

## The core

`dac_core` is the current-steering core as a schematic, from `cirmap/blocks/dac/core.py`, made of the drawn cells that the drawn core will place. It joins the mirror `dac_mirror`, the current-source array `dac_array`, the cascode bank `dac_cascode_bank` with one cascode per unit, the switch bank `dac_switch_bank` with one switch pair per unit, and the well supply `dac_well_supply`. The DAC's one guard ring around all its 3.3 V devices waits for the drawn DAC. The study *DAC core: topology, bias and headroom* explains each choice. It runs the core in a unit form, `dac_core_units`, in which every unit is a subcircuit with its own cascode beside its own switch pair (`dac_switch`), so that it can edit one unit alone. The two forms differ only by the dummies and the array's spare cell, and at commit e178096 the `core` bench read the same on both to the last digit then shown.

| port | direction | function |
| --- | --- | --- |
| VDD | supply | 3.3 V, sources, wells and bias |
| VSS | ground | substrate and the VDDQ capacitor |
| IREF | input | reference current sunk by the master DAC, 2.5 uA at full amplitude, at most 100 fF to VSS |
| OUTP, OUTN | output | the steered currents |
| VBP, VBC | inout | the array's bias, brought out for the benches |
| SP0 to SP33 | input | switch gates to OUTP, low to steer unit k to OUTP |
| SN0 to SN33 | input | switch gates to OUTN, the complement of SPk |

Units 0 to 30 are the thermometer units, and 31, 32 and 33 carry 4, 2 and 1 LSB. The `core` bench sets code 255 and adds 5 fF from VBP and from VBC to VSS. Figures from the signoff step of `make check` at commit 89175bb, on the schematic:

| row | bound | tt | ss | ff |
| --- | --- | --- | --- | --- |
| full scale | 19 to 21 uA | 19.911 uA | 19.907 uA | 19.912 uA |
| VDD current | at most 30 uA | 22.411 uA | 22.407 uA | 22.412 uA |
| ripple, 100 mV at 1 MHz | at most 0.1 % | 0.0449 % | 0.0438 % | 0.0473 % |
| DC output resistance | at least 2000 MOhm | 8274 MOhm | 3149 MOhm | 9854 MOhm |
| output impedance at 10 kHz, schematic only (see below) | at least 10 MOhm | 249 MOhm | 232 MOhm | 245 MOhm |
| cascode Vsd over Vdsat | at least 0.1 V | 0.666 V | 0.350 V | 1.009 V |
| output impedance at 500 kHz (stretch) | at least 2 MOhm | 7.41 MOhm | 7.15 MOhm | 7.47 MOhm |

Every figure in this table is a schematic figure, and the drawn core will move some of them. The output impedance at 10 kHz moves most. A review ran the core bench with the extracted `dac_array` in place of the schematic array and read 86, 67 and 87 MOhm at tt, ss and ff, about a third of the schematic's, because each S net has 16 to 17 fF to VBP and 4 to 16 fF to VDD in the drawn array. That is still far above the 10 MOhm row. A later review put all five extracted parts into the core bench, and every core row still held. The ripple read 0.054 to 0.059 % there with nothing on IREF, 0.069 % at ff with 100 fF on IREF, and 0.0976 % with 300 fF. The drawn core's bench will judge every row on its extraction.

The `powerup` bench runs the core's schematic with VDD and IREF ramped from 0 over 10 us, code 255 and the outputs at 1.65 V. Figures from the signoff step of `make check` at commit 89175bb:

| row | bound | tt | ss | ff | ss, -40 C |
| --- | --- | --- | --- | --- | --- |
| VDDQ 100 us after the ramp starts (`core_vddq`, `powerup_vddq_cold`) | at least 2.15 V | 3.2999 V | 2.9996 V | 3.6000 V | 2.9988 V |
| OUTP current 200 us after the ramp starts, less its operating point (`powerup_outp`, `powerup_outp_cold`) | at most 39 nA | 0.0999 nA | 0.0405 nA | 0.148 nA | 0.101 nA |
| time until the OUTP current is within 39 nA of its operating point, no row | | 89.9 us | 97.2 us | 83.5 us | 96.0 us |
| output current with VDD at 0 V and the outputs at 1.65 V, no row | | 1.340 mA | 1.555 mA | 1.567 mA | 1.230 mA |

By hand VDDQ charges through the well resistor into the 9 gates (about 4.5 pF) with a time constant of about 11 us at tt and 16 us at ss and -40 C, and the clamp charges it faster still while VDD - VDDQ is over a threshold. The transient runs with Gear integration, because under the trapezoidal rule the OUTP current rang by about 30 nA peak to peak from one time step to the next. On the five extracted parts the OUTP current took 107.7 us to settle at ss (finding 32 in *Design review*), and the drawn core's bench will judge that.

With VDD at 0 V and the outputs held at 1.65 V every switch conducts, because SN sits at VDD. The current flows from OUTP and OUTN through the switch channels and out through the cascodes' drain junctions into the cascode bank's and the array's VDD wells, and through the switch well and the clamp's drain junction into VDD. A floating VDD is back-powered to about 1.5 V. VDD must therefore be held low and able to sink 1.6 mA, or the outputs left undriven, until VDD is up. The datasheet will state this path (`unbuilt:views:dac_datasheet`).

## Set-up

```
export PDK=ihp-sg13g2
make          # every layout and netlist into build/, then the centroid check, which writes the array's cell positions
make check    # the Python packages where missing, the build, the centroid check and gradient loop, the unit tests, signoff, the resistor body check, then the Monte Carlo check
```

The two commands do all the set-up that a fresh machine needs. Both install pytest 9.2.0 and the klayout Python module 0.30.8 with pip when `import pytest` or `import klayout.db` fails (the pins are in the Makefile's `python-packages` target, which `make` reaches through the centroid check and `make check` runs first).

The machine's shell sets `PDK=sky130A` for other work, and the Makefile and the Python code refuse it rather than quietly use another kit, which is why the block begins with the export. `PDK` must be `ihp-sg13g2` or unset. The kit is found at `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` by default). The drawing flow `flows/build.py` runs under `klayout -zz -r` and needs `KLAYOUT_PATH` and `PDK_ROOT`, which the Makefile sets. One cell can be drawn by hand like this:

```
klayout -zz -r flows/build.py -rd cell=dac_array -rd out=build
```

`make` writes `build/gds/CELL.gds` and `build/netlist/CELL.spice` for every published cell (a schematic-only cell such as `dac_core` gets its netlist alone) and `build/centroid/dac_array.json`. No views (LEF, symbols, datasheets) are written yet. Two builds of one commit give the same bytes, because the GDS is written without timestamps, and `make -j` is safe. A recipe that fails leaves no half-written target, and a drawing that fails writes neither its GDS nor its netlist.

`make check` prints a `time STEP: N s` line for each step, then signoff's report and `signoff/pending`. It fails on any signoff verdict other than PASS or OPEN and on a Monte Carlo figure more than 25 % from its Pelgrom prediction.

`.ci/run` is what CI calls. It installs GNU make and GNU patch with `apt-get` where `dpkg` does not list them, and checks that klayout, ngspice, magic, netgen and signoff are on the PATH. It then runs `make check` with an empty HOME and `PDK=ihp-sg13g2`, and adds its own `time install`, `time check` and `time whole run` lines.

### Make targets

| target | what it does |
| --- | --- |
| `all` (the default) | every GDS and netlist into `build/`, and the centroid check, which writes `build/centroid/dac_array.json` |
| `check` | `python-packages`, then the build, `check-centroid`, the unit tests, `signoff`, `check-bodies` and the Monte Carlo check, each timed |
| `test` | `python-packages`, then `python3 -m pytest -q tests` |
| `signoff` | the build, then `signoff run` on every configuration (today `dac`) into `build/signoff-CONFIG.txt`, then prints the reports and `signoff/pending`, and fails on a verdict other than PASS or OPEN |
| `check-centroid` | the centroid check on `build/gds/dac_array.gds`, rewriting its positions, then the gradient loop |
| `check-bodies` | the resistor body check on the extracted netlists of `dac_mirror` and `dac_well_supply`, which `signoff` must have written |
| `python-packages` | installs pytest 9.2.0 and klayout 0.30.8 with pip, each only when it cannot be imported |
| `clean` | removes `build/` |

### Where the results land

| path | contents |
| --- | --- |
| `build/gds/CELL.gds`, `build/netlist/CELL.spice` | every published cell's layout and netlist |
| `build/centroid/dac_array.json` | the LSB cells' positions from the array's GDS, for the gradient loop |
| `build/signoff-dac.txt` | signoff's printed report of the whole `dac` configuration and its time |
| `build/signoff/dac/report.json` | the verdict, every check with its items, and one figure a row, from the row's worst corner |
| `build/signoff/dac/spec/values.csv` | every figure of every row at every corner and sample |
| `build/signoff/dac/spec/BENCH/CORNER/` | one run of a bench, with its deck (`run.sp`) and its logs |
| `build/signoff/dac/netlists/CELL.spice` | signoff's extracted netlists, which `make check-bodies` reads |
| `build/signoff/dac.sim.BENCH/` | the runs of `signoff sim signoff/dac.toml BENCH`, with a `spec/values.csv` of their own |

A row with `at` points gets a run folder for each, named like `ss_temp_-40` or `ff_temp_125_vdd_3.0`, and a mismatch sample gets one like `tt_sample_7`. One bench's figures, without the rest of signoff, come from `signoff sim`, for example `signoff sim signoff/dac.toml array` (every corner) or `signoff sim signoff/dac.toml array --corner tt --samples 0`.

## Tools

| tool | version seen here | used for |
| --- | --- | --- |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | no version number, the newest CHANGELOG entry is dated 2024-10-14 | PCells, rule table, models, DRC deck |
| KLayout | 0.30.8 | drawing (`klayout -zz -r`) |
| `klayout` Python module | 0.30.12 (the Makefile installs 0.30.8 only where none is importable) | the centroid check and the tests |
| ngspice | 45 | benches and studies, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` |
| Magic and Netgen | 8.3.629 and 1.5.321 | extraction and LVS, run by signoff |
| signoff | 1.6c | the project's sign-off: DRC, LVS, extraction, the specification rows, the lock |
| Python | 3.11 with pytest 9.2.0, and KLayout's own 3.13 under `klayout -zz -r` | tests and studies, and the drawing flows |
| GNU patch | 2.8 | applies the deliberate test bugs to copies of the code |

## Cells

Every cell kind is registered once in `cirmap/cells.py` with its description, its circuit generator, its drawer and the rule that names a cell from its arguments. The same arguments give back the same cell, and its circuit is generated the first time it is asked for, so listing the cells or loading one block does not run the placer. Layout intent that a netlist cannot carry is a declared field of the circuit, such as the array's `Sites` (its core's columns and rows and the drain net of each site). The DAC's segmentation (31 thermometer units of 8 LSB cells, then binary units of 4, 2 and 1) is written once, in `cirmap/blocks/dac/segmentation.py`, which needs no kit, and the generators, the checks, the models and the benches import it. `python3 -m cirmap.cells` prints the published cells that have a layout and `python3 -m cirmap.cells schematic` those that have only a schematic so far (`dac_core`). The Makefile, `flows/build.py` and the layout tests all read those lists. Every drawer takes an origin, and `tests/test_origin.py` draws each published cell at the origin and at three offsets and requires the two to be equal. Layer numbers are read by name from the kit's layer properties (`libs.tech/klayout/tech/sg13g2.lyp`) and rule values from its rule table.

## Timing

The run that this README names is `make check` at commit 89175bb on 8 cores, in a working tree whose `build/` was up to date. Every figure in this README that names no other run comes from its centroid, signoff and Monte Carlo steps. It ended in `SIGNOFF OPEN`, with 1008 unit tests passed and 1 expected failure, and took 332 s.

The whole `bash .ci/run` on clean clones of the same commit, with the shared folder beside them, gave the times below. Both ended in `SIGNOFF OPEN` with the same figures. The 8-core run shared the machine with other work, which is why it took longer than the two-core run.

| step | 8 cores | 2 cores (`taskset -c 0,1`) |
| --- | --- | --- |
| install | 0 s | 0 s |
| build, with the centroid check | 36 s | 36 s |
| centroid check and gradient loop | 2 s | 1 s |
| unit tests | 313 s | 253 s |
| signoff dac | 179 s | 219 s |
| resistor body check | 1 s | 0 s |
| Monte Carlo check | 1 s | 1 s |
| whole run | 534 s | 511 s |

`make check` installs the Python packages before its first timed step, and only where they are missing. This machine has them. At commit 465ebcf the whole run took 308 s on 8 cores and 437 s on two.

At commit e178096, before the banks were drawn, the whole `.ci/run` took 233 s on 8 cores and 354 s on two, with 157 and 163 s of unit tests, 45 and 159 s of signoff and 575 unit tests. The run at commit d753de3, before the mirror and the well supply were drawn, took 333 s on 8 cores and 670 s on two. Figures on this host move by a fifth or more between runs.

The well supply's new steps on two cores, at commit 89175bb and after it:

| step | 2 cores |
| --- | --- |
| `signoff sim signoff/dac.toml well_load` (2 runs on the five extracted parts, with `taskset -c 2,3` beside the two-core run at commit 89175bb) | 23 s |
| build `dac_well_supply` | 2.7 s |
| `tests/test_well.py` and `tests/test_bench_decks.py` | 7.8 s |

The mirror's and the well supply's own steps were timed one by one on two cores at commit e178096, the benches alone on the machine with `taskset -c 0,1`, the rest with `taskset -c 2,3` beside that commit's two-core run:

| step | 2 cores |
| --- | --- |
| build `dac_mirror` | 2.5 s |
| build `dac_well_supply` | 2.1 s |
| DRC, LVS and extraction of both cells (`signoff run --only drc,lvs,pex` of a configuration holding the two) | 8 s |
| `signoff sim signoff/dac.toml mirror` (10 runs on the extracted mirror and array) | 45 s |
| `signoff sim signoff/dac.toml powerup` (4 runs on the core's schematic) | 4.8 s |
| the mirror's, the well supply's, both benches' post-script and the body check's tests | 16 s |
| `make check-bodies` | 0.5 s |

The banks' own steps were timed one by one on two cores with `taskset -c 0,1`, on the machine alone, on the tree of commit dd4c195:

| step | 2 cores |
| --- | --- |
| build `dac_cascode_bank` | 2.8 s |
| build `dac_switch_bank` | 3.0 s |
| DRC, LVS and extraction of both cells (`signoff run --only drc,lvs,pex` of a configuration holding the two) | 10 s |
| `signoff sim signoff/dac.toml banks` (3 runs on the extracted switch bank) | 3.0 s |
| `signoff sim signoff/dac.toml banks_capacitance` | 2.2 s |
| `signoff sim signoff/dac.toml banks_trunk` | 2.9 s |
| `tests/test_banks.py` | 6.5 s |

The array's own steps were timed one by one on two cores at commit cc3372d:

| step | 2 cores |
| --- | --- |
| build `dac_array` | 4 s |
| build `lsb_array_c2r2` | 3 s |
| `tests/test_array.py` | 5 s |
| placer, router, post script and capacitance tests | 2 s |
| `signoff sim signoff/dac.toml array` (extraction with resistance, 3 corners and 40 samples at tt) | 91 s |
| `signoff sim signoff/dac.toml array_capacitance` | 5 s |

The study *DAC core: topology, bias and headroom* gives the time of each of its benches.

## Repository

| path | contents |
| --- | --- |
| `cirmap/tech.py` | layers and rule values by name from the kit's files, device limits and model names, the PCell library |
| `cirmap/circuit.py` | `Circuit`, `Port`, `Net`, `Instance` and the SPICE writer |
| `cirmap/shapes.py` | boxes drawn on the kit's layers, shared by the devices and the primitives |
| `cirmap/devices.py` | MOS devices and taps from the SG13_dev PCells, with terminals, gate contacts and Metal1 pins |
| `cirmap/geometry.py` | rectangles on the kit's grid |
| `cirmap/primitives/` | `pair` (two devices on one diffusion, or side by side), `array` (a tile on a grid with its dummy ring and taps), `ring` (guard rings), `capacitor` (MOS capacitors on a grid with shared rails) and `wires` (vias, straps, labels) |
| `cirmap/place/centroid.py` | the common-centroid placer and the switching order |
| `cirmap/route/` | the channel router (`channel.py`) and its drawer (`draw.py`) |
| `cirmap/cells.py` | the cell registry |
| `cirmap/blocks/dac/` | the DAC's cells, one module a cell kind: `unit.py`, `switch.py`, `core.py`, `tile.py` (the LSB tile and its helpers), `array.py`, `mirror.py`, `well.py` and `banks.py` (both banks), and its segmentation in `segmentation.py` |
| `cirmap/blocks/rings.py` | the guard-ringed PMOS on which the ring primitive is signed off |
| `cirmap/checks/labels.py` | port labels on metal in a GDS cell |
| `cirmap/checks/centroid.py` | the centroid check of the current-source array, from its GDS |
| `cirmap/checks/resistor_body.py` | the body net of every poly resistor in an extracted netlist (`make check-bodies`) |
| `cirmap/sim.py` | our own ngspice runs for studies and hand-calculation tests, and the netlist reader that the post scripts and checks share |
| `cirmap/sizing/` | hand calculations kept as code: `pelgrom` (LSB cell sizing, linearity sigma and yield) and `montecarlo` (the prediction against signoff's samples) |
| `cirmap/models/` | behavioural models: `transfer` (the transfer curve, DNL and INL from unit currents) and `gradient` (the gradient loop over the array's cell positions) |
| `flows/build.py` | the `klayout -zz -r` entry point that writes `build/gds/CELL.gds` and `build/netlist/CELL.spice` |
| `benches/dac/` | the signoff benches `unit.sp`, `unit8.sp`, `unit_narrow.sp`, `core.sp`, `mirror.sp`, `powerup.sp` and `well_load.sp`, the post scripts `settling.py` and `linearity.py` (for `array.sp`), `banks.sp`, the command benches `array_capacitance.py` and `banks_capacitance.py`, the hand-calculation decks `unit_op.sp` and `unit8_op.sp`, and `studies/` (IREF capacitance, cascode bias, core topology) |
| `benches/dds/studies/` | the VDDL rail study |
| `signoff/` | `dac.toml`, the locked limits copied from the shared lock (never edited here), and `pending` |
| `.ci/run` | the CI entry point |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, among them the deliberate bugs that some tests apply to a copy |
| `doc/` | the design review table and the study reports in `doc/studies/` |
