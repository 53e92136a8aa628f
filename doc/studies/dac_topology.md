# DAC core: topology, bias and headroom

The core of the slave DAC is generated as a schematic by `cirmap/blocks/dac/core.py`. It holds 255 LSB cells of sg13_hv_pmos 0.6 um by 10 um in 34 cascoded units (31 thermometer units of 8 cells, binary units of 4, 2 and 1), one 0.5 um by 1 um cascode per unit, and one switch pair per unit (two sg13_hv_pmos of 0.3 um by 0.4 um) to OUTP and OUTN. The switch pairs sit in their own n-well on VDDQ, which `dac_well_supply` feeds from VDD through about 2.5 MOhm of rhigh and holds with about 4.5 pF of MOS capacitance to VSS. The mirror, `dac_mirror`, is four 8-cell units on stacked diodes fed by IREF. Its cascode is 4 um by 0.5 um, wider and shorter than the array's. VBP and VBC reach the array through about 1.1 MOhm each (rppd to VBP, rhigh to VBC), and each is decoupled to VDD with MOS capacitors (12 and 5 sg13_hv_pmos of 10 um by 10 um, about 5 pF and 2 pF), as is IREF (5 more). Both cells are drawn and described in the last section. Earlier sections were written when the well was fed through a MOS pseudo-resistor and both bias resistors were rhigh with nothing on IREF, and each table names the commit or arrangement it was run on. There is no ideal element in the cell. The switch gates are 34 complementary pairs (SP0 to SP33 and SN0 to SN33) that the level shifters will drive between VSS and VDD.

The `core` bench (`benches/dac/core.sp`) sets code 255, holds OUTP and OUTN at vout and adds 5 fF from VBP and from VBC to VSS. It reads the full scale, the VDD current, the cascode's margin over its saturation voltage, the ripple at 1 MHz, and the OUTP impedance at 1 mHz, 10 kHz and 500 kHz. Its rows in `signoff/dac.toml` are judged on the schematic until the core is drawn.

## Results

Every row of the `core` bench is met at tt, ss and ff in `signoff run signoff/dac.toml`, and the README's table for the DAC core gives the figures of the run that it names. The VDD current is the full scale plus the 2.5 uA reference branch, and leakage adds nothing visible even at 125 C. The cascode margin at ss is taken at 3.0 V and 125 C with OUTP at 1.65 V, as the ss corner sets them. `python3 benches/dac/studies/core_topology.py crossings` runs the same bench over every combination of tt, ss and ff with -40, 27 and 125 C and 3.0, 3.3 and 3.6 V. The worst figures of those 27 points are a ripple of 0.050 % (ss, -40 C, 3.0 V), a DC output resistance of 3072 MOhm (ss, 125 C, 3.0 V) and a cascode margin of 0.297 V (ss, -40 C, 3.0 V). The LSB cells see 0.58 to 0.83 V everywhere.

## Bias choice

With both copies on the array's 0.5 um by 1 um cascode, a stacked-diode mirror leaves the LSB cells about 0.93 V and the cascode only 0.42 V at ss, 3.0 V, 125 C. The cascode then sits 0.14 V above its Vdsat, and one 8-cell unit reads 53 GOhm against the 68 GOhm that 34 units need for the 2 GOhm row. `python3 benches/dac/studies/cascode_bias.py` compares the ways out over the same 27 points. It models one 8-cell unit mirrored from four reference units fed by 2.5 uA, with the resistor corner following the MOS corner and, separately, crossed with it.

| option | least unit Rout | least cascode margin | reference cascode | extra VDD current |
| --- | --- | --- | --- | --- |
| stacked diodes, reference equal to the array | 53.1 GOhm (ss, 125 C, 3.0 V) | 0.127 V | saturated | none |
| self-biased, rhigh 333 kOhm between VBP and VBC | 60.8 GOhm, 41.4 GOhm with the resistor corner crossed | 0.258 V | up to 0.16 V in triode | none |
| self-biased, rhigh 373 kOhm | 88.4 GOhm, 73.9 GOhm crossed | 0.148 V | up to 0.26 V in triode | none |
| self-biased, rppd 316 kOhm | 119.7 GOhm, 115.0 GOhm crossed | 0.432 V | up to 0.09 V in triode | none |
| stacked diodes, 2 um by 1 um array cascode | 122.9 GOhm | 0.196 V | saturated | none |
| stacked diodes, 4 um by 0.5 um reference cascode | 121.4 GOhm | 0.323 V | a diode, always saturated | none |

