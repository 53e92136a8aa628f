# DAC core: topology, bias and headroom

The core of the slave DAC is generated as a schematic by `cirmap/blocks/dac/core.py`. It holds 255 LSB cells of sg13_hv_pmos 0.6 um by 10 um in 34 cascoded units (31 thermometer units of 8 cells, binary units of 4, 2 and 1), one 0.5 um by 1 um cascode per unit, and one switch pair per unit (two sg13_hv_pmos of 0.3 um by 0.4 um) to OUTP and OUTN. The switch pairs sit in their own n-well on VDDQ, which is fed from VDD through a MOS pseudo-resistor and held by a 430 fF MOS capacitor to VSS. The mirror is four 8-cell units on stacked diodes fed by IREF. Its cascode is 4 um by 0.5 um, wider and shorter than the array's. VBP and VBC reach the array through rhigh resistors of about 1 MOhm, and each is decoupled to VDD with MOS capacitors (12 and 5 sg13_hv_pmos of 10 um by 10 um, about 5 pF and 2 pF). There is no ideal element in the cell. The switch gates are 34 complementary pairs (SP0 to SP33 and SN0 to SN33) that the level shifters will drive between VSS and VDD.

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
| the same, series resistors over substrate | 0.146 % | 0.124 % | 0.167 % | |

Our figures keep the plan's order, and the chosen arrangement (one cascode per unit, quiet switch well) is again the best. The first two arrangements read well under the plan's figures (0.24 and 0.20 % against 0.87 and 0.29 % at tt), and the third a little over (0.130 against 0.11 %). The plan's figures came from lumped, unwired equivalents. We have not traced the difference, because those arrangements are not used.

The 5 fF crossings take the chosen arrangement from 0.033 % to 0.045 % at tt. By hand, 5 fF from VBP to VSS against 9 to 10 pF from VBP to VDD (5 pF of decoupling and 4 to 5 pF of LSB gates) leaves VBP 0.05 to 0.056 % of the ripple, 50 to 56 uV. 255 LSB cells at 0.50 uS (gm/Id of 6.3 /V from the Pelgrom code) turn that into 6.4 to 7.1 nA, 0.032 to 0.036 % of full scale. That current is in phase with the ripple, while the junction currents that make the 0.033 % lead it by 90 degrees, so the two add in quadrature to 0.046 to 0.049 %, against 0.045 % simulated.

The series resistors must not sit over bare substrate. Their poly has capacitance to what lies below, and on the VBP side that is the same kind of crossing as the 5 fF above. The last row of the table puts their bodies on VSS. Drawn in an n-well on VDD, their bodies follow VDD instead, which is why the core ties the resistors' body terminal to VDD. The mirror's layout must carry that well.

Stray capacitance on the IREF pin is the case of the second review. `python3 benches/dac/studies/core_topology.py iref` puts a capacitor from IREF to VSS:

| IREF to VSS | tt | ss | ff |
| --- | --- | --- | --- |
| none | 0.045 % | 0.044 % | 0.047 % |
| 100 fF | 0.066 % | 0.061 % | 0.073 % |
| 200 fF | 0.090 % | 0.083 % | 0.102 % |
| 300 fF | 0.115 % | 0.106 % | 0.132 % |
| 1 pF | 0.262 % | 0.234 % | 0.312 % |

With the 1 MOhm series resistors the core takes 100 fF on IREF and stays within 0.1 % at every corner. 200 fF is already over at ff. So the DAC states 100 fF as the largest IREF capacitance to VSS that it takes, and the master DAC and its wire must stay within it.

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

The switch well is fed only through the pseudo-resistor, so VDDQ settles where the pseudo-resistor's current meets the well's leakage. It reads 3.19 V at tt, 2.53 V at ss and 2.97 V at ff. The lowest is still 0.88 V above the switches' sources and drains, so no junction comes near forward bias. The level is not a design value, and the drawn switch bank must keep its well leakage small.

## Drawn mirror and switch-well supply

The mirror and the switch well's supply are now cells of their own, `dac_mirror` and `dac_well_supply`. The mirror keeps the stacked diodes with the 4 um by 0.5 um reference cascode and reaches the array through rhigh RSP (to VBP) and RSC (to VBC), each 0.5 um wide, 37 um long with 9 bends, in the n-well on VDD. VBP has 12 and VBC 5 pmosHV capacitors of 10 um by 10 um to VDD. The switch well is fed from VDD through rhigh RQ (0.5 um, 42 um, 19 bends) and held by 9 nmosHV capacitors of 10 um by 10 um to VSS. This replaces the pseudo-resistor of the section above, whose VDDQ figures no longer apply. Neither cell is drawn yet, so the figures below are from their schematics with the extracted `dac_array`.

