* dac_well_supply, extracted by Magic
.subckt dac_well_supply VDD VSS VDDQ
X0 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0.18918n ps=0.69342m w=10u l=10u pre_layout=0
X1 VSS VDDQ VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X2 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X3 VDDQ VDD VSS rhigh l=42u w=0.5u b=19 ps=0.18u
X4 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X5 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X6 VSS VDDQ VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X7 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X8 VSS VDDQ VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X9 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
Cw0 VDD VSS 3.1065e-16
Cw1 VDD net_0_0_1 9.399e-17
Cw2 VDDQ VSS 1.1303e-13
Cw3 VDDQ net_0_0_1 4.9368e-16
Cw4 VSS net_0_0_1 5.6854e-14
Rfloat0 net_0_0_1 0 1e15
.ends dac_well_supply
