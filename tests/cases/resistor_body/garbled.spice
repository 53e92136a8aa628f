* dac_well_supply, extracted by Magic
.subckt dac_well_supply VDD VSS VDDQ
X0 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0.18918n ps=0.69342m w=10u l=10u pre_layout=0
X1 VSS VDDQ VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X2 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X3 VDDQ VDD VDD rhigh l=42u w=0.5u b=19 ps=0.18u
X4 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
?5 VSS VDDQ VSS VSS sg13_hv_nmos w=10u l=10u
X6 VSS VDDQ VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X7 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X8 VSS VDDQ VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X9 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
Cw0 VDD VDDQ 4.3745e-16
Cw1 VDD VSS 1.62274e-15
Cw2 VDD net_0_0_1 5.48774e-14
Cw3 VDDQ VSS 1.1259e-13
Cw4 VDDQ net_0_0_1 4.9368e-16
Cw5 VSS net_0_0_1 2.07052e-15
Rfloat0 net_0_0_1 0 1e15
.ends dac_well_supply
