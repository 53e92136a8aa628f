* dac_unit8: operating point and small-signal terms of the unit8 bench, schematic only
.include corner.inc
.include cells.spice

Vdd VDD 0 {vdd}
Viref VBC IREF 0
Iref IREF 0 {iref}
Xref0 VDD VBP VBC VBP VBC dac_unit8_w0p6l10_w4l0p5
Xref1 VDD VBP VBC VBP VBC dac_unit8_w0p6l10_w4l0p5
Xref2 VDD VBP VBC VBP VBC dac_unit8_w0p6l10_w4l0p5
Xref3 VDD VBP VBC VBP VBC dac_unit8_w0p6l10_w4l0p5
Xdut VDD VBP VBC SDUT OUT dac_unit8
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

let vbc = v(vbc)
let iout_ratio = 4 * i(vout) / i(viref)
let rcasc = (gm_c + gmb_c + gds_c) / (gds_c * 8 * gds_l) + 1 / (8 * gds_l)
let rhand_gohm = 1 / (1 / rcasc + gjd_c) / 1e9
let rlsb_gohm = 1 / (8 * gds_l) / 1e9
print gm_c gmb_c gds_c gjd_c vsd_c vdsat_c gds_l gds_l_m8 vsd_l vbc iout_ratio
print rhand_gohm rlsb_gohm

ac lin 1 1e-3 1e-3
let rout_dc_gohm = 1 / mag(i(vout)) / 1e9
print rout_dc_gohm
.endc
.end
