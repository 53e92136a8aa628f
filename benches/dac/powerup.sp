* dac_core: power-up at code 255 with VDD and IREF ramped from 0, OUTP and OUTN held at vout
.option rshunt=1e15 klu method=gear
.param tramp = 10u

Vdd VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Iref IREF 0 dc {iref} pwl(0 0 {tramp} {iref})
Voutp OUTP 0 {vout}
Voutn OUTN 0 {vout}

* every unit on OUTP: its OUTP switch gate at VSS, its OUTN switch gate on VDD as it ramps
Xdut VDD 0 IREF OUTP OUTN VBP VBC
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ dac_core

.control
set numdgt=8
op
let outp_op_ua = i(voutp) * 1e6
let vddq_op_v = v(xdut.vddq)
print outp_op_ua vddq_op_v
let outp_op = i(voutp)

* The transient starts from the sources' values at 0 s, with VDD at 0 V and the outputs at vout.
tran 0.1u 200u 0 1u
let unpowered_outputs_ma = -(i(voutp)[0] + i(voutn)[0]) * 1e3
let unpowered_vdd_ma = i(vdd)[0] * 1e3
let vddq_start_v = v(xdut.vddq)[0]
meas tran vddq_v find v(xdut.vddq) at=100u
meas tran vddq_10us_v find v(xdut.vddq) at=10u
meas tran outp_200us find i(voutp) at=200u
let outp_departure_na = abs(outp_200us - op1.outp_op) * 1e9
print unpowered_outputs_ma unpowered_vdd_ma vddq_start_v outp_departure_na
wrdata powerup.txt i(voutp)
echo powerup bench: waveform written
.endc
.end
