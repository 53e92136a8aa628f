* dac_well_supply, extracted by Magic
.subckt dac_well_supply VDD VSS VDDQ
X0 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0.18918n ps=0.69342m w=10u l=10u pre_layout=0
X1 VSS VDDQ VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X2 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X3 VDDQ VDD VDD rhigh l=42u w=0.5u b=19 ps=0.18u
X4 VSS VDDQ VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
