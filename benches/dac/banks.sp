* dac_switch_bank: capacitance on OUTP at code 255
.option rshunt=1e15
Vddq VDDQ 0 {vdd}
Voutp OUTP 0 {vout} ac 1
Voutn OUTN 0 {vout}

* every unit on OUTP: its OUTP switch gate at VSS, its OUTN switch gate at VDDQ
Xdut VDDQ 0 OUTP OUTN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26
+ D27 D28 D29 D30 D31 D32 D33
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ
+ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ
+ dac_switch_bank

* one ON and one OFF switch on nets of their own, with the diffusions that the extraction gives
* a unit, for the hand sum of the devices
Vdref DREF 0 {vout}
Vpref PREF 0 {vout}
Vnref NREF 0 {vout}
Xonref PREF 0 DREF VDDQ sg13_hv_pmos w=0.3u l=0.4u ad=0.102p pd=1.28u as=57f ps=0.68u
Xoffref NREF VDDQ DREF VDDQ sg13_hv_pmos w=0.3u l=0.4u ad=0.102p pd=1.28u as=57f ps=0.68u

.control
set numdgt=8
op
let d0_v = v(d0)
print d0_v
let on_ff = (abs(@n.xonref.nsg13_hv_pmos[cgg]) + abs(@n.xonref.nsg13_hv_pmos[cjd]) + abs(@n.xonref.nsg13_hv_pmos[cjs])) * 1e15
let off_ff = (abs(@n.xoffref.nsg13_hv_pmos[cjs]) + abs(@n.xoffref.nsg13_hv_pmos[cgsol])) * 1e15
let devices_hand_ff = 34 * (on_ff + off_ff)
print on_ff off_ff devices_hand_ff
ac lin 1 1meg 1meg
let outp_c_ff = abs(imag(i(voutp))) / (2 * pi * 1e6) * 1e15
print outp_c_ff
.endc
.end