A self-biased mirror splits the headroom by IREF x R, and the reference LSB cell and the reference cascode then share exactly one VSG of the LSB cell (0.82 to 1.02 V). An even split therefore leaves the reference cascode at its Vdsat, and rhigh's temperature coefficient moves the split by about 0.3 V over the range. The split also scales with IREF. At half amplitude the rhigh and rppd versions fall to 3.9 and 36 GOhm (scaled to full scale) at ff, 125 C, because the master DAC lowers IREF. A wider array cascode holds too, but it adds drain capacitance on OUTP and gate-drain overlap from VBC, which follows VDD, onto the output.

We take the stacked diodes with a 4 um by 0.5 um reference cascode. It needs less VSG than the array's cascode, which lifts VBC, so the array's LSB cells get 0.68 V and the cascode 0.67 V at ss, 125 C. It tracks process, temperature and IREF, needs no resistor and no current, and keeps the array and its OUTP capacitance unchanged. Its cost is a systematic mirror gain of 0.9991 to 0.9996, which moves the full scale only. The IREF pin sits at VBC, 1.10 V at ss, which the master DAC's sink must allow. A high-swing branch was not simulated, because it would need an NMOS mirror from IREF and 1.3 to 2.5 uA more from VDD, which the chosen bias does without. The `unit8` row of `signoff/dac.toml` mirrors from this reference and reads 245, 121 and 293 GOhm at tt, ss and ff on the extracted cells.

## Supply ripple

`python3 benches/dac/studies/core_topology.py ripple` rebuilds the arrangements of the plan's ripple table from the generated netlist, at the three corners. The figures are the OUTP change under 100 mV at 1 MHz as a share of full scale, with no crossings to VSS unless the row says so.

| arrangement | tt | ss | ff | the plan's figure at tt |
| --- | --- | --- | --- | --- |
| cascode per LSB cell, switches in the VDD well | 0.237 % | 0.259 % | 0.222 % | 0.87 % |
| the same, switch well quiet | 0.197 % | 0.214 % | 0.185 % | 0.29 % |
| cascode per LSB cell at minimum size, switch well quiet, off gates quiet | 0.130 % | 0.143 % | 0.122 % | 0.11 % |
| cascode per unit (34), switch well on VDD | 0.076 % | 0.085 % | 0.071 % | 0.12 % |
| cascode per unit (34), switch well quiet | 0.033 % | 0.036 % | 0.031 % | 0.05 % |
| the same, 5 fF from VBP and from VBC to VSS | 0.045 % | 0.044 % | 0.047 % | |
| the same, series resistors over substrate | 0.687 % | 0.569 % | 0.790 % | |

Our figures keep the plan's order, and the chosen arrangement (one cascode per unit, quiet switch well) is again the best. The first two arrangements read well under the plan's figures (0.24 and 0.20 % against 0.87 and 0.29 % at tt), and the third a little over (0.130 against 0.11 %). The plan's figures came from lumped, unwired equivalents. We have not traced the difference, because those arrangements are not used.

The 5 fF crossings take the chosen arrangement from 0.033 % to 0.045 % at tt. By hand, 5 fF from VBP to VSS against 9 to 10 pF from VBP to VDD (5 pF of decoupling and 4 to 5 pF of LSB gates) leaves VBP 0.05 to 0.056 % of the ripple, 50 to 56 uV. 255 LSB cells at 0.50 uS (gm/Id of 6.3 /V from the Pelgrom code) turn that into 6.4 to 7.1 nA, 0.032 to 0.036 % of full scale. That current is in phase with the ripple, while the junction currents that make the 0.033 % lead it by 90 degrees, so the two add in quadrature to 0.046 to 0.049 %, against 0.045 % simulated.