### The series resistor

The kit's rhigh narrows the body by its xw of 0.04 um beyond weff = w - 0.04 um, so RSP is 1.218 MOhm at tt and RQ 2.76 MOhm, not the 1.11 and 2.52 MOhm that leff / weff alone gives. The sheet resistance is 1360, 1020 and 1700 Ohm per square at typ, bcs and wcs, with tc1 = -2300 ppm/K and tc2 = 2.1 ppm/K² from 27 C.

| point | res corner | RSP |
| --- | --- | --- |
| tt, 27 C | typ | 1.218 MOhm |
| ss, -40 C | wcs | 1.772 MOhm |
| ss, 125 C | wcs | 1.210 MOhm |
| ff, -40 C | bcs | 1.063 MOhm |
| ff, 125 C | bcs | 0.726 MOhm |

The slow end (wcs, -40 C) is 2.44 times the fast end (bcs, 125 C). The locked corners pair wcs with 125 C and bcs with -40 C, so the `mirror` rows run at both temperatures at every corner.

### Time constant and settling

The `mirror` bench (`benches/dac/mirror.sp`) biases the extracted array from the mirror, holds each S net 0.7 V below VDD and steps IREF from 2.5 to 1.25 uA. The post script `benches/dac/settling.py` reads the time until the array current stays within 39 nA of its final value, and fits one exponential to the current while it is between 10 % and 1 % of the step from the end. By hand the time constant is (R + 1 / (32 gm)) x C(VBP), with R from the kit's model as above, gm of one reference cell at 39 nA, and C(VBP) from 256 LSB gates and 12 decoupling gates (cgg of replica devices at the final bias) and 1.10 pF of VBP wiring in the extracted array. The reference diodes add 80 to 120 kOhm, which matters most at the fast end.

| point | C(VBP) | tau by hand | tau simulated | settling |
| --- | --- | --- | --- | --- |
| tt, 27 C | 10.69 pF | 14.03 us | 13.98 us | 76.2 us |
| tt, -40 C | 10.84 pF | 16.22 us | 16.16 us | 87.9 us |
| tt, 125 C | 10.55 pF | 11.45 us | 11.44 us | 62.5 us |
| ss, -40 C | 10.54 pF | 19.54 us | 19.45 us | 105.7 us |
| ss, 125 C | 10.27 pF | 13.66 us | 13.63 us | 74.3 us |
| ff, -40 C | 11.15 pF | 12.73 us | 12.68 us | 69.1 us |
| ff, 125 C | 10.84 pF | 9.12 us | 9.14 us | 50.0 us |

The settling is 5.4 to 5.5 time constants everywhere, close to ln(9.95 uA / 39 nA) = 5.54. It misses the 100 us bound at ss and -40 C by 5.7 us, and the `mirror_settling` row is pending with that figure. To meet it the time constant there must come down from 19.5 us to about 18 us. The capacitance is set by the ripple (see below), so the resistor is the part to change.

We tried rppd of the same resistance at tt on VBP (0.5 um, 59.3 um, 39 bends, 1.219 MOhm). It spreads only 1.26 times, so it is 1.33 MOhm at the slow end and 1.12 MOhm at the fast end. In a one-off run of the bench with that line changed in the mirror's netlist, the array settled in 81.3 us at ss and -40 C (time constant 14.9 us), and the bias ripple at ff, 125 C and 3.0 V fell to 0.047 %. At tt the settling was 76.9 us. The cells are not changed, because that choice belongs to the mirror's owner, and rppd of that value is about 2400 um long against 376 um of rhigh.

### Supply ripple through the bias

The core bench now also reads `ripple_ideal_bias_pct`, the core's ripple with 1 F from VDD to VBP and to VBC at 1 MHz. That leaves only what the array, the switches and the well take. Over tt, ss and ff at -40 and 125 C, and ff at 125 C and 3.0 V, it is 0.031 to 0.036 % (0.0356 % at ss, 125 C), so the bias may add 0.1 - 0.0356 = 0.064 % when the two add in phase. The mirror bench reads the bias's part alone, as the array current with the mirror's VBP less that with VBP tied to VDD, with 100 fF from IREF to VSS and 5 fF from VBP to VSS.

