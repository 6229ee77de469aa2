* Stand-in for the loop bench as extraction with wire resistance leaves it: kit rppd segments, nets in pieces
.subckt miller_opamp INP INN OUTP OUTN VCC GND
* P half: collector, middle and base nets each in pieces
Rw0 COLP COLP__1 0.2
Rw1 COLP__1 COLP__2 0.1
X0 COLP__2 net_41_12 GND rppd w=2u l=3.6u b=0
Rw2 net_41_12 net_41_12__a_820_240t0 0.3
C0 net_41_12__a_820_240t0 GND 1f
X1 FBP__label5xt0 net_41_12__a_820_240t0 GND rppd w=2u l=3.6u b=0
Rw3 FBP__label5xt0 FBP__1 0.2
Rw4 FBP__1 FBP 0.1
Rw5 FBP FBP__2 0.1
C1 FBP__2 GND 2f
Rin_p INP FBP__2 250
* N half: the same with the segments' terminals the other way round
Rw6 COLN COLN__1 0.2
Rw7 COLN__1 COLN__2 0.1
X2 net_41_n12 COLN__2 GND rppd w=2u l=3.6u b=0
Rw8 net_41_n12 net_41_n12__a_820_n240t0 0.3
C2 net_41_n12__a_820_n240t0 GND 1f
X3 net_41_n12__a_820_n240t0 FBN__label6xt0 GND rppd w=2u l=3.6u b=0
Rw9 FBN__label6xt0 FBN__1 0.2
Rw10 FBN__1 FBN 0.1
Rw11 FBN FBN__2 0.1
C3 FBN__2 GND 2f
Rin_n INN FBN__2 250

* forward path, three real poles, one inversion from the base net to the collector net
G1_p GND N1_P FBP FBN 0.5
R1_p N1_P GND 1k
C1_p N1_P GND 3.2p
E2_p X2_P GND N1_P GND 1
R2_p X2_P N2_P 100
C2_p N2_P GND 0.1p
E3_p X3_P GND N2_P GND 1
R3_p X3_P N3_P 100
C3_p N3_P GND 0.04p
E4_p X4_P CM N3_P GND -1
Ro_p X4_P COLP 50
Rpad_p COLP__1 OUTP 10

G1_n GND N1_N FBN FBP 0.5
R1_n N1_N GND 1k
C1_n N1_N GND 3.2p
E2_n X2_N GND N1_N GND 1
R2_n X2_N N2_N 100
C2_n N2_N GND 0.1p
E3_n X3_N GND N2_N GND 1
R3_n X3_N N3_N 100
C3_n N3_N GND 0.04p
E4_n X4_N CM N3_N GND -1
Ro_n X4_N COLN 50
Rpad_n COLN__1 OUTN 10

* output common mode from the supply
Rcm_top VCC CM 1k
Rcm_bottom CM GND 1.5k
.ends miller_opamp