The series resistors must not sit over bare substrate. Their poly has capacitance to what lies below, and on the VBP side that is the same kind of crossing as the 5 fF above. The last row of the table puts their bodies on VSS. Drawn in an n-well on VDD, their bodies follow VDD instead, which is why the core ties the resistors' body terminal to VDD and the mirror draws both resistors in its n-well. With rhigh on both bias nets, as first built, that row read 0.146, 0.124 and 0.167 %. With rppd on VBP, which needs 6.4 times the length of rhigh for the same resistance, it reads 0.687, 0.569 and 0.790 %, so the well matters more than before.

The first four rows are from an earlier run of the whole `ripple` part, before the mirror was drawn. The last three, and the table of IREF capacitance below, were run again on the core with the drawn mirror's circuit (rppd on VBP, five gates from IREF to VDD) at commit bb0e16e: those three arrangements alone, through the study's own functions, and `core_topology.py iref`. The fifth and sixth rows read as they did before.

Stray capacitance on the IREF pin is the case of the second review. `python3 benches/dac/studies/core_topology.py iref` puts a capacitor from IREF to VSS:

| IREF to VSS | tt | ss | ff | tt, ss and ff with rhigh on both and nothing on IREF |
| --- | --- | --- | --- | --- |
| none | 0.045 % | 0.044 % | 0.047 % | 0.045, 0.044 and 0.047 % |
| 100 fF | 0.044 % | 0.039 % | 0.050 % | 0.066, 0.061 and 0.073 % |
| 200 fF | 0.048 % | 0.039 % | 0.058 % | 0.090, 0.083 and 0.102 % |
| 300 fF | 0.056 % | 0.041 % | 0.070 % | 0.115, 0.106 and 0.132 % |
| 1 pF | 0.127 % | 0.089 % | 0.163 % | 0.262, 0.234 and 0.312 % |

With rhigh on both bias nets and nothing on IREF, the core took 100 fF on IREF within 0.1 % at every corner, and 200 fF was already over at ff. The drawn mirror holds IREF to VDD with five gates (see the last section), and the core now takes 300 fF at its three corners. The DAC still states 100 fF as the largest IREF capacitance to VSS that it takes, because the `mirror_ripple` rows judge the bias with 100 fF at -40 and 125 C, and the cold points are the worst. The master DAC and its wire must stay within it.

## Output resistance and the cascode faults

`python3 benches/dac/studies/core_topology.py rout` reads the DC output resistance intact, with unit 0's cascode gate on a net of its own, and with VBC cut where it enters the array. Every node carries rshunt = 1e15 Ohm to VSS, so that a floating gate has a defined voltage (it settles at 0 V).

The hand figures come from each run's own operating point. Each unit is a series stack of its n LSB cells, its cascode and its ON switch, with every gate and body taken as AC ground. The LSB cells give n gds_l, and each device above them passes on g gds / (g + gm + gmb + gds) of the conductance g below it. The junctions are added as shunts on the node where they sit (the LSB drains and the cascode source on S, the cascode drain and both switch sources on D, the ON switch's drain on OUTP), and the 34 units are in parallel. The same sum serves all three cases, because a fault changes only the operating point of the units it reaches. When g is small against the device's own conductances, the factor is gds / (gm + gmb + gds). It is 0.002 to 0.004 for a saturated cascode, the inverse of the usual cascode gain, but a cascode whose gate has fallen to 0 V is in triode and passes on most of what lies below it. The ON switch is in deep triode in every unit and passes on 95 to 97 %.

| gds / (gm + gmb + gds) | tt | ss | ff |
| --- | --- | --- | --- |
| ON switch | 0.947 | 0.945 | 0.965 |
| cascode with its gate at 0 V | 0.825 | 0.845 | 0.813 |

The figures are from `python3 benches/dac/studies/core_topology.py rout` at commit 011a1d0.

| case | tt | ss | ff |
| --- | --- | --- | --- |
| intact | 8034 MOhm (hand 8036) | 3071 MOhm (hand 3026) | 9499 MOhm (hand 9531) |
| unit 0's cascode gate open | 1337 MOhm (hand 1338) | 861 MOhm (hand 853) | 1616 MOhm (hand 1617) |
| VBC cut at the bank | 50 MOhm (hand 50) | 37 MOhm (hand 37) | 61 MOhm (hand 61) |

