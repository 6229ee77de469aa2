resistors bench: resistor_s6_w4_l16 resistance of A over B at the same small voltage
Vdd vdd 0 {vdd}

* 4 % of the supply across each resistor, both from one source
Eforce force 0 vdd 0 0.04
Vsense_a force a1 0
Vsense_b force b1 0
Xdut a1 0 b1 0 0 resistor_s6_w4_l16

.control
op
let va = v(a1)
let ia = i(vsense_a)
let vb = v(b1)
let ib = i(vsense_b)
set wr_singlescale
set wr_vecnames
wrdata resistors.dat va ia vb ib
.endc
.end
