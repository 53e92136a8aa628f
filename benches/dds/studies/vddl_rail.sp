* VDDL rail and coupling to a bias node: ideal source against a stated supply impedance
* One read burst of the register file is a 1 mA, 1 ns current pulse from the rail.
.param rs=1 ls=1n cdec=100p
Vid VIDEAL 0 1.2
Iid VIDEAL 0 pulse(0 1m 10n 100p 100p 1n 1u)
Ccid VIDEAL BIASI 10f
Cbid BIASI 0 5p
Rbid BIASI 0 1g

Vpk VPKG 0 1.2
Rs VPKG VMID {rs}
Ls VMID VRAIL {ls}
Cdec VRAIL 0 {cdec}
Irl VRAIL 0 pulse(0 1m 10n 100p 100p 1n 1u)
Ccrl VRAIL BIASR 10f
Cbrl BIASR 0 5p
Rbrl BIASR 0 1g

.control
set numdgt=6
tran 5p 40n
let ideal_droop = abs(1.2 - v(videal)) * 1000
let ideal_bias = abs(v(biasi)) * 1e6
let rail_droop = abs(1.2 - v(vrail)) * 1000
let rail_bias = abs(v(biasr)) * 1e6
meas tran ideal_swing_mv max ideal_droop from=9n to=40n
meas tran ideal_bias_uv max ideal_bias from=9n to=40n
meas tran rail_swing_mv max rail_droop from=9n to=40n
meas tran rail_bias_uv max rail_bias from=9n to=40n
.endc
.end
