* Loop bench input that must fail: the P feedback path has a second resistor chain in parallel
.subckt miller_opamp INP INN OUTP OUTN VCC GND
Rin_p INP FBP 250
Rf1_p COLP RFMID_P 500
Rf2_p RFMID_P FBP 500
Rf3_p COLP RFMID2_P 1000
Rf4_p RFMID2_P FBP__2 1000
Rw_p FBP FBP__2 0.1
Rin_n INN FBN 250
Rf1_n COLN RFMID_N 500
Rf2_n RFMID_N FBN 500
G1_p COLP CM FBP FBN 0.5
G1_n COLN CM FBN FBP 0.5
Rcm VCC CM 1k
.ends miller_opamp
