* Start-up bench input that must fail in ngspice: the gain stage is a device from no kit
.subckt miller_opamp INP INN OUTP OUTN VCC GND
Rin_p INP FBP 250
Rf_p COLP FBP 1000
Rin_n INN FBN 250
Rf_n COLN FBN 1000
XG1 FBP FBN COLN COLP VCC GND nokit_gain
Rpad_p COLP OUTP 10
Rpad_n COLN OUTN 10
Rhold VCC HOLD 10k
.ends miller_opamp
