* Stand-in for the sparam bench: a non-reciprocal two-port of known S-parameters, one half to GND each side
* Per half: 75 ohm across port 1, 300 ohm from port 1 to port 2, an inverting 0.1 S transconductance,
* and 40 ohm with 1 pF across port 2
.subckt miller_opamp INP INN OUTP OUTN VCC GND
R1_p INP GND 75
R1_n INN GND 75
Rf_p INP OUTP 300
Rf_n INN OUTN 300
G_p OUTP GND INP INN 0.05
G_n OUTN GND INN INP 0.05
R2_p OUTP GND 40
R2_n OUTN GND 40
C2_p OUTP GND 1p
C2_n OUTN GND 1p
.ends miller_opamp
