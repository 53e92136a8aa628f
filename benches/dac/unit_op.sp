* dac_unit: operating point and small-signal terms of the unit bench, schematic only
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
let gm_c = @n.xdut.xmc.nsg13_hv_pmos[gm]
let gmb_c = @n.xdut.xmc.nsg13_hv_pmos[gmb]
let gds_c = @n.xdut.xmc.nsg13_hv_pmos[gds]
let gjd_c = abs(@n.xdut.xmc.nsg13_hv_pmos[gjd])
let gds_l = @n.xdut.xm1.nsg13_hv_pmos[gds]
let vdref = v(dref)
let iout_ratio = i(vout) / (20e-6/255)
let rcasc = (gm_c + gmb_c + gds_c) / (gds_c * gds_l) + 1 / gds_l
let rhand_gohm = 1 / (1 / rcasc + gjd_c) / 1e9
let rlsb_gohm = 1 / gds_l / 1e9
print gm_c gmb_c gds_c gjd_c gds_l vdref iout_ratio rhand_gohm rlsb_gohm
ac lin 1 1e-3 1e-3
let rout_dc_gohm = 1 / mag(i(vout)) / 1e9
print rout_dc_gohm
.endc
.end
