* dac_mirror: the extracted array biased by the mirror, S nets held a fixed voltage below VDD
.option rshunt=1e15
.param vsd = 0.7
.param tstep = 20u

* IREF halves at tstep
Vdd VDD 0 {vdd} ac 1
Viref IREF ISINK 0
Iref ISINK 0 dc {iref} pwl(0 {iref} {tstep} {iref} {tstep + 10n} {iref / 2})
Ciref IREF 0 100f
Cxbp VBP 0 5f
Xbias VDD VSS IREF VBP VBC dac_mirror
Xdut VDD VSS VBP S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 S33 dac_array
Vss VSS 0 0

* AC follower for the ideal-bias run, 1 F once altered
Cideal VDD VBP 1e-21

* S nets follow VDD, so that the array current moves with the bias alone
Vs0 S0 VDD {-vsd}
Vs1 S1 VDD {-vsd}
Vs2 S2 VDD {-vsd}
Vs3 S3 VDD {-vsd}
Vs4 S4 VDD {-vsd}
Vs5 S5 VDD {-vsd}
Vs6 S6 VDD {-vsd}
Vs7 S7 VDD {-vsd}
Vs8 S8 VDD {-vsd}
Vs9 S9 VDD {-vsd}
Vs10 S10 VDD {-vsd}
Vs11 S11 VDD {-vsd}
Vs12 S12 VDD {-vsd}
Vs13 S13 VDD {-vsd}
Vs14 S14 VDD {-vsd}
Vs15 S15 VDD {-vsd}
Vs16 S16 VDD {-vsd}
Vs17 S17 VDD {-vsd}
Vs18 S18 VDD {-vsd}
Vs19 S19 VDD {-vsd}
Vs20 S20 VDD {-vsd}
Vs21 S21 VDD {-vsd}
Vs22 S22 VDD {-vsd}
Vs23 S23 VDD {-vsd}
Vs24 S24 VDD {-vsd}
Vs25 S25 VDD {-vsd}
Vs26 S26 VDD {-vsd}
Vs27 S27 VDD {-vsd}
Vs28 S28 VDD {-vsd}
Vs29 S29 VDD {-vsd}
Vs30 S30 VDD {-vsd}
Vs31 S31 VDD {-vsd}
Vs32 S32 VDD {-vsd}
Vs33 S33 VDD {-vsd}

* replica devices at the bias after the step, apart from VBP
Idiode DIODE 0 {iref / 64}
Xdiode DIODE DIODE VDD VDD sg13_hv_pmos w=0.6u l=10u ng=1
Xgate DRAIN DIODE VDD VDD sg13_hv_pmos w=0.6u l=10u ng=1
Vdrain DRAIN VDD {-vsd}
Xdecoupling VDD DIODE VDD VDD sg13_hv_pmos w=10u l=10u ng=1

.control
* The operating point and the AC runs stay on Sparse. On KLU the extracted array's node order,
* which changes from one extraction to the next, moved the full scale in its fifth digit.
set numdgt=8
op
let itotal = i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7) + i(vs8) + i(vs9) + i(vs10) + i(vs11) + i(vs12) + i(vs13) + i(vs14) + i(vs15) + i(vs16) + i(vs17) + i(vs18) + i(vs19) + i(vs20) + i(vs21) + i(vs22) + i(vs23) + i(vs24) + i(vs25) + i(vs26) + i(vs27) + i(vs28) + i(vs29) + i(vs30) + i(vs31) + i(vs32) + i(vs33)
let full_scale_ua = itotal * 1e6
let full_scale_ratio = itotal / (i(viref) * 255 / 32)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let lsb_gate_ff = @n.xgate.nsg13_hv_pmos[cgg] * 1e15
let decoupling_ff = @n.xdecoupling.nsg13_hv_pmos[cgg] * 1e15
let diode_gm_us = @n.xdiode.nsg13_hv_pmos[gm] * 1e6
print full_scale_ua full_scale_ratio vbp_v vbc_v lsb_gate_ff decoupling_ff diode_gm_us
let full_scale = itotal

* ripple through the bias: the array current with the mirror's VBP less that with VBP following VDD
ac lin 1 1meg 1meg
let iac = i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7) + i(vs8) + i(vs9) + i(vs10) + i(vs11) + i(vs12) + i(vs13) + i(vs14) + i(vs15) + i(vs16) + i(vs17) + i(vs18) + i(vs19) + i(vs20) + i(vs21) + i(vs22) + i(vs23) + i(vs24) + i(vs25) + i(vs26) + i(vs27) + i(vs28) + i(vs29) + i(vs30) + i(vs31) + i(vs32) + i(vs33)
alter cideal = 1
ac lin 1 1meg 1meg
let iac = i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7) + i(vs8) + i(vs9) + i(vs10) + i(vs11) + i(vs12) + i(vs13) + i(vs14) + i(vs15) + i(vs16) + i(vs17) + i(vs18) + i(vs19) + i(vs20) + i(vs21) + i(vs22) + i(vs23) + i(vs24) + i(vs25) + i(vs26) + i(vs27) + i(vs28) + i(vs29) + i(vs30) + i(vs31) + i(vs32) + i(vs33)
alter cideal = 1e-21
let array_ripple_pct = mag(ac1.iac) * 0.1 / op1.full_scale * 100
let ideal_bias_ripple_pct = mag(ac2.iac) * 0.1 / op1.full_scale * 100
let bias_ripple_pct = mag(ac1.iac - ac2.iac) * 0.1 / op1.full_scale * 100
print array_ripple_pct ideal_bias_ripple_pct bias_ripple_pct

* IREF step, back on KLU, which runs it about four times faster than Sparse
option klu
tran 0.1u 420u 0 1u
let itotal = i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7) + i(vs8) + i(vs9) + i(vs10) + i(vs11) + i(vs12) + i(vs13) + i(vs14) + i(vs15) + i(vs16) + i(vs17) + i(vs18) + i(vs19) + i(vs20) + i(vs21) + i(vs22) + i(vs23) + i(vs24) + i(vs25) + i(vs26) + i(vs27) + i(vs28) + i(vs29) + i(vs30) + i(vs31) + i(vs32) + i(vs33)
wrdata mirror_step.txt itotal v(vbp) i(viref)
echo mirror bench: step written
.endc
.end
