* Loop bench input that must fail: the cell's subcircuit is cut off before its .ends
.subckt miller_opamp INP INN OUTP OUTN VCC GND
Rin_p INP FBP 250
Rf_p COLP FBP 1000
Rin_n INN FBN 250
Rf_n COLN FBN