Every hand figure is within 1.5 % of the simulation. An earlier form took a faulted unit's LSB cells straight to OUTP, leaving out both the triode cascode and the switch, and the simulation read 20 to 28 % above it. It also left the switch out of the intact units, whose hand figures were then 3 to 6 % low (7631, 2892 and 9223 MOhm). Most of the 1.5 % left at ss comes from the switch well. At 125 C the junctions carry 28 % of the intact conductance, much of it through the switches' junctions into VDDQ, and VDDQ follows OUTP by 6 % at 1 mHz while the hand figure takes it as AC ground. `tests/test_core_study.py` holds the gate-open hand figure within 10 % of the simulation at the three corners.

One open cascode gate brings the core under the 2 GOhm row at every corner, with margin, so the fault of finding 2 can be caught by `spec:rout_dc`.

The plan asks the benches for rshunt = 1e12 Ohm. That puts 1 pS on OUTP and on each of the 34 cascode drains, and the same study reads 6179 MOhm intact at tt against 8034 MOhm with 1e15. At the 2 GOhm bound those 35 pS are 7 % of the budget, so the `op` bench should use 1e15.

## Output impedance at 500 kHz

`python3 benches/dac/studies/core_topology.py zout` sums by hand, from the operating point, everything that sits on the cascode drains and OUTP at code 255: each cascode's drain junction, overlap and drain capacitance, each ON switch's gate capacitance with its overlaps and both junctions (it is in deep triode with its gate at VSS), and each OFF switch's source junction and overlap.

| corner | capacitance | hand at 500 kHz | simulated |
| --- | --- | --- | --- |
| tt | 41 fF | 7.73 MOhm | 7.38 MOhm |
| ss | 43 fF | 7.32 MOhm | 6.82 MOhm |
| ff | 41 fF | 7.70 MOhm | 7.14 MOhm |

The hand figure reads 5 to 7 % high, which leaves 2 to 4 fF for the wells and the terms left out. The stretch row's 2 MOhm allows 160 fF, so the route to OUTP has about 115 fF left.

## Headroom and VDDQ

The switch well is now fed through rhigh from VDD (see the next section). At the operating point the resistor carries only the well's leakage, so VDDQ is within 3 mV of VDD 100 us after power-up at every corner (3.2998, 2.9996 and 3.5999 V at tt, ss and ff). The switches' sources and drains are at vout, so the well is 1.35 V or more above them. Before this change the well was fed through a MOS pseudo-resistor, which read 3.19, 2.53 and 2.97 V at the operating point and charged the well at leakage current after power-up (finding 17 of *Design review of the architecture*).

## Drawn mirror and switch-well supply

The mirror and the switch well's supply are cells of their own, `dac_mirror` (`cirmap/blocks/dac/mirror.py`) and `dac_well_supply` (`cirmap/blocks/dac/well.py`), and `dac_core` takes both as subcircuits. Each is drawn, and is clean in DRC, LVS and extraction in `signoff run signoff/dac.toml`.

`dac_mirror` holds the 32 reference cells in the array's own tile, 8 by 4 inside a ring of 28 dummy tiles from the array primitive, and the four 4 um by 0.5 um reference cascodes. The reference's gate node reaches VBP through rppd RSP (0.5 um by 34.8 um, 60 bends), and IREF reaches VBC through rhigh RSC (0.5 um by 30.25 um, 10 bends). Both resistors sit in the n-well on VDD. VBP has 12, VBC 5 and IREF 5 pmosHV capacitors of 10 um by 10 um to VDD. VBP and VBC leave on Metal2 between VDD wires, and a p+ guard ring on VSS closes around the cell, which is 148.2 um by 61.2 um (9075 um²).

`dac_well_supply` feeds VDDQ from VDD through rhigh RQ (0.5 um by 37.95 um, 19 bends) in an n-well on VDD and holds it with 9 nmosHV capacitors of 10 um by 10 um to VSS, about 4.5 pF. It is 51.0 um by 42.8 um (2179 um²).

