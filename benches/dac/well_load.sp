* dac_core's five drawn parts: 1 uA drawn from the switch well VDDQ at code 255
* At the default reltol the sweep's end points differed by 0.6 nA for a move of 0.002 nA.
.option rshunt=1e15 reltol=1e-6
Vdd VDD 0 {vdd}
Iref IREF 0 {iref}
Voutp OUTP 0 {vout}
Voutn OUTN 0 {vout}
Iload VDDQ 0 0

* wired as dac_core
Xarray VDD 0 VBP
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16
+ S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 S33
+ dac_array
Xcascodes VDD 0 VBC
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16
+ S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 S33
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33
+ dac_cascode_bank
Xreference VDD 0 IREF VBP VBC dac_mirror
Xwell VDD 0 VDDQ dac_well_supply

* every unit on OUTP: its OUTP switch gate at VSS, its OUTN switch gate at VDD through GATEN.
* ngspice lost the last seven nodes of this 106-node instance when they were named VDD, like the
* parameter vdd, and left SN27 to SN33 at 0 V.
Vgaten GATEN VDD 0
Xswitches VDDQ 0 OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN
+ GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN GATEN
+ dac_switch_bank

.control
set numdgt=8
* The load is stepped up from 0 so that each point starts from the last one. A fresh operating
* point with the whole 1 uA took over 4 minutes at ss and -40 C.
dc iload 0 1u 0.1u
let last = length(v(vddq)) - 1
let vddq_unloaded_v = v(vddq)[0]
let vddq_v = v(vddq)[last]
let outp_ua = i(voutp)[0] * 1e6
let outp_move_na = abs(i(voutp)[last] - i(voutp)[0]) * 1e9
print vddq_unloaded_v vddq_v outp_ua outp_move_na
.endc
.end
