mirror bench: mirror_r4_w10_l0p5 output current against 4 x Iin at 0.5 mA
Vdd vdd 0 {vdd}
Vsense_in vdd feed 0
Iref feed in 0.5m
Xdut in out 0 mirror_r4_w10_l0p5

* output drain held at the input's VGS
Ehold hold 0 in 0 1
Vsense_out hold out 0

.control
op
let iin = i(vsense_in)
let iout = i(vsense_out)
set wr_singlescale
set wr_vecnames
wrdata mirror.dat iin iout
.endc
.end
