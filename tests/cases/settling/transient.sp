* one transient to 420 us, as the mirror bench runs it
.include cells.spice
Vdd VDD 0 3.3
Cxbp VBP 0 5f
.control
op
tran 0.1u 420u 0 1u
wrdata mirror_step.txt itotal v(vbp) i(viref)
.endc
.end
