* A hand netlist in the form of Magic's extraction, with a bridge on net OUT
.subckt bridge IN OUT GND
X0 OUT__label1xt0 mid GND rppd l=2u w=2u b=0
X1 OUT IN e GND npn13g2 nx=2
X2 e__emitter1xt0 GND GND rppd
+ l=0.8u w=4u b=0
Rw0 OUT OUT__label1xn0 1
Rw1 OUT OUT__label1xn1 2
Rw2 OUT__label1xn0 OUT__label1xt0 3
Rw3 OUT__label1xn1 OUT__label1xt0 4
Rw4 OUT__label1xn0 OUT__label1xn1 5
Rw5 e e__emitter1xt0 2.5k
Rw6 e__emitter1xt0 e__emitter1xn0 0
Cw0 OUT GND 1.5f
Cw1 mid GND 0.2f
Rfloat0 mid 0 1e15
.ends bridge