signoff's LVS does not compare a resistor's body terminal: with the body of RSP or RQ moved to VSS in the schematic, the cells still matched. Magic's extraction does give the body net, so `make check-bodies` reads signoff's extracted netlists and requires the body of every rhigh and rppd in both cells on VDD. The pending row `lvs:rhigh_body` records the gap.

### The series resistors

The kit's rhigh model narrows the body by its xw of 0.04 um beyond weff = w - 0.04 um, so an rhigh of 0.5 um is about 10 % more than leff / weff gives. rppd's model widens it, by 0.006 um twice (weff = w + 0.006 um, and xw of 0.006 um), so an rppd of 0.5 um is about 2 % less. The values below are the kit's model at each point, as `benches/dac/settling.py` works them out (its r_hand_mohm, held within 0.2 % of the model by `tests/test_mirror_bench.py`).

| point | res corner | RSP, rppd | RSC, rhigh | RQ, rhigh |
| --- | --- | --- | --- | --- |
| tt, 27 C | typ | 1.100 MOhm | 1.100 MOhm | 2.500 MOhm |
| ss, -40 C | wcs | 1.199 MOhm | 1.599 MOhm | 3.635 MOhm |
| ss, 125 C | wcs | 1.235 MOhm | 1.092 MOhm | 2.483 MOhm |
| ff, -40 C | bcs | 0.981 MOhm | 0.960 MOhm | 2.181 MOhm |
| ff, 125 C | bcs | 1.011 MOhm | 0.656 MOhm | 1.490 MOhm |

rhigh (1360, 1020 and 1700 Ohm per square at typ, bcs and wcs, tc1 -2300 ppm/K) spreads 2.44 times from its slow end (wcs, -40 C) to its fast end (bcs, 125 C). rppd (260, 234 and 286 Ohm per square, tc1 +170 ppm/K) spreads 1.26 times, and it grows with temperature, so its slow end is wcs at 125 C and its fast end bcs at -40 C. The locked corners pair wcs with 125 C and bcs with -40 C, which for rppd are its two ends. The `mirror` rows still run at both temperatures at every corner. rppd's sheet resistance is about a fifth of rhigh's, so RSP is 2165 um long against 339 um for RSC, 6.4 times, for the same resistance.

### Three attempts at the VBP resistor

The `mirror` bench (`benches/dac/mirror.sp`) biases the extracted array from the mirror, holds each S net 0.7 V below VDD, and steps IREF from 2.5 to 1.25 uA. It reads the time until the array current stays within 39 nA of its final value, and, with 100 fF from IREF to VSS and 5 fF from VBP to VSS, the array current's change under 100 mV at 1 MHz on VDD that the bias adds. The settling must stay within 100 us and the bias's ripple within 0.064 %, the share of the 0.1 % ripple row that the core leaves to the bias (see the `mirror_ripple` row).

| attempt | VBP resistor | IREF to VDD | worst settling | worst bias ripple | verdict |
| --- | --- | --- | --- | --- | --- |
| 1 | rhigh 0.5 by 37 um, 9 bends, 1.22 MOhm at tt | nothing | 105.7 us (ss, -40 C) | 0.061 % (ff, -40 C) | settling unmet |
| 2 | rppd 0.5 by 34.8 um, 60 bends, 1.10 MOhm at tt | nothing | 77 us (ss, 125 C) | 0.070 % (ff, -40 C) | ripple unmet |
| 3 | the same rppd | 5 pmosHV gates of 10 by 10 um, 1.94 pF | 77.5 us (ss, 125 C) | 0.053 % (ff, -40 C) | all met |

The first attempt is the mirror of the plan, with rhigh on both bias nets. Its figures are from the schematic mirror with the extracted array at commit e1af1b5. At the resistor's slow end, 1.77 MOhm at wcs and -40 C, the time constant was 19.5 us and the settling 105.7 us.

The second attempt, on the drawn mirror before the IREF capacitors were added (a `signoff sim signoff/dac.toml mirror` of a tree that was not committed), met the settling everywhere but not the ripple. rppd is least at bcs and -40 C, where the reference cells' gm is also highest, and the bias ripple read 0.070 % at ff and -40 C and 0.062 % at tt.

