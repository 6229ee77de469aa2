* Loop bench input that must fail: the P feedback resistor ends on a node that a transistor also holds
.subckt miller_opamp INP INN OUTP OUTN VCC GND
Rin_p INP FBP 250
Rf1_p COLP RFMID_P 500
XQ1 VCC RFMID_P FBP GND npn13G2 Nx=1 le=0.9u we=0.07u
Rf2_p RFMID_P FBP 500
Rin_n INN FBN 250
Rf_n COLN FBN 1000
G1_p COLP CM FBP FBN 0.5
G1_n COLN CM FBN FBP 0.5
Rcm VCC CM 1k
.ends miller_opamp
