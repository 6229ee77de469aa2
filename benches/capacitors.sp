capacitors bench: capacitor_w10_u8_r2 plate capacitances at 1 MHz
Vdd vdd 0 {vdd}
Vplus plus vdd dc 0 ac 1
Xdut plus minus_a plus minus_b 0 capacitor_w10_u8_r2

* minus plates held at 0 V, so only the plate-to-plate current is read
Vsense_a minus_a 0 0
Vsense_b minus_b 0 0

.control
ac lin 1 1meg 1meg
let ca = real(imag(i(vsense_a)) / (2 * pi * frequency))
let cb = real(imag(i(vsense_b)) / (2 * pi * frequency))
set wr_singlescale
set wr_vecnames
wrdata capacitors.dat ca cb
.endc
.end
