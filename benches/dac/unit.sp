* dac_unit: one cascoded unit source mirrored from a reference copy fed by one LSB
.option rshunt=1e15
.param ilsb = {20e-6/255}

Vdd VDD 0 {vdd}
Iref DREF 0 {ilsb}
Xref VDD SREF DREF SREF DREF dac_unit
Xdut VDD SREF DREF SDUT OUT dac_unit
Vout OUT 0 {vout} ac 1

.control
op
let iout_na = i(vout) * 1e9
let iout_ratio = i(vout) / (20e-6/255)
let sdut_v = v(sdut)
let casc_vsd_v = v(sdut) - v(out)
print iout_na iout_ratio sdut_v casc_vsd_v
ac lin 1 1e-3 1e-3
let rout_dc_gohm = 1 / mag(i(vout)) / 1e9
print rout_dc_gohm
.endc
.end
