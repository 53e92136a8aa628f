* VBP in two pieces, a gate with m=2 on one of them, and caps that do and do not touch VBP
.subckt dac_array VDD VSS VBP S0
X0 S0 VBP__1 VDD VDD sg13_hv_pmos w=0.6u l=10u
X1 S0 VBP VDD VDD sg13_hv_pmos w=0.6u l=10u m=2
X2 VDD VDD VDD VDD sg13_hv_pmos w=0.6u l=10u
Rw0 VBP VBP__1 100
Cw0 VBP VDD 1f
Cw1 VBP__1 S0 2f
Cw2 VBP VBP__1 50f
Cw3 S0 VSS 7f
.ends dac_array
.subckt dac_mirror VDD VSS IREF VBP VBC
XM0 VBPR VBPR VDD VDD sg13_hv_pmos w=0.6u l=10u
XM1 VBPR VBPR VDD VDD sg13_hv_pmos w=0.6u l=10u
XMC0 IREF IREF VBPR VDD sg13_hv_pmos w=4u l=0.5u
XRSP VBPR VBP VDD rhigh w=0.5u l=37u b=9
XRSC IREF VBC VDD rhigh w=0.5u l=37u b=9
XCP0 VDD VBP VDD VDD sg13_hv_pmos w=10u l=10u
+ ng=1
.ends dac_mirror
