twotone_1ghz bench: miller_opamp intermodulation with tones at 1000 and 1005 MHz into 100 ohm differential
* As the 200 MHz bench, at one level: the 200 ns window holds whole periods of the tones and of
* the IM3 products at 995 and 1010 MHz. 32768 samples of 6.104 ps, no window function.
.param level = -15
* Input amplitude of each tone for the output level in dBm a tone, at the nominal gain of 4
.param tone = {sqrt(2 * 100 * 1e-3 * pow(10, level / 10)) / 4}
Vvcc vcc 0 {vdd}
Vcm cm 0 1.55
Vlow diff middle dc 0 sin(0 {tone} 1000e6)
Vhigh middle 0 dc 0 sin(0 {tone} 1005e6)
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Xdut inp inn outp outn vcc 0 miller_opamp
Rload outp outn 100
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=gear maxord=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 6.103515625p 300n 100n 6.103515625p
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata twotone_m15.dat out
.endc
.end
