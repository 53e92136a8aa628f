# Second review cases: IREF capacitance and the VDDL rail

Two of the three cases from the second review of the plan could be shown with a short schematic run before the parts they concern exist. The third, the back-to-back writes of the 128 x 8 array, needs the register file and waits for it (`unbuilt:regfile:rf128x8`).

## Stray capacitance on IREF

The lumped core in `benches/dac/studies/iref_capacitance.py` is built from the unit-source generator. It has 31 thermometer units of 8 LSB cells, binary units of 4, 2 and 1, and a reference of four 8-cell units with stacked diodes (VBP on the reference S nodes, VBC on IREF). The switch pairs are left out, because at code 255 the ON switches are in deep triode and the cascode drains meet OUTP directly. As the plan asks, VBP and VBC are decoupled to VDD with 5 pF and 2 pF and carry 5 fF each to VSS. These are ideal capacitors in the bench, standing in for the MOS capacitors that the core will have. IREF is an ideal 2.5 uA sink with a capacitor to VSS. The deck puts 1 V AC on VDD and scales the OUTP current to 100 mV at 1 MHz.

| case | tt | ss | ff |
| --- | --- | --- | --- |
| ideal sink | 0.056 % | 0.050 % | 0.067 % |
| 32 fF on IREF | 0.167 % | 0.124 % | 0.207 % |
| 100 fF on IREF | 0.417 % | 0.310 % | 0.515 % |
| 100 fF on IREF, 1 MOhm between reference diodes and array gates | 0.065 % | 0.061 % | 0.071 % |

These figures came from `python3 benches/dac/studies/iref_capacitance.py tt` (likewise ss and ff). Full scale reads 19.92 uA in every case. By hand, 100 fF at 1 MHz under 100 mV draws 63 nA. The run adds 0.36 % of 20 uA (72 nA) over the ideal sink, so the mirror weight is about 1.15 at tt. That is below the review's estimate of 1.5 to 1.9 but still four times the whole budget. The case holds. A series resistance with the array side decoupled to VDD brings 100 fF back to within 0.011 % of the ideal sink at every corner. A 1 MOhm against 2 pF puts the corner at 80 kHz. The resistor here is ideal. The mirror will need an rhigh poly resistor or a MOS in triode of about 1 MOhm in its place. A MOS pseudo-resistor would be 10 GOhm or more and would leave the bias settling for seconds after an IREF step (finding 16 of the review of the unit source).

The mirror must state the largest IREF capacitance it takes. `tests/test_studies.py` keeps the failing case as an expected failure listed as `miss:dac:iref_capacitance`. The test is strict, so it fails CI as soon as the case passes, and the row must then come off the list.

## VDDL supply impedance

`benches/dds/studies/vddl_rail.sp` draws one read burst (1 mA for 1 ns) from an ideal 1.2 V source and, beside it, from a rail fed through 1 Ohm and 1 nH with 100 pF of on-chip decoupling. Each rail has 10 fF of coupling to a bias node that is held by 5 pF.

By hand, 1 nH of package against 100 pF of decoupling rings at 503 MHz with sqrt(L / C) = 3.2 Ohm, so the 1 mA step moves the rail by about 3.2 mV, plus up to 1 mV across the 1 Ohm. The 10 fF to a bias node held by 5 pF moves that node by 10 fF / 5.01 pF = 0.200 % of the rail's swing. With an ideal source both are exactly zero.

| rail | swing | bias node |
| --- | --- | --- |
| ideal source | 2e-13 mV | 3e-10 uV |
| 1 Ohm, 1 nH, 100 pF | 3.79 mV | 7.57 uV, 0.200 % of the swing |

These figures came from the run in `tests/test_studies.py::test_vddl_rail_study_against_hand_figures`, which checks them against the hand figures. With an ideal source the coupling bench reads zero whatever the layout, so the case holds. The coupling bench must feed VDDL and VSS through a stated impedance with the real decoupling (`unbuilt:dds:coupling_bench`).
