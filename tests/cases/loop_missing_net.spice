* Loop bench input that must fail: the N feedback resistor lands on FBX, so no net FBN exists
.subckt miller_opamp INP INN OUTP OUTN VCC GND
Rin_p INP FBP 250
Rf_p COLP FBP 1000
Rin_n INN FBX 250
Rf_n COLN FBX 1000
G1_p COLP CM FBP FBX 0.5
G1_n COLN CM FBX FBP 0.5
Rcm VCC CM 1k
.ends miller_opamp
