* dac_core: code 255 with OUTP and OUTN at vout, VDD ripple and OUTP impedance
.option rshunt=1e15
Vdd VDD 0 {vdd} ac 1
Iref IREF 0 {iref}
Voutp OUTP 0 {vout} ac 0
Voutn OUTN 0 {vout}
Cxbp VBP 0 5f
Cxbc VBC 0 5f

* AC followers for the ideal-bias run, 1 F once altered
Cfollowp VDD VBP 1e-21
Cfollowc VDD VBC 1e-21

* every unit on OUTP: its OUTP switch gate at VSS, its OUTN switch gate at VDD
Xdut VDD 0 IREF OUTP OUTN VBP VBC
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ dac_core

.control
set numdgt=8
op
let full_scale_ua = i(voutp) * 1e6
let idd_ua = -i(vdd) * 1e6
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let vddq_v = v(xdut.vddq)
let lsb_vsd_v = v(vdd) - v(xdut.s0)
let casc_vsd_v = v(xdut.s0) - v(xdut.d0)
let casc_margin_v = casc_vsd_v - @n.xdut.xcascodes.xmc0.nsg13_hv_pmos[vdss]
* XM8_1 is one of unit 0's LSB cells in the array's placement
let lsb_margin_v = lsb_vsd_v - @n.xdut.xarray.xm8_1.nsg13_hv_pmos[vdss]
print full_scale_ua idd_ua vbp_v vbc_v vddq_v lsb_vsd_v casc_vsd_v casc_margin_v lsb_margin_v
let full_scale = i(voutp)

ac lin 1 1meg 1meg
let ripple_pct = mag(i(voutp)) * 0.1 / op1.full_scale * 100
print ripple_pct

* the same with VBP and VBC following VDD, which leaves the array, switches and well alone
alter cfollowp = 1
alter cfollowc = 1
ac lin 1 1meg 1meg
let ripple_ideal_bias_pct = mag(i(voutp)) * 0.1 / op1.full_scale * 100
print ripple_ideal_bias_pct
alter cfollowp = 1e-21
alter cfollowc = 1e-21

alter vdd acmag = 0
alter voutp acmag = 1
ac lin 1 1e-3 1e-3
let rout_dc_mohm = 1 / mag(i(voutp)) / 1e6
print rout_dc_mohm
ac lin 1 10k 10k
let rout_mohm = 1 / mag(i(voutp)) / 1e6
print rout_mohm
ac lin 1 500k 500k
let zout500k_mohm = 1 / mag(i(voutp)) / 1e6
print zout500k_mohm
.endc
.end
