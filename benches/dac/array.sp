* dac_array: the 34 unit currents of the extracted array, S nets held at the cascode source voltage
* Each S net is held by its own source at vdd - vsd. vsd is the LSB cells' source-drain voltage
* that the sizing study found under the stacked-diode bias (0.73, 0.68 and 0.73 V at tt, ss and ff
* in benches/dac/unit8_op.sp). VBP comes from one diode-connected LSB cell fed by one LSB.
.option rshunt=1e15
.param ilsb = {20e-6/255}
.param vsd = 0.7

Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VBP 0 {ilsb}
Xref VBP VBP VDD VDD sg13_hv_pmos w=0.6u l=10u ng=1
Xdut VDD VSS VBP S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 S33 dac_array
Vs0 S0 0 {vdd - vsd}
Vs1 S1 0 {vdd - vsd}
Vs2 S2 0 {vdd - vsd}
Vs3 S3 0 {vdd - vsd}
Vs4 S4 0 {vdd - vsd}
Vs5 S5 0 {vdd - vsd}
Vs6 S6 0 {vdd - vsd}
Vs7 S7 0 {vdd - vsd}
Vs8 S8 0 {vdd - vsd}
Vs9 S9 0 {vdd - vsd}
Vs10 S10 0 {vdd - vsd}
Vs11 S11 0 {vdd - vsd}
Vs12 S12 0 {vdd - vsd}
Vs13 S13 0 {vdd - vsd}
Vs14 S14 0 {vdd - vsd}
Vs15 S15 0 {vdd - vsd}
Vs16 S16 0 {vdd - vsd}
Vs17 S17 0 {vdd - vsd}
Vs18 S18 0 {vdd - vsd}
Vs19 S19 0 {vdd - vsd}
Vs20 S20 0 {vdd - vsd}
Vs21 S21 0 {vdd - vsd}
Vs22 S22 0 {vdd - vsd}
Vs23 S23 0 {vdd - vsd}
Vs24 S24 0 {vdd - vsd}
Vs25 S25 0 {vdd - vsd}
Vs26 S26 0 {vdd - vsd}
Vs27 S27 0 {vdd - vsd}
Vs28 S28 0 {vdd - vsd}
Vs29 S29 0 {vdd - vsd}
Vs30 S30 0 {vdd - vsd}
Vs31 S31 0 {vdd - vsd}
Vs32 S32 0 {vdd - vsd}
Vs33 S33 0 {vdd - vsd}

.control
op
let iunit0 = i(vs0)
let iunit1 = i(vs1)
let iunit2 = i(vs2)
let iunit3 = i(vs3)
let iunit4 = i(vs4)
let iunit5 = i(vs5)
let iunit6 = i(vs6)
let iunit7 = i(vs7)
let iunit8 = i(vs8)
let iunit9 = i(vs9)
let iunit10 = i(vs10)
let iunit11 = i(vs11)
let iunit12 = i(vs12)
let iunit13 = i(vs13)
let iunit14 = i(vs14)
let iunit15 = i(vs15)
let iunit16 = i(vs16)
let iunit17 = i(vs17)
let iunit18 = i(vs18)
let iunit19 = i(vs19)
let iunit20 = i(vs20)
let iunit21 = i(vs21)
let iunit22 = i(vs22)
let iunit23 = i(vs23)
let iunit24 = i(vs24)
let iunit25 = i(vs25)
let iunit26 = i(vs26)
let iunit27 = i(vs27)
let iunit28 = i(vs28)
let iunit29 = i(vs29)
let iunit30 = i(vs30)
let iunit31 = i(vs31)
let iunit32 = i(vs32)
let iunit33 = i(vs33)
let thermometer_mean = (i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7) + i(vs8) + i(vs9) + i(vs10) + i(vs11) + i(vs12) + i(vs13) + i(vs14) + i(vs15) + i(vs16) + i(vs17) + i(vs18) + i(vs19) + i(vs20) + i(vs21) + i(vs22) + i(vs23) + i(vs24) + i(vs25) + i(vs26) + i(vs27) + i(vs28) + i(vs29) + i(vs30)) / 31
let unit_ratio = i(vs0) / thermometer_mean
print iunit0 iunit1 iunit2 iunit3 iunit4 iunit5 iunit6 iunit7
print iunit8 iunit9 iunit10 iunit11 iunit12 iunit13 iunit14 iunit15
print iunit16 iunit17 iunit18 iunit19 iunit20 iunit21 iunit22 iunit23
print iunit24 iunit25 iunit26 iunit27 iunit28 iunit29 iunit30 iunit31
print iunit32 iunit33
print unit_ratio
echo array bench: unit currents printed
.endc
.end
