twotone bench: miller_opamp intermodulation with tones at 200 and 205 MHz into 100 ohm differential
* Both tones and both IM3 products (195 and 210 MHz) are whole multiples of 5 MHz, so the 200 ns
* window holds whole periods of each. The 100 ns before it lets the loop and the npn13G2 self-heating
* settle (a thermal time constant near 5 ns at Nx=1). 8192 samples of 24.414 ps, no window function.
.param level = -15
* Input amplitude of each tone for the output level in dBm a tone, at the nominal gain of 4
.param tone = {sqrt(2 * 100 * 1e-3 * pow(10, level / 10)) / 4}
Vvcc vcc 0 {vdd}
Vcm cm 0 1.55
Vlow diff middle dc 0 sin(0 {tone} 200e6)
Vhigh middle 0 dc 0 sin(0 {tone} 205e6)
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Xdut inp inn outp outn vcc 0 miller_opamp
Rload outp outn 100
* IM3 sits 70 to 100 dB under the tones, so the tolerances are far below ngspice's defaults
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear maxord=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Output levels of -25, -20 and -15 dBm a tone, one record each
foreach loss 25 20 15
alterparam level = -$loss
reset
tran 24.4140625p 300n 100n 24.4140625p
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata twotone_m{$loss}.dat out
end
.endc
.end
