* dac_unit8: one thermometer unit mirrored from the DAC's reference of four units fed by IREF
.option rshunt=1e15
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
op
let iout_na = i(vout) * 1e9
let iout_ratio = 4 * i(vout) / i(viref)
let sdut_v = v(sdut)
let casc_vsd_v = v(sdut) - v(out)
print iout_na iout_ratio sdut_v casc_vsd_v
ac lin 1 1e-3 1e-3
let rout_dc_gohm = 1 / mag(i(vout)) / 1e9
print rout_dc_gohm
.endc
.end
