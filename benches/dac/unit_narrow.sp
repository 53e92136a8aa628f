* dac_unit_w0p3l10_w0p5l1: one 0.3 um LSB cell mirrored from a reference copy fed by one LSB
.option rshunt=1e15
.param ilsb = {20e-6/255}

Vdd VDD 0 {vdd}
Iref DREF 0 {ilsb}
Xref VDD SREF DREF SREF DREF dac_unit_w0p3l10_w0p5l1
Xdut VDD SREF DREF SDUT OUT dac_unit_w0p3l10_w0p5l1
Vout OUT 0 {vout}

.control
op
let iout_na = i(vout) * 1e9
let iout_ratio = i(vout) / (20e-6/255)
let sdut_v = v(sdut)
let casc_vsd_v = v(sdut) - v(out)
print iout_na iout_ratio sdut_v casc_vsd_v
.endc
.end
