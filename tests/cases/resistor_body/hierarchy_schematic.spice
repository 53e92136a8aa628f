* a schematic netlist whose cell takes two copies of a subcircuit with one rppd each
.subckt leg A B W
XR A B W rppd w=0.5u l=10u b=2
.ends leg
.subckt dac_mirror VDD VSS IREF VBP VBC
XL0 VBP IREF VDD leg
XL1 VBP IREF VDD leg
XRSC IREF VBC VDD rhigh w=0.5u l=30.25u b=10
XM0 IREF IREF VDD VDD sg13_hv_pmos w=0.6u l=10u ng=1
.ends dac_mirror
