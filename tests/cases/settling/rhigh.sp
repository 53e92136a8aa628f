* rhigh of the mirror's series resistor with 0.1 V across it
.include corner.inc
Vr A 0 0.1
Xr A 0 0 rhigh w=0.5u l=37u b=9
.control
op
let rhigh_ohm = 0.1 / -i(vr)
print rhigh_ohm
.endc
.end