The third attempt holds IREF to VDD with MOS capacitance. The 100 fF that the pin may carry to VSS then draws most of its 1 MHz current from those gates rather than through the reference diodes, so less of the ripple reaches VBP. In a one-off run of the bench at ff and -40 C with ideal capacitors from IREF to VDD in the deck, 1, 2 and 4 pF gave 0.0624, 0.0549 and 0.0470 %. Five 10 by 10 um gates give about 1.94 pF and the figures below.

By hand at tt (the `mirror_ripple` row's comment works it through): the 5 fF crossing gives 5.9 nA; the 100 fF on IREF draws 62.8 nA, of which the gates on IREF leave 38 nA, 53 degrees behind, for the diodes, and VBP passes 1 / (omega (R + 1 / (32 gm)) C(VBP)) of the diodes' voltage on, 3.7 nA at the array. Together |5.9 + 3.7 e^(-j 53)| = 8.7 nA, 0.044 % of full scale, against 0.045 % simulated. Without the IREF gates the same sum gives 0.061 % against 0.062 % simulated in the second attempt.

### Settling and time constant

By hand the time constant is (R + 1 / (32 gm)) x C(VBP), with R from the table above, gm of one reference cell at the final 39 nA, and C(VBP) from 256 LSB gates and 12 decoupling gates (cgg of replica devices at the final bias in the deck) and the VBP wiring of the extracted mirror and array, 1.257 pF. The settling should then be ln(9.95 uA / 39 nA) = 5.54 time constants. The figures are from `make signoff` at commit bb0e16e.

| point | RSP | 1 / (32 gm) | C(VBP) | tau by hand | tau simulated | settling |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C | 1.100 MOhm | 94 kOhm | 10.84 pF | 12.95 us | 12.95 us | 70.9 us |
| tt, -40 C | 1.090 MOhm | 80 kOhm | 10.99 pF | 12.85 us | 12.83 us | 70.2 us |
| tt, 125 C | 1.123 MOhm | 117 kOhm | 10.70 pF | 13.26 us | 13.29 us | 72.9 us |
| ss, -40 C | 1.199 MOhm | 82 kOhm | 10.70 pF | 13.70 us | 13.68 us | 74.7 us |
| ss, 125 C | 1.235 MOhm | 120 kOhm | 10.42 pF | 14.12 us | 14.14 us | 77.5 us |
| ff, -40 C | 0.981 MOhm | 78 kOhm | 11.30 pF | 11.97 us | 11.95 us | 65.4 us |
| ff, 125 C | 1.011 MOhm | 115 kOhm | 10.99 pF | 12.37 us | 12.41 us | 68.1 us |

The hand time constant is within 0.3 % of the fitted one everywhere (`mirror_time_constant`, 0.997 to 1.0014), and the settling is 5.45 to 5.48 time constants. The worst, 77.5 us at ss and 125 C, leaves 22.5 us to the 100 us row. VBC settles through rhigh against about 2 pF and sets no current in the array, so no row reads it.

### Supply ripple through the bias

The core bench's `ripple_ideal_bias_pct` runs the core with VBP and VBC tied to VDD at 1 MHz, which leaves what the array, the switches and the well take. Over tt, ss and ff at -40 and 125 C, and ff at 125 C and 3.0 V, it read 0.031 to 0.036 % (0.0356 % at ss, 125 C), so the bias may add 0.1 - 0.0356 = 0.064 % when the two add in phase. The mirror bench reads the bias's part alone, as the array current with the mirror's VBP less that with VBP tied to VDD. Figures from `make signoff` at commit bb0e16e:

| point | bias ripple |
| --- | --- |
| tt, 27 C | 0.0448 % |
| tt, -40 C | 0.0523 % |
| tt, 125 C | 0.0363 % |
| ss, -40 C | 0.0517 % |
| ss, 125 C | 0.0358 % |
| ff, -40 C | 0.0530 % |
| ff, 125 C | 0.0368 % |
| ff, 125 C, 3.0 V | 0.0368 % |

The cold points are the worst, because the reference cells' gm is highest there. The worst, 0.053 % at ff and -40 C, leaves 0.011 % to the bound.

### Crossings of the resistor corner

In a one-off run outside CI, the mirror bench ran with the resistor corner crossed against the transistor corner: ss transistors with bcs resistors and ff transistors with wcs resistors, each at -40 and 125 C and at 3.0 V (`signoff sim` of a configuration that adds those two corners to `signoff/dac.toml`, with the post script given the resistor corner by hand, at commit bb0e16e). The settling read 62.2 and 64.9 us (ss with bcs at -40 and 125 C) and 78.7 and 81.4 us (ff with wcs), and the bias ripple 0.0545 and 0.0378 % (ss with bcs) and 0.0504 and 0.0350 % (ff with wcs). The worst, 81.4 us and 0.0545 %, are within their bounds. The time constant by hand stayed within 0.4 % of the fitted one.

### Power-up

The `powerup` bench (`benches/dac/powerup.sp`) ramps VDD and IREF from 0 over 10 us at code 255 with OUTP and OUTN held at vout, and reads VDDQ at 100 us and the OUTP current at 200 us against its operating point at the final supply. The `core_vddq` row takes VDDQ from this bench. By hand, RQ against the 9 gates (about 4.5 pF) gives a time constant of about 11 us at tt and 16 us at ss and -40 C, so 90 us after the ramp VDDQ is within 1 % of VDD. The bias settles as after an IREF step, but from nothing. Figures from `make signoff` at commit bb0e16e, on the core's schematic with both cells as subcircuits:

| point | VDDQ at 10 us | VDDQ at 100 us | OUTP at 200 us, from its operating point | OUTP within 39 nA after |
| --- | --- | --- | --- | --- |
| tt | 1.692 V | 3.2998 V | 0.69 nA | 89.8 us |
| ss | 1.752 V | 2.9996 V | 0.71 nA | 97.4 us |
| ff | 1.790 V | 3.5999 V | 0.01 nA | 83.5 us |
| ss, -40 C | 1.380 V | 2.9971 V | 0.84 nA | 99.0 us |

So the DAC is powered up 200 us after VDD and IREF start to rise, at every corner.

Once the core's schematic took the two banks and the array with its dummies (see the next section), the transient's OUTP current rang by about 30 nA peak to peak from one 1 us time step to the next and read 8.8 nA at 200 us at ss and -40 C. That is the trapezoidal rule's ringing, and the `powerup` deck now runs with Gear integration. `make check` on the tree of that change reads 0.04, 0.04, 0.13 and 0.10 nA at 200 us and 90.0, 97.2, 83.5 and 96.1 us to come within 39 nA at tt, ss, ff and ss with -40 C. The pseudo-resistor had left VDDQ at 1.66 V at 100 us. In the same one-off crossing run, ff with wcs resistors at -40 C read 3.5941 V at 100 us and 0.04 nA at 200 us (99.3 us to settle), and ss with bcs resistors at -40 C 3.0000 V and 8.4 nA (83.6 us). In the second the current comes within 39 nA at 83.6 us, rises about 9 nA above its operating point and is still falling slowly at 200 us. With Gear integration the same crossing (a configuration that includes `signoff/dac.toml` and adds ss with bcs resistors at -40 C, `signoff sim` of `powerup`) reads 0.064 nA at 200 us and 80.7 us to settle, so the rise was the integration's ringing.

With VDD at 0 V (the first point of the transient) and the outputs at 1.65 V, both switches of every unit conduct and the outputs drive 1.245, 0.908 and 1.558 mA at tt, ss and ff and 1.218 mA at ss and -40 C (`unpowered_outputs_ma`, split evenly between OUTP and OUTN). All of it returns through VDD (`unpowered_vdd_ma`), through the cascodes' drain junctions in the n-well on VDD. VDDQ starts at 0.84 to 1.22 V. The review of the array (finding 22) read 0.555 mA in the same case, and this bench reads two to three times as much; its circuit is the drawn core's schematic with the new supply, and the difference was not traced further. The datasheet's power sequence must keep the outputs from being held above VDD before VDD is up, and the pending row of the datasheet says so.

## Cascode and switch banks

The banks were drawn to the budgets that the core's rows leave them: at most 60 fF on OUTP at code 255 from the switch bank and its trunk, at most 4 fF of wiring from the nets that follow VDD to the still ones, and at most 2 fF from VBC to VSS. The README gives the cells and their figures. Each figure below is from `signoff run --only drc,lvs,pex` and `signoff sim` of a configuration holding the two banks and the `banks` deck, on the drawing named, read with `benches/dac/banks_capacitance.py`.

| drawing | OUTP at code 255, tt (ss) | wiring from VDD, VBC, S to the drains | VBC to VSS |
| --- | --- | --- | --- |
| trunks above the pairs, drains down through them on Metal1, solid well under the cascodes | 85.8 fF | 4.76 fF | 2.75 fF |
| trunks below the pairs, OUTP and OUTN down beside the gates' columns | 87.3 fF | | |
| OUTP down on Metal2, OUTN stepped out, trunks on Metal2 | 59.4 fF (60.0 fF) | | |
| the same, OUTP trunk on Metal3 | 57.5 fF at ss | | |
| cascode well as fingers, 1 um below the cascodes, ring 2 um from it | | 3.84 fF | 1.75 fF |
| the same, the well up to the ring above the S vias | | 3.87 fF | 1.54 fF |
| as drawn, with 0.9 um between each well and the banks' common edge | 56.6 fF (57.1 fF) | 3.87 fF | 1.54 fF |

The switches' own capacitance is about 26 fF of the 57 fF, and the rest is wiring. In the fourth drawing 22 fF of it sat on the OUTP net itself, its 205 um trunk and its drops, and the rest on the drains. A solid cascode well gave the drains 3.1 fF to VDD, and with the ring 2 um from it VBC read 1.90 fF but the drains kept their 3.1 fF. Moving the well's edge 1 um below the cascodes and cutting it into fingers between them moved the drains' fringe onto the substrate. With the well's edge 1.4 um below, VBC read 1.54 fF and the followers 4.26 fF, so 1 um is the balance.

### How the figures were made

| figures | command |
| --- | --- |
| mirror, power-up and core rows | `make signoff` at commit bb0e16e, with `PDK=ihp-sg13g2` |
| attempt 1 | `signoff sim signoff/dac.toml mirror` at commit e1af1b5, on the schematic mirror |
| attempt 2 | `signoff sim signoff/dac.toml mirror` on an uncommitted tree with rppd on VBP and no IREF capacitors |
| ideal IREF capacitors | `signoff sim` at ff and -40 C of a copy of the mirror bench with a capacitor from IREF to VDD added to its deck, on the mirror of the second attempt |
| crossings | `signoff sim` of a configuration that includes `signoff/dac.toml` and adds the corners ss with bcs and ff with wcs, then `benches/dac/settling.py mirror --corner` with the corner of the resistor's end |
| resistor values | `benches/dac/settling.py` (r_hand_mohm) |

## Bench times

Each time is one `signoff sim` of the bench at tt, ss and ff with `taskset -c 0,1`. The `mirror` and `powerup` times are from commit bb0e16e. The earlier version of this table gave 105 s for the mirror bench on the schematic mirror and 15.3 s for the power-up bench.

| bench | cells | time |
| --- | --- | --- |
| `unit` | extracted `dac_unit` | 1.5 s |
| `unit` with the 40 mismatch samples of `unit_mismatch` | extracted `dac_unit` | 12.4 s |
| `unit8` | extracted `dac_unit8` and its reference | 1.7 s |
| `core` | schematic `dac_core` | 6.6 s |
| `mirror`, at every point of its rows (10 runs) | extracted `dac_mirror` and `dac_array` | 46 s |
| `powerup`, with ss at -40 C | schematic `dac_core` | 4.9 s |

The studies run many more points. In unpinned runs on this machine the ripple part of `core_topology.py` took 235 s, most of it in the arrangements with a cascode per LSB cell, the crossings part 90 s and the others under a minute each. `cascode_bias.py` took 88 s with `taskset -c 0,1`.
