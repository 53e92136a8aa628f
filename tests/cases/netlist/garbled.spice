* the outer cell of two_cells.spice with a line that is no element
.subckt inner A B
R1 A B 10
.ends inner
.SUBCKT outer VDD VSS OUT
X1 OUT VDD VSS VDD sg13_hv_pmos w=0.5u
+ l=1u m=2
?1 OUT VSS 1.5f
Rw OUT OUT__1 20ohm
.ends outer
