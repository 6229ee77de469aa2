* Stand-in for the loop bench: loop_standin.spice without C3, so the phase of T stays above -180 deg
.subckt miller_opamp INP INN OUTP OUTN VCC GND
* input resistors and the feedback resistors as two-segment chains
Rin_p INP FBP 250
Rf1_p COLP RFMID_P 500
Rf2_p RFMID_P FBP 500
Rin_n INN FBN 250
Rf1_n COLN RFMID_N 500
Rf2_n RFMID_N FBN 500

* forward path, three real poles, one inversion from the base net to the collector net
G1_p GND N1_P FBP FBN 0.5
R1_p N1_P GND 1k
C1_p N1_P GND 3.2p
E2_p X2_P GND N1_P GND 1
R2_p X2_P N2_P 100
C2_p N2_P GND 0.1p
E3_p X3_P GND N2_P GND 1
R3_p X3_P N3_P 100
E4_p X4_P CM N3_P GND -1
Ro_p X4_P COLP 50
Rpad_p COLP OUTP 10

G1_n GND N1_N FBN FBP 0.5
R1_n N1_N GND 1k
C1_n N1_N GND 3.2p
E2_n X2_N GND N1_N GND 1
R2_n X2_N N2_N 100
C2_n N2_N GND 0.1p
E3_n X3_N GND N2_N GND 1
R3_n X3_N N3_N 100
E4_n X4_N CM N3_N GND -1
Ro_n X4_N COLN 50
Rpad_n COLN OUTN 10

* output common mode from the supply
Rcm_top VCC CM 1k
Rcm_bottom CM GND 1.5k
.ends miller_opamp
