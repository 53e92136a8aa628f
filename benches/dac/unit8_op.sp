* dac_unit8: operating point and small-signal terms of the unit8 bench, schematic only
.include corner.inc
.include cells.spice
.param ilsb = {20e-6/255}

Vdd VDD 0 {vdd}
Iref DREF 0 {8*ilsb}
Xref VDD SREF DREF SREF DREF dac_unit8
Xdut VDD SREF DREF SDUT OUT dac_unit8
Vout OUT 0 {vout} ac 1

.control
set numdgt=10
op

* cascode
let gm_c = @n.xdut.xmc.nsg13_hv_pmos[gm]
let gmb_c = @n.xdut.xmc.nsg13_hv_pmos[gmb]
let gds_c = @n.xdut.xmc.nsg13_hv_pmos[gds]
let gjd_c = abs(@n.xdut.xmc.nsg13_hv_pmos[gjd])
let vsd_c = v(sdut) - v(out)
let vdsat_c = @n.xdut.xmc.nsg13_hv_pmos[vdss]

* LSB cells, eight alike in parallel
let gds_l = @n.xdut.xm1.nsg13_hv_pmos[gds]
let gds_l_m8 = @n.xdut.xm8.nsg13_hv_pmos[gds]
let vsd_l = v(vdd) - v(sdut)

let vdref = v(dref)
let iout_ratio = i(vout) / (8 * 20e-6/255)
let rcasc = (gm_c + gmb_c + gds_c) / (gds_c * 8 * gds_l) + 1 / (8 * gds_l)
let rhand_gohm = 1 / (1 / rcasc + gjd_c) / 1e9
let rlsb_gohm = 1 / (8 * gds_l) / 1e9
print gm_c gmb_c gds_c gjd_c vsd_c vdsat_c gds_l gds_l_m8 vsd_l vdref iout_ratio
print rhand_gohm rlsb_gohm

ac lin 1 1e-3 1e-3
let rout_dc_gohm = 1 / mag(i(vout)) / 1e9
print rout_dc_gohm
.endc
.end
