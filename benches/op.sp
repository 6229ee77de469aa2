op bench: miller_opamp supply current and the largest npn13G2 VCE at the operating point
* the DUT's ports keep their own names at the top and GND is node 0, so the VCE list reads a port there and an inner net as xdut.NET
Vvcc vcc 0 {vdd}
Vcm cm 0 1.55
Xdut cm cm outp outn vcc 0 miller_opamp
Rload outp outn 100

.control
op
let idd_ma = -i(vvcc) * 1000
echo "idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata op.dat all
.endc
.end
