* mirror.spice with a third poly resistor, one more than the cell holds
.subckt dac_mirror VDD VSS IREF VBP VBC
X0 vbpr vbpr VDD VDD sg13_hv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=10u pre_layout=0
X2 VDD VBP VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X6 vbpr vbpr VDD VDD sg13_hv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=10u pre_layout=0
X34 vbpr VBP VDD rppd l=34.8u w=0.5u b=60 ps=0.18u
X66 IREF VBC VDD rhigh l=30.25u w=0.5u b=10 ps=0.18u
X67 IREF VBC VDD rhigh l=30.25u w=0.5u b=10 ps=0.18u
Cw0 VBP VDD 1.2e-15
Cw1 IREF VSS 3.1e-16
.ends dac_mirror
