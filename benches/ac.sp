ac bench: miller_opamp closed-loop gain at 20 MHz, bandwidth and peaking into 100 ohm differential
Vvcc vcc 0 {vdd}
Vcm cm 0 1.55
Vdiff diff 0 dc 0 ac 1
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Xdut inp inn outp outn vcc 0 miller_opamp
Rload outp outn 100

.control
ac dec 40 1meg 100g
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=20e6
let target = gain_db - 3
* Take the first fall, since a dip ends the band even where the gain recovers after it.
* With no fall in the sweep bw_hz stays undefined, and the next line's error voids the run.
meas ac bw_hz when gain=target fall=1
let bw_ghz = bw_hz / 1e9
let peaking_db = vecmax(gain) - gain_db
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end
