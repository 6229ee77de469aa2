noise bench: miller_opamp input-referred differential noise density at 200 MHz into 100 ohm differential
Vvcc vcc 0 {vdd}
Vcm cm 0 1.55
Vdiff diff 0 dc 0 ac 1
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Xdut inp inn outp outn vcc 0 miller_opamp
* The load's own noise belongs to the next stage, so it is left out
Rload outp outn 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* Three points 10 MHz apart, the middle one on 200 MHz
noise v(outp, outn) vdiff lin 3 190e6 210e6
* noise leaves its integrated plot current, so the spectra's plot is set first
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
