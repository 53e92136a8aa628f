* unit bench with the cascode shorted out, for the output-resistance bound
.include corner.inc
.include cells.spice
.param ilsb = {20e-6/255}

Vdd VDD 0 {vdd}
Iref DREF 0 {ilsb}
Xref VDD SREF DREF SREF DREF dac_unit
Xdut VDD SREF DREF SDUT OUT dac_unit
Vout OUT 0 {vout} ac 1

.control
set numdgt=10
op
let rlsb_gohm = 1 / @n.xdut.xm1.nsg13_hv_pmos[gds] / 1e9
print rlsb_gohm
ac lin 1 1e-3 1e-3
let rout_dc_gohm = 1 / mag(i(vout)) / 1e9
print rout_dc_gohm
.endc
.end
