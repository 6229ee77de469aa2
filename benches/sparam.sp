sparam bench: miller_opamp differential S-parameters against 100 ohm, 10 MHz to 20 GHz
* Port 1 is INP and INN, at 1.55 V common mode with a differential source through 50 ohm a side.
* Port 2 is OUTP and OUTN through a floating 100 ohm Thevenin source with no DC, so the outputs keep
* the free common mode of the ac bench.
Vvcc vcc 0 {vdd}
Vcm cm 0 1.55
Vdrive1 drive1 0 dc 0 ac 1
Esourcep sourcep cm drive1 0 0.5
Esourcen sourcen cm drive1 0 -0.5
Rport1p sourcep inp 50
Rport1n sourcen inn 50
Xdut inp inn outp outn vcc 0 miller_opamp
Vdrive2 source2 outn dc 0 ac 0
Rport2 source2 outp 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* The sweep starts 13 points of 40 a decade under 20 MHz, so 20 MHz and 20 GHz lie on the grid
* Port 1 driven, port 2 terminated
ac dec 40 9.463025179e6 20g
let v1 = v(inp) - v(inn)
let i1 = (v(sourcep) - v(inp) - v(sourcen) + v(inn)) / 100
let v2 = v(outp) - v(outn)
let i2 = (v(source2) - v(outp)) / 100
set driven1 = $curplot

* Port 2 driven, port 1 terminated
alter vdrive1 acmag = 0
alter vdrive2 acmag = 1
ac dec 40 9.463025179e6 20g
let v1 = v(inp) - v(inn)
let i1 = (v(sourcep) - v(inp) - v(sourcen) + v(inn)) / 100
let v2 = v(outp) - v(outn)
let i2 = (v(source2) - v(outp)) / 100

* Real and imaginary parts in columns of their own, one pair a port quantity and run
let drive1_v1_re = real({$driven1}.v1)
let drive1_v1_im = imag({$driven1}.v1)
let drive1_i1_re = real({$driven1}.i1)
let drive1_i1_im = imag({$driven1}.i1)
let drive1_v2_re = real({$driven1}.v2)
let drive1_v2_im = imag({$driven1}.v2)
let drive1_i2_re = real({$driven1}.i2)
let drive1_i2_im = imag({$driven1}.i2)
let drive2_v1_re = real(v1)
let drive2_v1_im = imag(v1)
let drive2_i1_re = real(i1)
let drive2_i1_im = imag(i1)
let drive2_v2_re = real(v2)
let drive2_v2_im = imag(v2)
let drive2_i2_re = real(i2)
let drive2_i2_im = imag(i2)
wrdata sparam.dat drive1_v1_re drive1_v1_im drive1_i1_re drive1_i1_im drive1_v2_re drive1_v2_im drive1_i2_re drive1_i2_im drive2_v1_re drive2_v1_im drive2_i1_re drive2_i1_im drive2_v2_re drive2_v2_im drive2_i2_re drive2_i2_im
.endc
.end