| point | bias ripple | core, ideal bias |
| --- | --- | --- |
| tt, 27 C | 0.053 % | 0.032 % |
| tt, -40 C | 0.055 % | 0.032 % |
| tt, 125 C | 0.053 % | 0.033 % |
| ss, -40 C | 0.052 % | 0.035 % |
| ss, 125 C | 0.048 % | 0.036 % |
| ff, -40 C | 0.061 % | 0.031 % |
| ff, 125 C | 0.059 % | 0.031 % |
| ff, 125 C, 3.0 V | 0.059 % | 0.033 % |

Every point meets 0.064 %, the fast end of the resistor included, so rppd is not needed for the ripple. The margin is small (0.061 % at ff, -40 C). At tt the bias's part splits into 0.025 % from the 100 fF on IREF and 0.029 % from the 5 fF crossing, each run with the other removed. By hand these are 5.7 nA and 5.9 nA, 0.058 % together, against 0.053 % simulated.

### Power-up

The `powerup` bench (`benches/dac/powerup.sp`) ramps VDD and IREF from 0 over 10 us at code 255 with OUTP and OUTN held at vout, and reads VDDQ at 100 us and the OUTP current at 200 us against its operating point at the final supply. The `core_vddq` row now takes VDDQ from this bench. RQ against about 4.5 pF gives a time constant of about 12 us at tt and 18 us at ss and -40 C.

| point | VDDQ at 10 us | VDDQ at 100 us | OUTP at 200 us, from its operating point | OUTP within 39 nA after |
| --- | --- | --- | --- | --- |
| tt | 1.646 V | 3.2995 V | 0.9 nA | 95.5 us |
| ss | 1.721 V | 2.9994 V | 2.7 nA | 93.7 us |
| ff | 1.729 V | 3.5997 V | 4.3 nA | 87.6 us |
| ss, -40 C | 1.346 V | 2.9946 V | 2.3 nA | 132.9 us |

So the DAC is powered up 200 us after VDD and IREF start to rise, at every corner. The pseudo-resistor left VDDQ at 1.66 V at 100 us.

With VDD at 0 V (the first point of the transient) and the outputs at 1.65 V, both switches of every unit conduct and the outputs drive 1.24, 0.91 and 1.56 mA at tt, ss and ff, and 1.22 mA at ss and -40 C (`unpowered_outputs_ma`, split evenly between OUTP and OUTN). All of it returns through VDD (`unpowered_vdd_ma`), through the cascodes' drain junctions in the n-well on VDD, with the unit drains at about 1.23 V at tt. VDDQ sits at 0.85 to 1.22 V. The datasheet's power sequence must keep the outputs from being held above VDD before VDD is up.

### How the figures were made

Every figure in this section comes from commit e1af1b5, with `PDK=ihp-sg13g2`:

| figures | command |
| --- | --- |
| mirror | `signoff sim signoff/dac.toml mirror` |
| power-up | `signoff sim signoff/dac.toml powerup` |
| core with an ideal bias | `signoff sim signoff/dac.toml core --at temp=-40,125` and `signoff sim signoff/dac.toml core --corner ff --at temp=125 --at vdd=3.0` |
| rppd on VBP, and the two ripple terms | ngspice in copies of the mirror bench's run folders from an earlier run of the same deck and cells, with the XRSP line of the mirror, Ciref or Cxbp edited |
| resistor values | `benches/dac/settling.py` (r_hand_mohm), held within 0.2 % of the kit's model by `tests/test_mirror_bench.py` |

## Bench times

Each time is one `signoff sim` of the bench at tt, ss and ff with `taskset -c 0,1`.

| bench | cells | time |
| --- | --- | --- |
| `unit` | extracted `dac_unit` | 1.5 s |
| `unit` with the 40 mismatch samples of `unit_mismatch` | extracted `dac_unit` | 12.4 s |
| `unit8` | extracted `dac_unit8` and its reference | 1.7 s |
| `core` | schematic `dac_core` | 6.6 s |
| `mirror`, at every point of its rows | schematic `dac_mirror`, extracted `dac_array` | 105 s |
| `powerup`, with ss at -40 C | schematic `dac_core` | 15.3 s |

The studies run many more points. In unpinned runs on this machine the ripple part of `core_topology.py` took 235 s, most of it in the arrangements with a cascode per LSB cell, the crossings part 90 s and the others under a minute each. `cascode_bias.py` took 88 s with `taskset -c 0,1`.
